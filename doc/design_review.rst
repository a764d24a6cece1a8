Design review
=============

The plan was reviewed against the specification and the locked limits before any design work, by working
concrete cases through it at the worst corner. Each finding below held, and the plan was changed. None of them
eases a limit.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Kind ``models`` runs no DRC, LVS or extraction, so the high-pass corner on the extracted layout and the
       layout fault (pair well tied to VCM) could never be judged.
     - blocks hp_corner
     - hp_core, once drawn, gets its own ``analog`` configuration with one row on the extracted netlist, and the
       models configuration takes its layout key.
     - ``signoff/hp_core.toml``: hp_corner_extracted on the extracted core at tt, slow and fast, and the
       pair_well_vcm fault caught by LVS
   * - 2
     - f_high budgeted as the bare Rf*Cf pole. Above the pole Cf takes the feedback factor towards 1, so the
       op-amp adds (G - 1)/(2 pi GBW): 4.9 kHz at slow with GBW 0.75 MHz, 12.1 kHz at fast with an ideal op-amp.
     - blocks hf_corner
     - Pole at 7.6 kHz with typical passives at 27 C, gain_stage GBW held to 0.75 to 1.5 MHz, compensated for
       unity feedback into 1 pF.
     - response.f_high_hz, gain_pm
   * - 3
     - The noise sum had no flicker line. With the PSP flicker of about 0.7 uV/sqrt(Hz) at 1 kHz for 1 um2, a
       10 um2 input pair alone adds about 22 uV.
     - blocks noise
     - Flicker lines for both op-amps, input devices of 200 to 300 um2 in units of at most 10 x 10 um, long-L
       load mirrors at low gm/ID.
     - noise.in_uvrms at 50 C, with the largest contributors printed
   * - 4
     - At slow the replica needs 60 to 80 mV more gate drive while VCM falls 60 mV, which can push the follower
       sinks into triode and drop the follower gain to 0.5, raising THD to 0.9 %.
     - degrades THD
     - Unit W/L for a small replica |VGS| at tt, GREP at least 0.1 V at slow, follower current at least 16 nA
       at tt and 6 nA at every corner.
     - thd.thd_pct at slow, response.grep_v
   * - 5
     - f_low budgeted as 1/(2 pi R C), but the bench reads it 3 dB below the 1 kHz gain, 3 to 5 % lower; wcs
       passives at 50 C fall under the 80 Hz stretch bound.
     - degrades margin
     - R_eq set in design (through Rref) so that the measured f_low is 100 Hz at tt, C_hp kept at 20 pF; the
       crossings include wcs at 50 C and bcs at 10 C.
     - response.f_low_hz at tt, slow and fast; the eleven crossings of ``make crossings`` at commit 24aef65
       (``doc/crossings.md``), with wcs at 50 C (67.6 Hz at tt, 67.3 Hz at ss) and bcs at 10 C (93.9 Hz at tt)
   * - 6
     - Loop compensation placed at VCTL, which carries the non-dominant pole of a two-stage Miller OTA; at 50 nA
       per side the loop would need Cc near 35 pF.
     - degrades loop_pm
     - Unity gain set by gm1/(2 pi Cc) with the first stage at a few nA per side, Cc at most 5 pF, stability
       judged at slow and settling at fast.
     - loop_pm, startup
   * - 7
     - A 3 uV thermal share for the gain stage needs about 0.6 uA per input device, more than its 1.6 uA budget.
     - degrades noise margin
     - gain_stage at 2.0 uA, total 4.4 uA.
     - power.power_uw, noise.in_uvrms
   * - 8
     - The resistor noise at fast used 20 pF, but C_hp is 18 pF with bcs passives (13.4 uV, not 12.7 uV).
     - cosmetic
     - Noise sum corrected.
     - noise.in_uvrms at fast
   * - 9
     - The copy of Ib into Rref is drawn from VCM, so a power bench that counts only VDD misses it.
     - cosmetic
     - The power bench counts every source's current times its voltage.
     - power.power_uw

