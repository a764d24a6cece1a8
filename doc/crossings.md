# Crossings

Written by `benches/crossings.py` (`make crossings`), run on 2026-12-24 at commit 93f6d63. Every figure is from the whole circuit with hp_core and loop_ota extracted and the buffer and gain stage on their schematics, unless it is marked (s). Each block's shortest bench runs once at each crossing of the specification's ranges, and the noise bench runs at 50 C with the crossing's process, supply and passives. Row verdicts are signoff's own, which calls any netlist with a schematic block in it "the schematic".

| Corner | Process | VDD (V) | Temp (C) | Passives | f_low (Hz) | f_high (Hz) | loop PM (deg) | buffer PM (deg) | gain PM (deg) | noise at 50 C (uV) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hi | ss | 1.32 | 10 | wcs | 70.9 | 5340 | 66.5 | 84.6 | 60.5 | 14.20 |
| ff_hot_lo | ff | 1.08 | 50 | bcs | 93.7 | 11240 | 74.3 | 71.2 | 64.2 | 17.56 |
| tt_wcs_hot | tt | 1.20 | 50 | wcs | 67.6 | 5761 | 71.0 | 103.8 | 68.1 | 14.24 |
| tt_bcs_cold | tt | 1.20 | 10 | bcs | 97.3 | 10400 | 71.1 | 88.3 | 65.3 | 17.47 |
| ss_wcs_hot | ss | 1.08 | 50 | wcs | 67.4 | 5758 | 72.3 | 108.8 | 68.7 | 14.27 |
| ss_bcs_hot | ss | 1.08 | 50 | bcs | 92.3 | 11249 | 75.5 | 65.1 | 62.7 | 17.48 |
| ff_wcs_cold | ff | 1.32 | 10 | wcs | 72.0 | 5341 | 64.1 | 82.4 | 60.2 | 14.28 |
| sf_lo | sf | 1.08 | 50 | typ | 78.8 | 7744 | 70.9 | 97.8 | 67.4 | 15.65 |
| sf_hi | sf | 1.32 | 50 | typ | 78.4 | 7751 | 69.2 | 100.7 | 67.3 | 15.58 |
| fs_lo | fs | 1.08 | 50 | typ | 79.2 | 7738 | 74.7 | 95.6 | 68.6 | 15.72 |
| fs_hi | fs | 1.32 | 50 | typ | 78.9 | 7751 | 73.9 | 98.0 | 68.2 | 15.66 |

A figure marked (s) is from the schematic netlists of all four blocks, because the operating point of the whole circuit with the extracted core did not converge there (listed below).

The case whose f_low lies farthest from 100 Hz is ss_wcs_hot (67.4 Hz). Its 40 fixed-seed mismatch samples give f_low from 62.523..73.231(sigma 2.68) Hz, and a share of 1 inside 60 to 160 Hz.

## 200 mismatch samples at slow and fast

Run on 2026-12-24 at commit a8c0e2c. The response bench runs 200 samples at each sign-off extreme with seed 2026, apart from the draws that CI uses. Each cell gives the least and greatest figure and the sigma. A sample that gave no figure is counted in the last column.

| Corner | f_low (Hz) | loop error (mV) | VD - VR (mV) | samples without a figure |
|---|---|---|---|---|
| slow | 62.672..81.962(sigma 3.48) | 0.0012268..1.2056(sigma 0.225) | -1.2056..0.839(sigma 0.342) | 0 |
| fast | 84.663..105.35(sigma 3.93) | 0.006765..1.2445(sigma 0.221) | -1.2445..0.88703(sigma 0.341) | 0 |

## Runs that did not converge on the extracted core

Every run converged on the extracted core.

## Missed rows

No binding row is missed at any crossing.

Stretch rows, which gate nothing:

- hp_corner_stretch at ss_cold_hi: 70.8696 Hz (at least 80, at most 125) at ss_cold_hi
- hp_corner_stretch at tt_wcs_hot: 67.6342 Hz (at least 80, at most 125) at tt_wcs_hot
- hp_corner_stretch at ss_wcs_hot: 67.3999 Hz (at least 80, at most 125) at ss_wcs_hot
- hp_corner_stretch at ff_wcs_cold: 72.0138 Hz (at least 80, at most 125) at ff_wcs_cold
- hp_corner_stretch at sf_lo: 78.808 Hz (at least 80, at most 125) at sf_lo
- hp_corner_stretch at sf_hi: 78.377 Hz (at least 80, at most 125) at sf_hi
- hp_corner_stretch at fs_lo: 79.2376 Hz (at least 80, at most 125) at fs_lo
- hp_corner_stretch at fs_hi: 78.9279 Hz (at least 80, at most 125) at fs_hi
- hp_corner_stretch at ss_wcs_hot: 67.3999 Hz (at least 80, at most 125) at ss_wcs_hot
- hp_mismatch_stretch at ss_wcs_hot: 62.5231 Hz (at least 70, at most 140) at ss_wcs_hot sample 15; 40 values from 62.523 to 73.231, 33 outside
