Behavioural model
=================

The model in model/qosc.py is a set of thirteen ordinary differential equations for the VDGA core and
its amplitude loop. Every coefficient comes from block testbenches of the extracted qosc_core and the
schematics of the loop blocks at one temperature, supply and process point (model/characterise.py), so
you run the model only after characterising it at the condition you want. At tt, code 3, 27 °C and
1.8 V it runs at 0.990 MHz against 0.988 MHz on transistors (model bench of the whole sign-off run). One model run of 150 µs takes about 8 s of
one core, against minutes for the whole circuit, which is what makes the sweeps below affordable.

Equations
---------

Voltages z, x and w are taken about vmid. C_z and C_x grow with the code by the units that it switches
in (0 to 7 units on top of the eight fixed ones):

.. math::

   C_z(n) = C_{z0} + n\,C_{zu}, \qquad C_x(n) = C_{x0} + n\,C_{xu}

The three core nodes obey

.. math::

   C_z \dot z &= F_A(w_a - x_a) - g_z z \\
   C_x \dot x &= F_B(z_b) - g_x x \\
   C_w \dot w &= I_{so}(v_s) + F_{B2}(z_{b2}) - F_{B2}(0) - s\,\big(F_C(w_c) - F_C(0)\big)

where g_z contains R1 and the output conductances at z, and g_x those at x. Each transconductor input
is a lagged copy of its node, τ·ẏ_lag = y − y_lag, with its own τ for gmA's two inputs (w_a, x_a), the
two outputs of gmB (z_b, z_b2) and gmC (w_c). A transconductor's current is the cubic fit of its DC
sweep within ±0.1 V,

.. math::

   F(u) = g_0 + g_1 u + g_2 u^2 + g_3 u^3 ,

and beyond ±0.1 V the swept table takes over, so the tails keep the cell's limiting. The scale s of
gmC is set by the loop through vtoi, s = G_C(I_vtoi(v_ctl)) / G_C(I_c0), where G_C is gmC against its
bias current and I_c0 is gmC's bias in the core deck, which is set equal to ib_a.

The two holds of peak_det follow the static hold level H_k(x) of the DC sweep with an exponential
attack against a constant droop D,

.. math::

   \dot h_k = D\,\min\!\big(300,\; e^{(H_k(x) - h_k)/nU_T} - 1\big), \qquad
   e = \tfrac12 (h_1 + h_2) + \Delta_h - v_{rep}

and e drives agc_amp's error stage, whose two output currents I_s(e) and I_m(e) are tabulated. The PI
network, with its summing node s at virtual ground, gives

.. math::

   C_i \dot m &= I_m(e) + (v_{ctl} - m)/R_z \\
   C_r \dot v_{ctl} &= -I_s(e) - C_i \dot m

with v_ctl held within 0 and vdd. q_servo integrates its input current on C_servo,
C_servo·v̇_s = I_si(x), and feeds I_so(v_s) into w. The run starts from a quiet core with 1 mV on x,
both holds 50 mV below their rest level and the integrator empty. LSODA integrates it with a 10 ns
largest step, and the outputs are sampled every 5 ns.

Characterisation
----------------

model.characterise.characterise(header, netlist, folder, temp, vdd, label) runs three ngspice decks
with the header and netlist that signoff gives a command bench, and returns a Parameters object.

==============  ======================================================  =========================================
deck            what it runs                                            what it gives
==============  ======================================================  =========================================
core            extracted qosc_core at code 0 with z, x and w held at   C_z0, C_x0, C_w, the lags, F_A, F_B,
                vmid, peak_det and q_servo on x and w, 0.1 pF loads;    F_B2, F_C, g_z, g_x, G_C, the hold levels
                AC at 1 MHz, DC sweeps of ±150 mV, gmC bias sweep,      H_k, v_rep, the servo currents, and the
                and AC again at code 1                                  unit capacitances
loop            vtoi, agc_amp's error stage and PI network              I_vtoi, I_s, I_m, R_z, C_i, C_r, C_servo
                (schematic), and R1, each alone                         and R1
detector        peak_det on a 1 MHz sine stepped 50, 40, 60 and 30 mV   D, and nU_T fitted to the 50 mV level
==============  ======================================================  =========================================

agc_amp is drawn as one flat cell, so its error stage and PI network cannot be run alone on its
extraction. The loop deck takes them from agc_amp's schematic instead (renamed so that they stand
beside the extracted cell), with every other block of that deck from the extraction. The error stage's
currents and the PI network's R and C set the loop's dynamics and hardly the frequency.

The lags come from the phase of each transfer at 1 MHz. gmC's lag and C_w are split from the real and
imaginary parts of the w node's admittance. The core deck takes about 2.5 minutes of one core and the
other two about 30 s together.

For the process sweep, characterise also takes loop_from, a Parameters object from another point. It
then runs the core deck alone and copies the loop and detector parameters (I_vtoi, I_s, I_m, R_z, C_i,
C_r, C_servo, D and nU_T) from that object.