A second reading of the plan added three cases. Each held, and each is now a row, a rule or an open item.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The loop amplifier is a separate cell that the drawing of hp_core leaves out, so no DRC, LVS or extraction
       covers the amplifier that sets the resistor, and an extracted hp_core alone has nothing to drive VCTL.
     - blocks hp_corner on the extracted layout
     - loop_ota is drawn in the same script as hp_core and the extracted loop is closed with the extracted
       amplifier in both configurations.
     - loop_ota's DRC and LVS in ``signoff/hp_core.toml``, and every whole-circuit bench of
       ``signoff/goanna.toml`` with hp_core and loop_ota extracted
   * - 11
     - The pair's gate settles apart from the replica's, through its own follower and the RC low-pass on its
       sink, so a start-up figure taken on GREP alone can pass while the resistor is still far from its value.
     - hides a start-up failure
     - GPAIR is a port of hp_core, the low-pass is 0.3 MOhm by 0.6 pF, and vg_error_mv is the larger of the two
       gate errors. At tt the pair gate is the slower one (0.51 mV against 0.005 mV at 5 ms).
     - startup.vg_error_mv
   * - 12
     - vg_error_mv and fc_error_pct have only an upper limit, so a signed error below zero would pass.
     - hides a failure
     - vg_error_mv is an absolute value. fc_error_pct is defined as the absolute relative error, with tests on a
       prediction too low and one too high.
     - startup.vg_error_mv; model_agreement (``fc_error_pct``) in ``signoff/goanna.toml``

A review of the first landed circuit worked four more cases through it at the corners and crossings. Each held.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Noise misses wherever the passives are bcs at 50 C (20.36 uVrms at fast). The sg13_lv PMOS cards set
       ``fnto = 1.85``, so the pair's channel gives 1.85 times a resistor's thermal noise at zero drain-source
       voltage, and the buffer's input pair adds the shot noise of its gross gate tunnelling at X.
     - blocks noise
     - f_low is placed lower in its window once its transistor-corner term is gone, and the buffer's input pair
       moves to NMOS, which cuts its gross gate current at X from 266 pA to 10.5 pA at fast. At fast the split is
       now core 16.45, buffer 4.04, gain 4.42 and loop 0.22 uVrms, 17.53 in all.
     - noise.in_uvrms at tt, slow and fast; the noise column of ``doc/crossings.md``
   * - 14
     - f_low spreads by 1.45 at 50 C, from 75.7 Hz (tt, wcs) to 109.8 Hz (ff, 1.08 V, bcs). C_hp gives 1.22 of it,
       and the transistor corner alone moves f_low by 6.7 % because the bias copies ran out of saturation at ff.
     - blocks the noise fix
     - Mirror units of 1/1 over 0.5/10 with whole-unit copies, and Rref of five segments (x from 0.99 to 1.29),
       so R_eq follows Rref as Rref^0.50. f_low at least 66 Hz in every case, ss with wcs passives at 50 C
       included.
     - response.f_low_hz at the crossings and the 40 mismatch samples at the farthest case
       (``doc/crossings.md``); ``doc/notes/bias-copy-corner-term.md``
   * - 15
     - The start-up figure read GPAIR, which follows M and so carries X's own R_eq C_hp settling (1.6 to 2 ms).
       At slow GPAIR was 1.61 mV from its final value at 5 ms while the pair's gate-to-well voltage was within
       0.22 mV. Any move of f_low downwards would fail the row with the resistor no slower.
     - false failure
     - vg_error_mv is the larger of the GREP error and the error of GPAIR - M. GPAIR's and X's absolute errors
       are printed beside it as their own figures.
     - startup.vg_error_mv, gpair_error_mv and x_error_mv at tt, slow and fast
   * - 16
     - f_high margins are thin: 5372 Hz at slow and 11303 Hz at fast, and the gain stage's GBW at fast is
       0.47 MHz against its 0.75 to 1.5 MHz budget.
     - degrades hf_corner margin
     - f_high held at least 5 % inside 5 to 12 kHz at every corner and crossing (5335 to 11249 Hz). The GBW
       band is replaced by that window, because a crossing that is lowest where Rf Cf is shortest narrows the
       f_high spread.
     - response.f_high_hz at tt, slow, fast and the crossings; gain_pm.ugb_hz

