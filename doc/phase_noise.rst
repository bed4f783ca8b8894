Phase noise
===========

The phase noise of pohquadtone is an estimate. ngspice has no periodic noise analysis and its devices
are silent in a transient, so the figures below come from ``.noise`` of the extracted qosc_core with its
three nodes held, turned into dBc/Hz with the linear time-variant model of Hajimiri and Lee ("A General
Theory of Phase Noise in Electrical Oscillators", IEEE JSSC, 1998). They have not been checked against a
measurement or a periodic noise analysis.

Method
------

The bench (benches/phase_noise.py) biases the extracted core with the bench currents of the core bench
and the corner's code from the whole run. It holds z, x and w at vmid with 0 V sources and reads the
current in each source through a 1 Ω current-controlled voltage source, so ``.noise`` gives the
short-circuit noise current that the transconductors, R1 and the arrays' switches inject into each node.
The same sources, driven one at a time in an AC run, give the 3 by 3 admittance matrix of the core.

Before the noise runs, ib_c is set to the small-signal lock point. The bench sweeps ib_c from 0.8 to 2.5
times ib_a, finds the frequency at which the admittance seen at z (with x and w free) turns real, and
interpolates the ib_c at which its conductance there crosses zero.

z and x carry the two integrating capacitors, and their waveforms are sines in quadrature, so each has
the ISF Γ = −sin φ with Γ_rms² = 1/2 for the charge swing q_max = C·V_peak. In the 1/f² region

.. math::

   L(\Delta f) = \sum_{z,x} \frac{\Gamma_{rms}^2 \, \overline{i_n^2}/\Delta f}{2 q_{max}^2 (2\pi\Delta f)^2}

where the density is taken at the carrier, because a sinusoidal ISF mixes only the noise near the
carrier down to the offset. The node w is treated differently. It has no capacitor of its own, and its
charge decays through 1/gmC within a few nanoseconds, so a current into w acts only as the voltage
i/Y_ww that gmA turns into a current into z. The bench therefore refers the noise at w to z by
\|Y_zw/Y_ww\|² and adds it to z's own. Treating w as a third integrating node, with the 0.05 pF that
its admittance shows at tt, would give −9 dBc/Hz at 1 kHz, 44 dB above the estimate.

Other inputs:

- V_peak on x is 50 mV, which the amplitude loop holds (100 mVpp on Q).
- V_peak on z is 50 mV · ωC_x/gmB, and on w it is V_z · \|Y_wz/Y_ww\|, shown as a check against the whole
  run (out_i 95.3 mVpp at tt).
- C_z and C_x are read from the admittance matrix at the carrier, so they include the extraction and the
  0.1 pF load on x.
- gmB drives x and w from the same devices, so their noise is correlated. The cross term vanishes to first
  order because the ISFs of z and x are in quadrature.

Flicker noise reaches the carrier through the DC value of the ISF, c0/2, which is zero for a symmetric
sine. The table therefore gives the 1/f² value at 1 and 10 kHz, the 1/f corner of each node's current
noise (fitted as white + K/f up to 3 MHz), and the largest c0/2 for which the 1/f³ region stays below
1 kHz. The 1/f³ corner is f_c·c0², so the 1 kHz figure holds only while c0/2 stays under that value.
The ISF's DC value has not been computed from the waveforms. Flicker noise that moves the cells' gm, and
so the frequency directly, is a second 1/f³ path that this method does not see.

Running it
----------

``make phase-noise`` builds the layout, runs the bench through ``signoff sim benches/noise.toml
phase_noise`` at tt, slow_cold and fast_hot on two cores (about 1.5 minutes), and writes
doc/phase_noise.csv from the printed figures. The run's decks, logs and noise rawfiles are in
build/signoff/noise_phase/spec/phase_noise/CORNER. The target is not part of ``make test``.

Results
-------

From ``make phase-noise`` (bench phase_noise of benches/noise.toml on the extracted qosc_core, corners tt,
slow_cold and fast_hot, no mismatch samples). doc/phase_noise.csv holds every printed figure.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - code
     - 3
     - 0
     - 7
   * - ib_c at the small-signal lock, µA
     - 12.95
     - 7.00
     - 30.2
   * - carrier, MHz
     - 0.999
     - 1.002
     - 1.024
   * - C_z and C_x, pF
     - 9.84, 9.94
     - 8.26, 8.36
     - 11.59, 11.67
   * - peak on w, mV
     - 45.6
     - 48.1
     - 43.3
   * - current noise at the carrier into z, x and w, pA/√Hz
     - 6.91, 6.83, 10.35
     - 5.48, 5.41, 7.68
     - 8.92, 8.84, 14.65
   * - 1/f corner of the current noise, kHz
     - 171 to 185
     - 169 to 176
     - 174 to 195
   * - L at 1 kHz, 1/f² region, dBc/Hz
     - −53.0
     - −53.5
     - −52.0
   * - L at 10 kHz, 1/f² region, dBc/Hz
     - −73.0
     - −73.5
     - −72.0
   * - largest c0/2 for 1/f³ below 1 kHz
     - 0.037
     - 0.038
     - 0.036
   * - shares of gmA, gmB, gmC and R1, %
     - 25, 46, 28, 0.6
     - 25, 48, 25, 0.7
     - 24, 42, 33, 0.4

The transconductors dominate. R1 reads back from its own noise as 16.0 kΩ at tt, its resistance, so
res_high_po's thermal noise is in the run. The transistors' noise into z and into x is about 45 times
4kT·gm of one cell, and into w, where gmB's second output and gmC both feed, about 95 times 4kT·gmC.
The bench mirrors and the arrays' switches contribute less than 0.001 %.

Assumptions
-----------

- The noise is taken as stationary at the bias point. With 50 mV peaks on 32 kΩ of degeneration the cells'
  currents move little over a cycle, so cyclostationary weighting is left out.
- The amplitude loop only restores the amplitude and adds no noise of its own. The noise of bias_cgm,
  vtoi, agc_amp and q_servo's correction current into w is not included, nor is the supply's.
- ib_c sits at the small-signal lock. The qosc_core_lock block bench puts the lock at tt at 12.3 µA on
  the extraction, 5 % below the figure here. That lowers gmC's noise by about 5 % and moves L by about
  0.1 dB.
- Every figure is from tt models without mismatch.