What the model leaves out
-------------------------

* Noise of any kind and device mismatch.
* The supply ramp, bias_cgm's start-up and vtoi's hold until bias_ok. The model starts with the bias
  already up.
* The estimated wire loads between blocks, which the whole-circuit benches add.
* Capacitance that moves with the swing, and any lag that is not a single pole at 1 MHz.
* A code change while running. The code is fixed for a run.
* Supply current.
* The source impedances of vmid and vref_amp, which are ideal in every deck.

Make targets
------------

Three targets run the model outside CI through benches/model.toml, a development configuration with the
sign-off corners tt, slow_cold (ss, high R and C) and fast_hot (ff, low R and C). Each bench
characterises at its own temperatures and supplies, so the corner's own temperature and supply are not
used. doc/model_tables.py collects each run's CSV into a committed table whose first line names the run
and the commit, and doc/plot_curves.py draws the plots.

===================  =========================  =====================================  ======================
target               bench                      table and plot                         run time
===================  =========================  =====================================  ======================
make model-tuning    benches/model_tuning.py    doc/model_tuning.csv, freq_code.png    35 minutes on 3 cores
make model-spectrum  benches/model_spectrum.py  doc/model_spectrum.csv, spectrum.png   5 minutes on 1 core
make model-process   benches/model_process.py   doc/model_process.csv,                 20 minutes on 3 cores
                                                model_process.png
===================  =========================  =====================================  ======================

The plots are drawn with the whole sign-off run given as RUN (``make model-tuning
RUN=build/signoff/pohquadtone``), from which the transistor points are taken. Without it, only the
model is drawn.

Tuning sweep
~~~~~~~~~~~~

At each corner the bench characterises at −20, 27 and 85 °C and 1.62, 1.8 and 1.98 V (nine
characterisations) and runs every code for 100 µs. The frequency is read on the last 10 cycles, as the
code search reads it. The table below takes, at each corner, the code that the search would choose at
27 °C and 1.8 V, and gives the model's frequency at that code over all nine conditions. The transistor
column is the code search of the whole sign-off run (30 µs runs) at the same code.

=========  ====  =====================  ==================  =======================  =================
corner     code  model, 27 °C, 1.8 V    transistors         model, −20 to 85 °C,     codes 0 and 7,
                                                            1.62 to 1.98 V           27 °C, 1.8 V
=========  ====  =====================  ==================  =======================  =================
tt         3     0.990 MHz              0.987 MHz           0.953 to 1.010 MHz       1.296, 0.753 MHz
slow_cold  0     1.029 MHz              1.026 MHz           0.990 to 1.050 MHz       1.029, 0.582 MHz
fast_hot   7     0.996 MHz              0.995 MHz           0.960 to 1.015 MHz       1.697, 0.996 MHz
=========  ====  =====================  ==================  =======================  =================

Over the three corners the held code stays within 0.953 and 1.050 MHz, against 0.954 and 1.045 MHz
from the transistor trim bench at its four supply and temperature points, and inside the 0.92 to
1.08 MHz limit. At every corner and code except codes 6 and 7 at slow_cold, the lowest of the nine
frequencies lies at −20 °C, 1.62 V and the highest at 85 °C, 1.98 V. The process sweep relies on this.

Note that 100 µs is short of the model's lock at most points. The envelope still moves by more than
1 percent over the last ten cycles at 152 of the 216 points (running is 0), so the amp_q_mvpp column
is not a settled amplitude. At slow_cold, −20 °C and 1.62 V, codes 6 and 7 give fewer than ten cycles
in 100 µs and have no frequency (nan). The search never chooses them there.

Long spectrum
~~~~~~~~~~~~~

The bench characterises at tt, 27 °C and 1.8 V, runs code 3 for 1300 µs and takes the last 1000 whole
cycles between rising crossings of out_q, which start well after the lock. Each output is resampled
with a cubic spline to 64 points a cycle, because linear interpolation of the 5 ns record would show as
harmonics near −80 dBc, and then Hann-windowed and transformed (pohquadtone.measure.spectrum_dbc).
Harmonics are read as the power of their window lobe against the fundamental's. The largest spur is the
highest bin up to 10 MHz that lies more than three bins from DC and from every harmonic.

In the run of doc/model_spectrum.csv the 1000 cycles run from 290 to 1300 µs at 0.99022 MHz, with Q
at 99.7 mVpp and its envelope moving 0.013 percent over the window. The transistor column is the last
20 cycles of the osc bench at tt in the whole sign-off run of the characteristics table.

