Design review
=============

The architecture was reviewed twice before any circuit existed, by reading and hand calculation. The
first review gave findings R1 to R10, which were folded into the architecture before the first cut. The
second gave cases C1 and C2, which were checked on the first cut. Each finding below names its failing
case, its severity, the fix that was taken and the test or run that covers it. A run marked "corners"
needs the slow_cold and fast_hot corners of the sign-off configuration as well as tt.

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
     - vtoi holds the low end of its window until bias_ok.
     - osc.vctl_at_bias_ok_v and osc.t_start_us at fast_hot; vtoi_dc block bench with bias_ok low. The
       case with the integrator capacitor preset to its ceiling is not built yet and is listed as pending.
   * - R5
     - gmA's gm expansion at gm/ID 15 to 18 puts a right-half-plane envelope pole near the crossover.
     - serious
     - gmA runs at gm/ID 12 or below with res_high_po degeneration between split tails.
     - ag_gm_dc block bench (gm against differential input) and osc.t_start_us at slow_cold. The 5 mV
       step of vref_amp after lock at slow_cold is not built yet and is listed as pending.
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
     - cap_array_c block bench; the running code-step case is not built yet and is listed as pending.
   * - C1
     - With a strong-inversion bias and moderate-inversion transconductors, gm moves faster than 1/R, so
       the untrimmed spread with low R and C on ss devices could outgrow the array.
     - serious
     - The array spans 15:8 units (1.875:1 drawn, about 1.82:1 with the fixed node parasitics). Runs of
       the whole circuit at 27 C and 1.8 V measured gm going as R to the power -1.18 and an untrimmed
       spread of 1.88:1 (1.368 MHz with ss and low R and C, 0.727 MHz with ff and high R and C), and
       every combination trimmed to within 4.1 percent of 1.00 MHz. Where the amplitude loop locked, the
       held code stayed between 0.937 and 1.064 MHz over -20 to 85 C and 1.62 to 1.98 V.
     - trim.freq_mhz and trim.freq_untrimmed_mhz (corners). The passives-against-transistors crossings
       are development runs outside CI. Two of them failed in the amplitude loop before it was reworked
       and lock since (see the design failure notes); the crossings are listed as pending until every
       block has been run there.
   * - C2
     - A 2.5 pF load on out_q adds to C2 at the slow corner, where no lower code is left.
     - serious
     - out_q is specified for at most 0.1 pF, as benched, and its load is no longer described as trimmed.
       A run at ss with high R and C, -20 C, 1.62 V and code 0 confirmed the case: 0.999 MHz and
       +0.17 dB I/Q with 0.1 pF, 0.881 MHz and +1.29 dB with 2.5 pF.
     - Every osc and trim run loads out_q with 0.1 pF. The 2.5 pF run is a development run outside CI.
