Design review
=============

The architecture was reviewed twice before any circuit existed, by reading and hand calculation. The
first review gave findings R1 to R10, which were folded into the architecture before the first cut. The
second gave cases C1 and C2, which were checked on the first cut. The first whole circuit was then
reviewed by rerunning it at states and corners that its sign-off did not reach, which gave findings D1
to D9, and the amended plan was reviewed by hand calculation, which gave P1 to P5. The drawn core, the
model and the datasheet were reviewed by rerunning their sign-off and the trim testbench at the
crossings, which gave E1 to E8, and the plan for drawing every block by hand calculation, which gave
G1 to G3. E7, E8, G1 and G2 belong to the enable and the top, which are not built yet, so they are not
listed here. Each finding below names its failing case, its severity, the fix that was taken and the
test or run that covers it. A run marked "corners" needs the slow_cold and fast_hot corners of the
sign-off configuration as well as tt. Runs named "whole run" are ``signoff run
signoff/pohquadtone.toml`` on the merged extractions of every drawn block.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A source follower with a small hold current reads a 50 mV peak about 16 mV low, so the loop would
       settle near 190 mVpp.
     - serious
     - Matched pre-gain on the Q path and the reference path ahead of the followers, with the replica at the
       detector's charging current.
     - peak_det_sine block bench (vdet - vrep for 40, 50 and 60 mV peak) and osc.amp_q_mvpp (corners).
   * - R2
     - Q's DC offset (3 sigma 13 to 16 mV) passes one for one through a single-ended detector.
     - serious
     - Positive and negative peaks of the two anti-phase pre-gain outputs are held apart and averaged.
     - osc.q_offset_mv beside osc.amp_q_mvpp over the eight mismatch samples, and the peak_det_offset
       block bench (vdet - vrep with Q offset by -40, 0 and +40 mV).
   * - R3
     - From a low gmC floor the amplitude clips, the integrator winds up and the oscillation squegs.
     - serious
     - vtoi clamps gmC to a window, the error into agc_amp is limited by its tail and peak_det releases fast
       above vrep. A dead-zone fast path in agc_amp moves vctl by tens of mV/us once the error exceeds
       about 50 mV, proportionally as well as integrally, so the start-up overshoot is pulled down
       without a limit cycle.
     - osc.t_start_us, osc.q_peak_max_mv and osc.vctl_max_v (corners); agc_amp_step block bench.
   * - R4
     - The uncharged integrator can start gmC above lock, giving 120 to 135 us of start-up.
     - serious
     - vtoi holds the low end of its window until bias_ok, and agc_amp holds Ci empty until shortly
       after it.
     - osc.vctl_at_bias_ok_v and osc.t_start_us at fast_hot; vtoi_dc block bench with bias_ok low; the
       preset bench (Ci charged to the supply before the ramp) and its row preset_startup (corners).
   * - R5
     - gmA's gm expansion at gm/ID 15 to 18 puts a right-half-plane envelope pole near the crossover.
     - serious
     - gmA has res_high_po degeneration between split tails, so its gm compresses slightly at 50 mV
       peak (0.998 and 0.996 of its small-signal value) instead of expanding. Its pair runs at gm/ID
       16.2, 19.6 and 12.6 at tt, slow_cold and fast_hot, not at 12 or below as first planned.
     - ag_gm_dc block bench (gm against differential input), osc.t_start_us at slow_cold, and the
       vref_step bench (a 5 mV step of vref_amp after lock) with its row agc_step (corners).
   * - R6
     - gmA's third harmonic at 71 mV peak was left out of the THD budget.
     - serious
     - Degenerated gmA with its HD3 held under 0.15 percent.
     - ag_gm_dc block bench (hd3_pct) and osc.thd_i_pct (corners).
   * - R7
     - A PTAT share cannot cancel the res_high_po drift of the frequency.
     - serious
     - Bias core in strong inversion, transconductor devices in moderate inversion.
     - trim.freq_mhz at -20 and 85 C (corners).
   * - R8
     - Phase judged at the typical code understates the pole terms at slow_cold.
     - serious
     - osc searches and runs each corner's own code.
     - osc.phase_deg beside osc.code at slow_cold.
   * - R9
     - The phase figure's sign was undefined.
     - minor
     - osc.phase_deg is the lag of Q behind I, +90 when healthy.
     - tests/test_measure.py (quadrature, swapped pair and 88 degree cases).
   * - R10
     - Reconnecting a floating unit's bottom plate kicks Q by up to 240 mV.
     - minor
     - Changeover switches tie an off unit's bottom plate to its top plate.
     - cap_array_c block bench; the code_step bench (fsel from 3 to 4 at 100 us, every plate starting at
       0 V) and its row code_step_recovery (corners).
   * - C1
     - With a strong-inversion bias and moderate-inversion transconductors, gm moves faster than 1/R, so
       the untrimmed spread with low R and C on ss devices could outgrow the array.
     - serious
     - The array spans 15:8 units (1.875:1 drawn, about 1.82:1 with the fixed node parasitics). Runs of
       the whole circuit at 27 C and 1.8 V measured gm going as R to the power -1.18 and an untrimmed
       spread of 1.88:1 (1.368 MHz with ss and low R and C, 0.727 MHz with ff and high R and C), and
       every combination trimmed to within 4.1 percent of 1.00 MHz. Where the amplitude loop locked, the
       held code stayed between 0.937 and 1.064 MHz over -20 to 85 C and 1.62 to 1.98 V.
     - trim.freq_mhz and trim.freq_untrimmed_mhz (corners). The crossings are development runs outside
       CI (make crossings: osc on the extracted core, opamp_loop, bias_start and ag_gm_op). Every block
       bench passes at all four. The whole circuit locked at 83.1 to 102.7 mVpp at three of them, and at
       ss with low R and C, 85 C and 1.62 V at 60.0 mVpp, because peak_det's reference pair left
       saturation. With 40-unit pre-gain loads that crossing locks at 90.6 mVpp, kept as the row
       crossing_amp_q (crossing bench, whole run). The other three were not rerun after the change.
   * - C2
     - A 2.5 pF load on out_q adds to C2 at the slow corner, where no lower code is left.
     - serious
     - out_q is specified for at most 0.1 pF, as benched, and its load is no longer described as trimmed.
       A run at ss with high R and C, -20 C, 1.62 V and code 0 confirmed the case: 0.999 MHz and
       +0.17 dB I/Q with 0.1 pF, 0.881 MHz and +1.29 dB with 2.5 pF.
     - Every osc and trim run loads out_q with 0.1 pF. The 2.5 pF run is a development run outside CI.
   * - D1
     - A +5 mV step of vref_amp after lock rang with a damping ratio near 0.11 at slow_cold (peak
       150.6 mVpp on a 103 to 114 mVpp step), and one slow_cold mismatch seed squegged.
     - serious
     - agc_amp's summing node sits on its own replica reference instead of vrep, the proportional copy is
       1:1 with Rz at 14 units, the PI zero is near 9 kHz, and the detector holds are one 0.6 pF unit
       with a one-unit ripple filter, so the phase comes from a faster detector at a crossover of 26 to
       65 kHz.
     - vref_step bench and its row agc_step (corners); osc with eight samples at slow_cold and fast_hot
       (function, amp_q_mismatch_extremes).
   * - D2
     - With a mismatch seed at slow_cold, Q settled at 172 mVpp, the follower sources in triode.
     - serious
     - peak_det pre-gain devices at 26 um2 (W13 L2, Q and reference pairs alike), larger tails,
       followers and integral mirror, and level shifters that keep 182 mV above VDSAT at slow_cold with
       Q offset by 10 mV. The budget is 3.65 mVpp of sigma (design/size_peak_det.py).
     - amp_q_mismatch_extremes and amp_q_mismatch (whole run); peak_det_headroom block bench.
   * - D3, P1
     - Q's DC offset spread -26 to +48 mV over the seeds, and a servo current into x cannot move it.
     - serious
     - q_servo, a weak-inversion gm-C integrator on out_q against vmid with a crossover near 5 kHz, drives
       a limited correction of about 4 uA into w (out_i).
     - osc.q_offset_mv and osc.i_offset_mv over every seed at the three corners (whole run);
       q_servo_loop block bench.
   * - D4
     - The p cascodes of every transconductor sat in triode at fast_hot (VDS 0.12 V against VDSAT 0.39 V).
     - minor
     - The cascodes are W16 and their gate comes from a stack of four L=0.5 units, so vcp tracks them.
       Every device keeps at least 58 mV above VDSAT at rest from slow_cold to fast_hot and at the
       four crossings.
     - ag_gm_op block bench (corners and crossings); core.phase_deg on the extraction (qosc_core run).
   * - D5
     - opamp_loop held vrep 0.41 V below vdd while the locked circuit sat 0.16 V below it.
     - minor
     - The bench takes its bias from bias_cgm and vrep from peak_det's replica, which reproduces the
       settled vrep at each corner, and prints the input-pair margins.
     - opamp_loop and its row agc_amp_pm (corners).
   * - D6
     - ag_gm was described as the Arbel-Goldminz cell.
     - minor
     - The cell's header says that it is a class-A degenerated n pair with split tails and why.
     - None beyond the text.
   * - D7
     - slow_cold trimmed at code 0 with no code left for the capacitance that extraction adds. The drawn
       arrays add about 0.87 pF on each of z and x, which moved the frequency down by about 10 percent.
     - minor
     - The MIM unit is 20 um instead of 21.2 um, which puts the extracted core where the schematic was.
     - trim.freq_mhz on the extraction (corners, whole run).
   * - D8
     - Start-up clips hard and its tail is the detector droop, with 62.9 us for one tt seed.
     - minor
     - No change beyond D1. The start-up margin is reported per corner and seed.
     - osc.t_start_us and osc.q_peak_max_mv over every seed (whole run).
   * - D9, P5
     - The frequency at the held code moved +4.0 percent from 1.62 to 1.98 V at tt, twice the plan.
     - serious
     - bias_cgm is cascoded (its reference now moves 0.55 percent over the supply span), and the code
       search aims at 1.00 MHz divided by one plus the mean held drift. The held window at tt is -3.1
       to +2.0 percent on the extracted core (whole run). The remaining share is in ag_gm, whose tails
       see vmid through the pair's sources. Cascoded tails halved it in a copy of the cell, but they are
       not taken, because their headroom at slow_cold is not shown, so the plan's 1.5 percent is not
       met. The freq row is met at every corner.
     - trim.freq_mhz at -20 and 85 C, 1.62 and 1.98 V on the extraction (corners), and the row held_drift
       on trim.drift_pct at tt (pending); bias_vdd block bench; the model's continuous process sweep with
       the search's code (make model-process).
   * - P2
     - A type-2 loop with a damping ratio of 0.4 overshoots 36 percent, not 25.
     - serious
     - As D1, with the overshoot measured directly.
     - agc_step (corners).
   * - P3
     - The reference pre-gain pair alone gave 7.7 mVpp of amplitude sigma.
     - serious
     - As D2.
     - amp_q_mismatch_extremes (whole run).
   * - P4
     - A core bench on growing cycles reads the growth rate as lag.
     - serious
     - The core bench searches ib_c for 0.5 to 2 percent growth a cycle, fits the growth on the same
       cycles and adds atan(sigma/omega) to the measured lag.
     - core bench and its row core_phase on the extraction (qosc_core run).
   * - E1
     - At ff with high R and C, -20 °C and 1.98 V, bias_cgm's start-up device stayed on with 427 nA and
       regulated the reference 27 percent high, and the trim testbench held 1.039 MHz at code 0 against
       its search run at 0.954 MHz, a drift of +8.9 percent.
     - serious
     - The level sense XMS is a copy of the reference branch (W 32), and the sink is three W 0.5 devices
       of L 20, 20 and 10 in series. The sink draws 0.42 of XMS's current at that crossing and 0.042 at
       ss with low R and C, 85 °C and 1.62 V. The start-up device's settled current fell from 59,790 to
       0.19 ppm of the reference there, and the trim testbench holds 0.949 MHz at code 0, -0.54 percent
       from its search run. The false comment beside the sink is gone.
     - bias_start.startup_ppm and its row bias_startup_off (at most 500 ppm, corners at -20 and 85 °C,
       1.62 and 1.98 V, whole run); bias_start and trim at ff_passives_high (make crossings).
   * - E2
     - Passives against transistors push the untrimmed frequency from 0.72 to 1.37 MHz at code 3, and
       the search stops at code 0 or 7 with no code to spare.
     - moderate
     - None beyond E1, as the review allows. With every block drawn, code 0 at ff with high R and C
       holds 0.928 to 0.986 MHz and code 7 at ss with low R and C 0.995 to 1.048 MHz over -20 to 85 °C
       and 1.62 to 1.98 V, inside 0.92 to 1.08 MHz. The datasheet states the range.
     - trim at ff_passives_high and ss_passives_low at the four temperature and supply points (make
       crossings).
   * - E3
     - CI took 44 minutes, and the extracted core ran finger by finger, 428 MOSFETs.
     - serious
     - Every configuration simulates Magic's extraction with parallel fingers merged by
       layout/merge_fingers.py (signoff's ``extracted`` key), one device of the finger's width with m
       set to the count. A merged device of the summed width with nf set ran 0.4 percent fast at
       slow_cold, because the kit's corner shifts then follow the wide device. The osc testbench gives
       the same figures on both netlists at tt and slow_cold in 73 and 82 s against 247 and 226 s. A
       10 ns maximum step moved the frequency by 0.1 percent and trapezoidal integration by 0.26
       percent, so neither is taken. The code search skips a neighbour code that its prediction shows
       cannot win.
     - The comparison in the datasheet's verification section; CI's wall time.
   * - E4
     - Each top-plate trace of the capacitor array runs beside the other array's plates, 32 fF between
       z and x, which shifts the lag by about -0.2° at code 3.
     - minor
     - Not drawn yet. The shield goes in with the next redraw of the core, which the held-code drift
       (G3) needs for its isolated input pairs. The coupling stays at 32 fF until then.
     - core_phase on the extraction (qosc_core run), after the redraw.
   * - E5
     - Magic adds a plate-to-plate capacitance of about 36 fF to every 20 µm MIM unit, which the arrays
       were recentred against.
     - open question
     - One unit of 10, 20 and 30 µm extracted alone fits 84.3 aF/µm² of area and 0.106 fF/µm of
       perimeter. The area term is metal 4 over metal 3 where the capm plate screens it, so Magic counts
       the unit twice, 4.4 percent of its capacitance. The design is kept, and the datasheet lists the
       expected 2 percent fast silicon among its open items.
     - The one-unit extractions recorded in the design failure notes.
   * - E6
     - R5's record named the wrong gm/ID, design/size_peak_det.py sized 48-unit loads where the netlist
       has 40 and counted a pair's offset differently from design/size_q_servo.py, and bias_ok rises
       before the bias settles on a slow supply ramp.
     - minor
     - size_peak_det.py checks its roles, loads, degeneration, replica and hold against the netlist and
       stops on a difference. Every sizing script takes a pair's offset as the square root of two times
       the kit's per-device coefficient (design/gmid.py), which size_q_servo.py lacked. R5's concern is
       the compression of gmA's gm at 50 mV peak (0.998 and 0.996 of its small-signal value), with the
       pair at gm/ID 16.2, 19.6 and 12.6 at tt, slow_cold and fast_hot. make crossings starts the whole
       circuit from a 200 µs supply ramp.
     - tests/test_sizing.py (make test); slow_ramp at the corners and crossings (make crossings).
   * - G3
     - A stacked cascode on ag_gm's tails needs 202 mV at the pair sources at slow_cold, where 0.115 to
       0.15 V is left, and took only 1.25 points off the held window.
     - serious
     - The supply span of f was split on the schematic core: tails 0.36 points, p mirrors 0.95, the
       input pair's body effect 0.86, bias_cgm 0.12, and nothing from the node capacitances. A replica
       gated at vmid holds the bias diodes at the tails' own VDS, the pair sits in a p-well of its own
       on the degeneration's centre tap, and the p cascodes are L 1. On the schematic the held window at
       tt went from -3.24 to +2.01 percent to -1.36 to +0.69 percent, with every conducting device at
       least 56.7 mV above VDSAT at slow_cold. It waits for the core to be redrawn with a deep n-well
       under the pairs, so held_drift stays pending on the drawn core.
     - trim at tt over -20 to 85 °C and 1.62 to 1.98 V on the schematic; make headroom at slow_cold and
       the crossings; the row held_drift (pending) after the redraw.