A review of the drawn core ran it at mismatch draws and corners that CI does not use, and read the
configurations against what the runs show. Each finding held.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - Two of 40 slow mismatch draws with seed 1000 gave no figure on the extracted core. Sample 10000013
       settled 1.15 mV from loop balance, a legitimate loop_ota offset that the 1 mV check refused. Sample
       10000020 failed every operating-point method, because the failed plain Newton pass left a state from
       which stepping and the transient fallback also failed. A later analysis could also solve its own
       operating point elsewhere than the checked one (power at tt, thd at slow).
     - a mismatch row that depends on the seeds
     - Every operating point is a 20 ms power-on from zero, each analysis is checked on the operating point
       that it used, and the balance limit is 3 mV (eight sigma of loop_ota's 0.38 mV offset by the kit's
       Pelgrom figures). ``doc/notes/operating-point-start.md``.
     - ``make mismatch``: 200 samples at slow and 200 at fast with seed 2026 (``doc/crossings.md``); every bench
       of the whole ``signoff run``
   * - 18
     - ``rshunt=1e15`` and a 30 ms transient fallback were set in both configurations for resistor bodies
       reached only through capacitors, but the extraction puts every rppd and rhigh body on VSS and leaves no
       such node in hp_core or loop_ota.
     - an unexplained setting
     - Both dropped. Their first failure is reproduced at commit 7cac4f9 as a stepping failure, not a floating
       node. ``doc/notes/resistor-body-nodes.md``.
     - every bench at tt, slow and fast in the whole ``signoff run`` without the shunt
   * - 19
     - The buffer's input pair sits in an isolated p-well, but its isolbox was left out of the netlist because its
       diode had stalled the operating point. No drawing of that buffer could pass LVS, and the well's 2.6 pF and
       leakage on SRC were simulated as absent.
     - netlist not as drawn
     - ``XISO SRC VDD VSS isolbox l=45u w=80u``, sized for the pair array as drawn. Gmin stepping through its
       p-well junction ends in NaN, so the benches take every operating point from the power-on of row 17. It
       costs buffer_pm 12 deg at slow (78.6 deg). ``doc/notes/buffer-isolbox-convergence.md``.
     - buffer_pm, gain_pm and every whole-circuit bench at tt, slow and fast
   * - 20
     - The model's planted fault takes the replica as two units instead of four
       (``tests/faults/model_replica_two_units.patch``). Its R_eq halves and its f_low doubles against the
       transistors'.
     - a model that no row would catch
     - ``[[fault]] model_replica_two_units`` on ``spec:model_agreement`` in ``signoff/goanna.toml``.
     - the faults check of the whole ``signoff run signoff/goanna.toml``, which reruns the model bench at tt,
       slow and fast on the patched copy (93.9 to 97.6 % at commit 1df4ea7)
   * - 21
     - A model that read C_hp from the netlist's intent instead of the drawn core would miss a wrong capacitor.
       With ``tests/faults/chp_one_unit.patch`` applied to a copy and the layout redrawn, the model bench at tt
       reads C_hp 5.01 pF (20.04 pF without the fault), predicts f_low 289.1 Hz against 287.7 Hz on the
       transistors (0.49 %), and moves 3.62 times while the extracted f_low moves 3.60 times.
     - a model that does not see the drawn core
     - C_hp and C_X come from a small-signal run of the extracted core with X driven and the pair held off.
     - ``signoff sim signoff/goanna.toml model --corner tt`` on a copy of commit 609b2d1 with the patch applied
       and ``make layout`` rerun
   * - 22
     - The model's spread could be right at the sign-off corners and wrong where the mismatch row is judged.
       At ss_wcs_hot, the crossing farthest from 100 Hz, the 40 mismatch samples give a mean of 67.54 Hz and a
       sigma of 2.67 Hz. The model predicts 67.53 Hz and 3.46 Hz, against tolerances set before the run of 3 %
       on the mean and 0.7 to 1.4 times on the sigma. Both hold, the sigma with a ratio of 1.30.
     - a yield figure without a check
     - The model bench runs at every crossing, and ``benches/crossings.py`` compares its mean and sigma with the
       samples, counted by the model's own yield counter.
     - ``make crossings`` at commit 24aef65 (``doc/crossings.md``), and ``doc/mismatch.png`` from
       ``make datasheet`` at commit 096ef01
   * - 23
     - The plan's R_eq = 2 S K Rref g(x) read 91.7 MOhm at tt, while the resistor at X reads 96.2 MOhm, so a
       model on that equation alone would put f_low about 4 % high at every corner.
     - spends 4 % of the model's 10 % agreement
     - The replica's conductance at zero drain voltage is measured in the opened loop, and its ratio to the
       weak-inversion law (1.044 at tt) corrects R_eq. ``doc/notes/model-drain-law.md``.
     - model_agreement at tt, slow and fast (0.29, 0.35 and 0.24 %, model bench at commit 096ef01)
   * - 24
     - The noise row is specified over 100 Hz to 5 kHz, but the bench's decade sweep stopped at 4467 Hz and took
       ngspice's own integral, which refers each step with the gain at its upper end. At fast and 50 C it read
       17.53 uV where the band integrates to 17.83 uV.
     - hides 1.6 % of a binding row with 2.6 % margin
     - A 10 Hz grid that ends on 5 kHz, and the trapezoid of the input-referred density as ``in_uvrms``.
       ``doc/notes/noise-band-integration.md``.
     - noise at tt, slow and fast in the whole sign-off run at commit 1df4ea7 (17.83 uV at fast)

