# Crossings

Written by `benches/crossings.py` (`make crossings`), run on 2026-12-24 at commit 24aef65. Every figure is from the whole circuit with hp_core and loop_ota extracted and the buffer and gain stage on their schematics, unless it is marked (s). Each block's shortest bench runs once at each crossing of the specification's ranges, and the noise bench runs at 50 C with the crossing's process, supply and passives. Row verdicts are signoff's own, which calls any netlist with a schematic block in it "the schematic".

| Corner | Process | VDD (V) | Temp (C) | Passives | f_low (Hz) | f_high (Hz) | loop PM (deg) | buffer PM (deg) | gain PM (deg) | noise at 50 C (uV) | model f_low (Hz) | model error (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hi | ss | 1.32 | 10 | wcs | 71.0 | 5340 | 66.7 | 71.7 | 57.2 | 14.40 | 71.1 | 0.26 |
| ff_hot_lo | ff | 1.08 | 50 | bcs | 93.7 | 11238 | 74.3 | 70.4 | 63.2 | 17.86 | 93.8 | 0.22 |
| tt_wcs_hot | tt | 1.20 | 50 | wcs | 67.6 | 5761 | 71.0 | 96.8 | 66.2 | 14.46 | 67.1 | 0.73 |
| tt_bcs_cold | tt | 1.20 | 10 | bcs | 93.9 | 10434 | 71.1 | 87.5 | 64.1 | 17.77 | 97.9 | 4.20 |
| ss_wcs_hot | ss | 1.08 | 50 | wcs | 67.3 | 5758 | 72.3 | 104.4 | 67.3 | 14.48 | 67.5 | 0.44 |
| ss_bcs_hot | ss | 1.08 | 50 | bcs | 91.9 | 11252 | 75.5 | 64.2 | 61.9 | 17.79 | 92.5 | 0.59 |
| ff_wcs_cold | ff | 1.32 | 10 | wcs | 72.0 | 5341 | 64.1 | 68.2 | 56.3 | 14.49 | 72.1 | 0.16 |
| sf_lo | sf | 1.08 | 50 | typ | 78.8 | 7743 | 70.9 | 96.7 | 66.4 | 15.90 | 78.9 | 0.21 |
| sf_hi | sf | 1.32 | 50 | typ | 78.3 | 7750 | 69.2 | 99.5 | 66.2 | 15.82 | 78.3 | 0.02 |
| fs_lo | fs | 1.08 | 50 | typ | 79.2 | 7738 | 74.7 | 95.1 | 67.6 | 15.97 | 79.8 | 0.81 |
| fs_hi | fs | 1.32 | 50 | typ | 78.9 | 7750 | 73.9 | 97.1 | 67.1 | 15.90 | 79.3 | 0.55 |

A figure marked (s) is from the schematic netlists of all four blocks, because the operating point of the whole circuit with the extracted core did not converge there (listed below).

The case whose f_low lies farthest from 100 Hz is ss_wcs_hot (67.3 Hz). Its 40 fixed-seed mismatch samples give f_low from 62.294..73.188(sigma 2.67) Hz, and a share of 1 inside 60 to 160 Hz.

Across the 11 crossings f_low spans 67.3 to 93.9 Hz on the transistors and 67.1 to 97.9 Hz in the model (model bench, 11 of 11 crossings), and the model's largest error is 4.20 %.

## Model against the 40 samples at ss_wcs_hot

The tolerances were set before the run: the predicted mean within 3 % of the samples' mean, and the predicted sigma within 0.7 to 1.4 times theirs. The model's yield counter finds 40 of 40 samples inside 60 to 160 Hz.

| Figure | Samples | Model | Tolerance | Held |
|---|---|---|---|---|
| mean f_low (Hz) | 67.54 | 67.53 | 0.02 % apart, at most 3 % | yes |
| sigma of f_low (Hz) | 2.67 | 3.46 | ratio 1.30, 0.7 to 1.4 | yes |

Both figures hold.

## 200 mismatch samples at slow and fast

Run on 2026-12-24 at commit a8c0e2c. The response bench runs 200 samples at each sign-off extreme with seed 2026, apart from the draws that CI uses. Each cell gives the least and greatest figure and the sigma. A sample that gave no figure is counted in the last column.

| Corner | f_low (Hz) | loop error (mV) | VD - VR (mV) | samples without a figure |
|---|---|---|---|---|
| slow | 62.672..81.962(sigma 3.48) | 0.0012268..1.2056(sigma 0.225) | -1.2056..0.839(sigma 0.342) | 0 |
| fast | 84.663..105.35(sigma 3.93) | 0.006765..1.2445(sigma 0.221) | -1.2445..0.88703(sigma 0.341) | 0 |




## 40 arrays at slow

Run on 2026-12-25 at commit 786d436: `signoff sim signoff/array16.toml response --corner slow --samples 40 --seed 4040`, apart from the draws that CI uses. An array is good when all sixteen channels lie inside 60 to 160 Hz.

| Figure | Value |
|---|---|
| good arrays | 40 of 40 |
| samples without a figure | 0 |
| channel f_low, least to greatest (Hz) | 60.5 to 80.7 |
| channel f_low, mean and sigma (Hz) | 71.39, 3.43 (4.8 %) |
| spread inside one array, median and greatest (Hz) | 7.8, 10.6 |

## Runs that did not converge on the extracted core

Every run converged on the extracted core.

## Missed rows

No binding row is missed at any crossing.

Stretch rows, which gate nothing:

- hp_corner_stretch at ss_cold_hi: 70.9726 Hz (at least 80, at most 125) at ss_cold_hi
- hp_corner_stretch at tt_wcs_hot: 67.6101 Hz (at least 80, at most 125) at tt_wcs_hot
- hp_corner_stretch at ss_wcs_hot: 67.2557 Hz (at least 80, at most 125) at ss_wcs_hot
- hp_corner_stretch at ff_wcs_cold: 71.9888 Hz (at least 80, at most 125) at ff_wcs_cold
- hp_corner_stretch at sf_lo: 78.7745 Hz (at least 80, at most 125) at sf_lo
- hp_corner_stretch at sf_hi: 78.3172 Hz (at least 80, at most 125) at sf_hi
- hp_corner_stretch at fs_lo: 79.2078 Hz (at least 80, at most 125) at fs_lo
- hp_corner_stretch at fs_hi: 78.8751 Hz (at least 80, at most 125) at fs_hi
- hp_corner_stretch at ss_wcs_hot: 67.2557 Hz (at least 80, at most 125) at ss_wcs_hot
- hp_mismatch_stretch at ss_wcs_hot: 62.2936 Hz (at least 70, at most 140) at ss_wcs_hot sample 15; 40 values from 62.294 to 73.188, 34 outside