=========  ==============  ==============  ====================  ====================
harmonic   I, model (dBc)  Q, model (dBc)  I, transistors (dBc)  Q, transistors (dBc)
=========  ==============  ==============  ====================  ====================
2          −63.7           −63.5           −64.5                 −60.4
3          −56.2           −66.5           −61.2                 −69.1
4          −122.1          −122.5          −112.4                −109.4
5          −80.1           −107.8          −92.9                 −114.8
7          −100.2          −134.0          −116.5                −144.6
THD        0.17 %          0.082 %         0.106 %               0.102 %
=========  ==============  ==============  ====================  ====================

The model puts the third harmonic of I 5 dB above the transistors, so its THD of I is about 1.6 times
theirs. Q agrees within 4 dB at the second and third harmonics. Harmonics 6, 8 and 10 lie below
−130 dBc. The largest spur, at −111 dBc on both outputs, sits 4 kHz above the carrier on the skirt of
the fundamental. Away from that skirt, the bins between the harmonics lie near −140 dBc. The model has
no noise, so this floor is the numerical one of the integration and not a property of the circuit.

.. figure:: plots/spectrum.png
   :width: 80%

   The model's spectrum of I and Q (lines, highest bin in each 20 kHz band) with the transistor
   harmonics of the osc bench (points). Drawn by doc/plot_curves.py.

Process sweep
~~~~~~~~~~~~~

The kit's continuous models take the process corner as one factor, corner_factor, in each of the
parameter files parameters_fet_*.spice, parameters_res_*.spice and parameters_cap_*.spice. The bench
moves each axis on its own between −1 and +1 (fet from ss to ff, res and cap from low to high) with the
other two typical. For each point it writes a header in its run folder in which the three parameter
files are copies of the kit's, each with corner_factor renamed to fet_factor, res_factor or cap_factor.
A negative factor selects the ss or low file with the factor's size, a positive one the ff or high
file. Nothing of the kit is committed or edited. Note that the fet files also move the polysilicon
width (sw_polycd), which narrows or widens res_high_po, so the fet axis moves R1 and the bias
resistors a little as well.

At each point the model is characterised at 27 °C, 1.8 V and at the two diagonal corners −20 °C,
1.62 V and 85 °C, 1.98 V, where the tuning sweep puts the extremes of the held code. The bench then
searches the code on the model at 27 °C and 1.8 V against pohquadtone.bench.search_target_mhz()
(1.0076 MHz), as benches/model.py does, and runs that code for 120 µs at the two corners. untrimmed_mhz
is code 3 at 27 °C and 1.8 V. To save CPU, only the typical point is characterised in full. Every
other point runs the core deck alone and reuses the typical point's loop and detector parameters at
the same temperature and supply (loop column). Its frequencies are therefore those of its own core with
the typical amplitude loop.

=======  ======  ====  ==================  ===================  ===================  =====================
axis     factor  code  code 3, 27 °C,      chosen code, 27 °C,  −20 °C, 1.62 V       85 °C, 1.98 V
                       1.8 V (MHz)         1.8 V (MHz)          (MHz)                (MHz)
=======  ======  ====  ==================  ===================  ===================  =====================
typical  0       3     0.990               0.990                0.955                1.010
fet      −1      3     1.019               1.019                0.988                1.036
fet      −0.5    3     1.005               1.005                0.971                1.023
fet      +0.5    3     0.975               0.975                0.938                0.997
fet      +1      2     0.959               1.042                0.999                1.068
res      −1      5     1.199               1.036                1.005                1.031
res      +1      1     0.815               0.973                0.936                1.021
cap      −1      4     1.104               1.025                0.989                1.046
cap      +1      2     0.892               0.969                0.935                0.989
=======  ======  ====  ==================  ===================  ===================  =====================

.. figure:: plots/model_process.png
   :width: 90%

   Code 3 at 27 °C and 1.8 V (left), and the held code at the two diagonal corners (right), against
   each corner factor with the other two typical. The dotted lines are the 0.92 and 1.08 MHz limit.
   From doc/model_process.csv, drawn by doc/plot_curves.py.

R moves the untrimmed frequency most, from 1.199 MHz at res −1 to 0.815 MHz at res +1, because gmA
and gmB follow 1/R through the constant-gm reference. The transistors move it least, and in the
direction you may not expect: ss runs faster (1.019 MHz) than ff (0.959 MHz). The cause has not been
traced. A part of it is the polysilicon width in the fet files, which at ss widens res_high_po by
about 0.01 µm and lowers it by about 0.8 percent. After trimming, every point stays within 0.935 and
1.068 MHz. The low end is set by high R or high C at −20 °C and 1.62 V, the high end by ff at 85 °C and
1.98 V, where the trim step (8.7 percent between codes 2 and 3) leaves the search point at 1.042 MHz.
The held window, taken against the frequency at the search point, widens from 5.6 percent at typical
to 8.8 percent at res +1, so R also sets the model's drift over supply and temperature.

Away from typical these figures use the typical point's amplitude loop, and the held code is judged at
two of the four supply and temperature corners, so they are an estimate for the whole corner space.