A review of the array plan worked the sixteen-channel cases by hand, and building the array added one more.
Each finding held.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - Each gain stage returns Rg (94.7 kOhm) to VCM. Through the bench's 1 kOhm VCM source one channel moves
       every other output by Z/Rg (about 40 dB of isolation), and sixteen channels in phase lose about 1.4 dB
       of gain.
     - blocks gain and gain_typ
     - vcm_driver buffers the VCM pin onto VCMB, which carries every internal use of VCM. The pin feeds only
       the driver's gate.
     - crosstalk.isolation_db (at least 60 dB, the project's own row) and bandpass.gain_db of every channel
       driven in phase, in the whole run of ``signoff/array16.toml`` at commit ce2533d; the planted fault
       buffer_on_wrong_x, which the isolation row catches
   * - 26
     - The driver's noise reaches every input through Rg at 0.9 of its own, so a 3 uA class-A driver would put
       the array's noise at fast over 18 uV.
     - blocks noise
     - An NMOS input pair on 3.7 uA of tail and a class-AB output, at most 6 uA in all.
     - noise.in_uvrms of channel 0 at 50 C with ``noise_driver_uvrms`` printed, power.driver_ua, and
       vcm_pm.noise_uvrms (``doc/notes/vcm-driver.md``)
   * - 27
     - A 300 mV step at one input pulls about 3 uA through its Rg until the output clips, and a class-A driver
       would let VCMB dip by millivolts, which every other gain stage amplifies.
     - degrades recovery
     - Class-AB output stage.
     - ``make steps``: one channel, then all sixteen, against the single channel at tt, slow and fast
       (``doc/notes/array-steps.md``)
   * - 28
     - A mismatch figure that is the share of channels inside the window, held at a mean of 0.95, would pass
       with most arrays bad, while the specification counts runs.
     - hides a yield loss
     - ``array_in_band`` is 1 only when all sixteen channels lie inside 60 to 160 Hz.
     - hp_mismatch over 40 samples at slow in CI, and 40 arrays on other draws in ``doc/crossings.md``
       (``make mismatch``)
   * - 29
     - The array's benches run as the single channel's would take more than 24 minutes of 8 cores, and one THD
       run would pass signoff's 30 minute limit.
     - blocks CI
     - Every bench but start-up solves its operating point by Newton from settled node voltages at the run's
       supply (``make nodeset``), at an abstol of 10 pA; a Newton that fails stops the run at the check of its
       operating point. Transient steps of 10 us, checked against the single channel's settings. The
       configuration took 406 s of 8 cores against 1548 s with a 10 ms power-on.
     - ``doc/notes/array-simulation-cost.md``: the whole run of ``signoff/array16.toml`` at commit 786d436, its 40
       CI draws and 40 held-out draws at slow all converging by Newton; the time that ``.ci/run`` prints for each
       configuration
   * - 30
     - The driver's loop bench first loaded it with sixteen resistors to an ideal source. Above the gain
       stages' own crossing their inverting inputs are no longer held, the load lightens, and the driver's
       margin with the real load was 30 to 34 deg against 56 to 64 deg on the resistors. The array's power-on
       rang and took many times longer.
     - hides an instability
     - vcm_pm loads the driver with the sixteen gain stages themselves, and the compensation was sized for that
       load (3.0 pF through 53 kOhm).
     - vcm_pm.pm_deg at tt, slow and fast in the whole run of ``signoff/array16.toml`` at commit ce2533d
   * - 31
     - The planted fault first chosen for the array returned every Rg to the VCM pin. It leaves the driver with
       no load but Rref, and there the driver's margin is -1.8 deg at tt (vcm_pm with the gain stages taken
       out), so the faulted band-pass run stalled in its power-on for more than ten minutes instead of failing
       gain_typ.
     - does not block a row, because the sixteen Rg are always on VCMB in the array; it stands in
       ``signoff/pending``
     - The planted fault is channel 1's buffer on X0, which the crosstalk bench catches in one short run. The
       driver's stability without its load is open.
     - ``signoff sim`` of the vcm_pm bench without its gain stages at tt; ``doc/notes/vcm-driver.md``
   * - 32
     - At fast the noise row reads 17.83 uVrms against 18, a margin of 1 %, with the buffer at 4.18 and the gain
       stage at 4.61 uVrms. 3 % of margin (17.46 uVrms) leaves 5.1 uV in quadrature for the two amplifiers.
     - thin margin on noise
     - Flicker of the buffer's and the gain stage's devices cut by area at no power. Five attempts on each
       amplifier reached 17.67 uVrms at fast together, against 17.46, and the pair of cells stopped in the power
       bench's power-on at slow, so the cells stay as they were.
     - ``doc/notes/noise-margin-fast.md`` and the two block notes (runs at commits cb5ea48 and 40d32c5);
       ``signoff/pending`` (noise_margin_fast)
   * - 33
     - At tt_bcs_cold the model read 4.2 % above the transistors and the buffer moved 1.042 times X. The AC point
       of every single-channel deck comes from a 20 ms power-on, and ngspice keeps the isolbox junction's
       integration conductance of the last power-on step in the small-signal circuit: 69.6 uS from SRC to VDD
       at that crossing, more than the pair's gm. From a Newton point the follower gain is 1.00006 and f_low
       97.49 Hz, 0.42 % below the model.
     - moves every AC and noise figure with the buffer by an amount that follows the deck's step history
     - The array benches start by Newton from settled node voltages. The single channel's decks and the
       model's loads deck still take their point from a power-on; the same start, with a check of the
       junction's stamp on each analysis's point, is not built yet.
     - ``doc/notes/model-buffer-gain-cold.md`` (runs at commit cb5ea48); ``signoff/pending``
       (isolbox_ac_stamp, model_tt_bcs_cold). At fast a copy of the noise deck started by Newton from its own
       power-on's node voltages read 17.83 uVrms, as the power-on did (commit 5443d54)
   * - 34
     - The datasheet gave no limit on VCM's noise, which reaches the input at 0.94, nor said that f_low
       follows IBIAS at 0.51.
     - misleads a user
     - VCM noise limits and a bias current term in the datasheet.
     - operating conditions, error budget of f_low
