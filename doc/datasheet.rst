pohquadtone datasheet
=====================

pohquadtone is a 1 MHz quadrature sine source for SKY130 at 1.8 V. It gives two tones about a mid-rail
that you supply, I on out_i and Q on out_q, with Q lagging I by 90°. Q is held at 100 mVpp by an
amplitude loop, and a static 3-bit code trims the frequency once for each process corner. The core is
the single-VDGA quadrature oscillator of Channumsin and Tangsrirat ("Compact electronically tunable
quadrature oscillator using single voltage differencing gain amplifier (VDGA) and all grounded passive
elements"), with one grounded resistor and two grounded capacitor arrays. The IP contains no logic and
no clock.

Block diagram
-------------

.. figure:: plots/block_diagram.png
   :width: 100%

   Blocks and their internal signals. Drawn by doc/plot_block_diagram.py.

The VDGA drives three nodes. gmA turns w − x into a current into z, which carries R1 and C1 to vmid.
gmB senses z against vmid and drives x, which carries C2, and a matched second output of gmB drives w,
where gmC in unity feedback is the load. The circuit obeys these relations:

============================  =====================================
oscillation                   gmC = gmA·gmB·R1
frequency                     ω0 = sqrt(gmA·gmB / (C1·C2))
I over Q                      vw/vx = jω0·C2/gmC
============================  =====================================

Because ω0·C equals gm at lock, neither the oscillation condition nor the I/Q ratio depends on C, so
the frequency code leaves both unchanged. bias_cgm sets gmA and gmB with a constant-gm reference built
on the same res_high_po unit as R1, so gm·R1 is a ratio of like resistors. The amplitude loop sets gmC.
peak_det compares the peak-to-peak of Q with twice vref_amp − vmid, agc_amp integrates the difference
into vctl, and vtoi turns vctl into gmC's bias current within a clamped window. q_servo holds the mean
of out_q at vmid with a slow correction current into w.

Pins
----

=====================  =========  ===============================================================
Pin                    Direction  Description
=====================  =========  ===============================================================
vdd                    supply     1.62 to 1.98 V
vss                    ground
vmid                   input      Mid-rail, vdd/2, from the host. It is the return of R1, both
                                  capacitor arrays and every reference input.
vref_amp               input      Amplitude reference, vmid + 50 mV for 100 mVpp on Q
fsel2, fsel1, fsel0    input      Static CMOS frequency code, 0 selects the smallest capacitance
out_i                  output     I (node w), source impedance 1/gmC, about 16 kΩ
out_q                  output     Q (node x), high impedance, part of C2
=====================  =========  ===============================================================

Operating conditions
--------------------

===========================  =====================================================================
Condition                    Value
===========================  =====================================================================
Supply (vdd)                 1.62 to 1.98 V, ramped from zero in 1 µs or more
Temperature                  −20 to 85 °C
vmid                         vdd/2 from the host, through at most 100 Ω
vref_amp                     vmid + 50 mV, through at most 1 kΩ
fsel2 to fsel0               vss or vdd, static while the tones are used
Load on out_i                0.1 pF at most, capacitive
Load on out_q                0.1 pF at most, capacitive
===========================  =====================================================================

The testbenches drive the pins exactly as the table allows. vdd ramps through 1 Ω, vmid is driven
through 100 Ω, vref_amp through 1 kΩ and each fsel bit through 1 kΩ, and out_i and out_q each carry
0.1 pF to vss as the gate of the next stage.

Every figure below comes from three corners. The code is chosen at each corner's process, at 27 °C
and 1.8 V, and then held.

============  =======  ======  ======  ======================
Corner        Process  vdd     Temp    res_high_po and MIM
============  =======  ======  ======  ======================
tt            tt       1.8 V   27 °C   typical
slow_cold     ss       1.62 V  −20 °C  high
fast_hot      ff       1.98 V  85 °C   low
============  =======  ======  ======  ======================

Electrical characteristics
--------------------------

The table is written by doc/make_tables.py from one whole run of ``signoff run
signoff/pohquadtone.toml`` and one of ``signoff run signoff/qosc_core.toml``. The Run column names the
testbench and the configuration. In the Netlist column, "extracted" means that every block of the
testbench was simulated from its C-only Magic extraction with parallel fingers merged, with estimated
wire loads between blocks until the top is drawn. "model" marks the Python model of the core and the
amplitude loop. Min and Max cover the three corners and, where
the Over column says so, eight fixed-seed mismatch samples at each corner. Typ is tt without mismatch.
A dash stands where tt itself is a sweep.

The osc testbench searches the code at 27 °C and 1.8 V, then runs the whole circuit for 160 µs from
the supply ramp at the corner's own supply and temperature, and measures on the last 20 settled cycles.
The trim testbench holds the searched code and measures the frequency at −20 and 85 °C, 1.62 and
1.98 V. The rows whose Limit is empty are reported and judged by no limit.

.. include:: characteristics.rst

Curves
------

.. figure:: plots/iq_tt.png
   :width: 80%

   I and Q about vmid at tt with code 3, the whole record from the supply ramp and the last five
   cycles (osc testbench at tt, no mismatch, every block extracted, CI run). Drawn by benches/plot_iq.py.

.. figure:: plots/startup.png
   :width: 80%

   Peak-to-peak of Q in each cycle and vctl from the start of the supply ramp at the three corners
   (osc testbench, no mismatch, every block extracted, CI run). Dotted lines mark the start-up time of each corner
   and the dashed line marks 80 µs. Drawn by doc/plot_curves.py.

.. figure:: plots/freq_code.png
   :width: 80%

   Frequency against code at 27 °C and 1.8 V (code search runs of the osc and trim testbenches,
   30 µs each, every block extracted, CI run). Large points are the corners without mismatch and small points the
   mismatch samples. Only the codes that the search visited are shown. The lines are the behavioural
   model at every code from doc/model_tuning.csv (``make model-tuning``, see doc/model.rst). The dashed
   line is the search target and the grey band the frequency limit. Drawn by doc/plot_curves.py.

.. figure:: plots/drift.png
   :width: 90%

   Frequency and Q amplitude at the held code against temperature at 1.62 V (squares) and 1.98 V
   (circles), from the trim testbench (60 µs from the supply ramp, every block extracted, CI run). Hollow points
   are records whose envelope was still moving by more than 1 percent over the last ten cycles, so
   their amplitude is not a settled figure. Diamonds are the settled amplitude of the osc testbench at
   each corner's own supply and temperature. Drawn by doc/plot_curves.py.

.. figure:: plots/spectrum.png
   :width: 80%

   Spectrum of I and Q at tt, code 3, 27 °C and 1.8 V. The lines are the behavioural model over 1000
   settled cycles with a Hann window, drawn as the highest bin in each 20 kHz band (``make
   model-spectrum``, doc/model_spectrum.csv). The points are the harmonics of the last 20 cycles of the
   osc testbench on transistors (extracted core), whose numerical floor is about −110 dBc. Both come
   from the runs before the leaves were drawn. Drawn by doc/plot_curves.py.

.. figure:: plots/qosc_core_layout.png
   :width: 70%

   qosc_core as drawn by layout/qosc_core.py. Drawn by layout/plot_layout.py.

.. figure:: plots/leaves_layout.png
   :width: 100%

   bias_cgm, peak_det, agc_amp, vtoi and q_servo as drawn by their scripts in layout/, side by side at
   one scale. Drawn by layout/plot_layout.py.

Every block is drawn by a short gdstk script on Magic's device cells of the kit, and each passes DRC
with zero errors in the KLayout deck and in Magic's full rules and matches its schematic in LVS
(``signoff run signoff/qosc_core.toml`` and ``signoff run signoff/loop_bias.toml``). The areas are the
lvs items' figures of those runs:

=========  ===========  ==========================================================================
Block      Area (µm²)   Matching drawn
=========  ===========  ==========================================================================
qosc_core  83,606       transconductor pairs and tails ABBA, C1 and C2 interleaved unit by unit
bias_cgm   16,513       M1 inside M2's eight fingers, R_B in one row with dummies as R1, mirror
                        outputs common-centroid with the reference branch
peak_det   41,065       Q and reference pre-gain pairs and tails in one common-centroid group,
                        followers with the replica, load strings in rows with dummies
agc_amp    35,203       op-amp and error-stage pairs ABBA, Ci as one MIM array
vtoi       9,344        degeneration units in one row with dummies, steering pair and output
                        mirror common-centroid
q_servo    13,907       sense pair and its cascodes ABBA, resistor strings with dummies
=========  ===========  ==========================================================================

The leaves add up to 116,032 µm² and the IP to 199,638 µm² before the top is drawn.

Each leaf also has a row of its own in loop_bias, run on its merged extraction alone. From the whole
run of ``signoff run signoff/loop_bias.toml`` in CI on a clean clone:

============================================  ========  ==========  ========  ============
Row                                           tt        slow_cold   fast_hot  Limit
============================================  ========  ==========  ========  ============
bias_cgm start-up after the ramp (µs)         1.42      1.56        1.55      ≤ 10
agc_amp phase margin in its loop (°)          80.8      81.9        79.9      ≥ 60
peak_det error referred to the Q peak (mV)    −0.14     −1.18       3.36      −4.5 to 4.5
vtoi window floor (times ib_lo)               1.31      1.25        1.37      ≤ 1.6
vtoi window ceiling (times ib_lo)             4.85      4.64        5.04      ≥ 4.4
q_servo settling of a 48 mV step (µs)         101       107         98        36.6 to 80
q_servo residual of out_q (mV)                −0.55     −0.52       −0.85     −10 to 10
============================================  ========  ==========  ========  ============

q_servo's settling misses its limit and stands in signoff/pending (see the open items).

Changes from the original circuit
---------------------------------

The source paper shows the oscillator in 0.35 µm CMOS at ±1.5 V with ideal passives, biased by three
external currents, at 3.02 MHz (section 6 of the paper). pohquadtone keeps its topology and its three
relations, and changes the parts below.

.. list-table::
   :header-rows: 1
   :widths: 16 26 29 29

   * - Part
     - Original
     - pohquadtone
     - Reason
   * - Supply
     - ±1.5 V
     - One 1.62 to 1.98 V supply, with vmid = vdd/2 from the host as the signal ground
     - SKY130's 1.8 V devices. Every passive and reference returns to vmid.
   * - Transconductor
     - Arbel-Goldminz cell, n and p pairs in one stack, gm ≈ g1·g2/(g1 + g2) + g3·g4/(g3 + g4)
     - ag_gm, a class-A nfet_01v8_lvt pair with split tails joined by res_high_po degeneration,
       gm = 2/(Rdeg + 1/g1 + 1/g2), with cascoded p mirror outputs
     - The complementary stack needs an n and a p VGS plus two VDSAT, about 1.65 V, which does not fit
       1.62 V at slow_cold. The degeneration holds gmA's third harmonic under 0.15 % at 71 mV peak,
       and keeps gm from expanding with amplitude, which would destabilise the amplitude loop.
   * - Bias
     - Three external currents of 10 µA
     - bias_cgm, a constant-gm beta multiplier on res_high_po in strong inversion, for gmA and gmB
     - gm follows 1/R, so gm·R1 is a ratio of like resistors. A strong-inversion reference with
       moderate-inversion transconductors cancels most of the resistor's temperature drift.
   * - R1
     - 5.3 kΩ, ideal
     - About 15.9 kΩ, three res_high_po units of W 1.41 µm and L 22 µm
     - gm·R1 near 1 at 63 µS for 1 MHz with about 10 pF, from the same unit as the degeneration and
       the bias resistor.
   * - C1 and C2
     - 10 pF each, ideal
     - Two cap_array blocks of 20 µm cap_mim_m3_1 units, 8 fixed and 1, 2 and 4 switched, interleaved
       unit by unit
     - The code switches both arrays together so C1/C2 stays fixed. Each bottom plate sits on vmid or
       its switch, away from z and x, because it carries the extracted parasitic.
   * - Amplitude control
     - None in the simulations (section 3 of the paper calls for an AGC from other work)
     - peak_det, agc_amp and vtoi set gmC so that Q is twice vref_amp − vmid peak-to-peak
     - Without a loop the amplitude is set by clipping, which spoils the THD and the amplitude limit.
   * - Frequency setting
     - Bias currents
     - fsel2 to fsel0
     - The bias currents now track R1, so the frequency is trimmed by capacitance instead.
   * - Q offset
     - Not treated
     - q_servo, a slow gm-C integrator on out_q that corrects through w
     - Mismatch in the three transconductors moves the mean of Q by tens of mV, which the detector
       would read as amplitude.

How to use the IP
-----------------

Power-up
~~~~~~~~

Drive vmid and vref_amp from the host as vdd ramps, and hold the frequency code. Nothing else is
needed, because the IP has no enable or reset pin. bias_ok is internal. bias_cgm asserts it once
its reference current has started (bias_start testbench in the table), and until then vtoi holds
gmC's bias at the bottom of its window, so the oscillator always starts with gain to spare whatever
the state of vctl. Q first overshoots to about 1 Vpp and is then pulled down by the loop (see the
start-up plot). Wait for the start-up time in the table before you use the tones. agc_amp's
integrator capacitor is shorted while bias_ok is low and for a further 1.6 µs (tt) after it rises, so
a charge left on it by a supply dip is cleared before the loop runs. The row for the charged integrator
(preset testbench) shows the start-up from that state. From a 200 µs supply ramp the IP starts 23 to 40 µs
after the end of the ramp at the three corners and 30 to 56 µs at the four crossings (slow_ramp
testbench, ``make crossings``), although on such a ramp bias_ok rises and the integrator reset ends
before the bias has settled.

Choosing the code
~~~~~~~~~~~~~~~~~

Choose the code once for each die at 27 °C and 1.8 V, with the outputs loaded as in your
application, and then hold it. Measure the frequency of out_q through your own buffer at the codes
near the expected one, and keep the code nearest the search target, 1.00 MHz divided by one plus the mean held drift. The
testbenches use a target of 1.0075 MHz, from a held drift of −2.9 to +1.4 percent at tt (constants in
pohquadtone/bench.py), so that the window over temperature and supply is centred on 1.00 MHz. One code
step moves the frequency by about 6 percent near code 7 and 9 percent near code 0 (code search runs in
the frequency against code plot). Where the passives and the transistors sit at opposite
extremes, the search runs out of codes. At ff with high R and C the untrimmed frequency is 0.729 MHz,
code 0 is chosen, and the held frequency spans 0.928 to 0.986 MHz over −20 to 85 °C and 1.62 to
1.98 V. At ss with low R and C it is 1.350 MHz, code 7 is chosen, and the held frequency spans 0.995 to
1.048 MHz (trim testbench, ``make crossings``). Both stay inside 0.92 to 1.08 MHz, with no code to spare. You can change the code while the IP runs. The changeover switches
tie an off unit's bottom plate to its top plate, so a code change does not step z or x, and the
amplitude recovers within the time in the table.

Amplitude and vref_amp
~~~~~~~~~~~~~~~~~~~~~~

The Q amplitude is about 2·(vref_amp − vmid) peak-to-peak. A +5 mV step of vref_amp moved Q by 10.9,
10.8 and 10.7 mVpp at tt, slow_cold and fast_hot (vref_step testbench, core extracted, run before the
leaves were drawn), so any error
in vref_amp − vmid reaches Q about twice over. Derive vref_amp from the same divider or reference as
vmid, to avoid an offset between the two. The spread of the Q amplitude over the mismatch samples in
the table comes mostly from the detector's own offsets, and it adds to your reference error. Only
vref_amp at vmid + 50 and + 55 mV has been run.

Loads
~~~~~

out_i and out_q are the oscillator's own nodes and are not buffered. Load each with at most 0.1 pF
and no resistive path, and buffer them with a high-impedance stage of your own. out_i has a source
impedance of about 16 kΩ. out_q is node x, so its load adds to C2. This lowers the frequency and
moves the I/Q ratio, and the slow_cold corner already uses code 0, so no code is left to trim it
out. A development run at ss with high R and C, −20 °C, 1.62 V and code 0 gave 0.999 MHz and +0.17 dB
I/Q with 0.1 pF on out_q, and 0.881 MHz and +1.29 dB with 2.5 pF (design review, case C2). The mean
of out_q is held near vmid by q_servo. The mean of out_i keeps gmA's offset, as the table shows, so
couple I to the next stage in AC or sense it against its own mean.

Behavioural model
-----------------

A Python model of the core and its amplitude loop (model/qosc.py) integrates the three node equations
of z, x and w with each transconductor's cubic term and input lag, the loads on each node, the
detector's holds with their attack and droop, agc_amp's PI network, vtoi's window and q_servo. Its
parameters come from block runs at the same corner on the extractions (model/characterise.py),
except agc_amp's error stage and PI network, which are taken from its schematic because the drawn cell
is one flat extraction. The code weights are the design's 1, 2 and 4 units. doc/model.rst
gives its equations and what it leaves out. The model testbench characterises the blocks, chooses the
code on the model at 27 °C and 1.8 V, runs the model at the corner, and runs the transistors once at
the same code. The model rows of the table come from it.

Three make targets run the model outside CI, and their tables are committed in doc: the tuning sweep of
every code at each corner from −20 to 85 °C and 1.62 to 1.98 V (doc/model_tuning.csv, the lines of the
frequency against code plot), a spectrum over 1000 settled cycles (doc/model_spectrum.csv, the spectrum
plot), and a continuous process sweep in which transistors, res_high_po and MIM move one at a time
through the kit's continuous corner parameters, each point trimmed by the code search and held over
temperature and supply (doc/model_process.csv). These three tables and the phase-noise estimate below were made on the
design before the leaves were drawn and before bias_cgm's start-up repair, and they have not been rerun
since.

.. figure:: plots/model_process.png
   :width: 80%

   Untrimmed frequency (code 3 at 27 °C and 1.8 V) and the trimmed window over −20 to 85 °C and 1.62 to
   1.98 V against each process factor, from the model (make model-process). Drawn by
   doc/plot_curves.py.

Phase noise
-----------

ngspice has no periodic noise analysis, so the phase noise is an estimate. It is computed from .noise
of the extracted core's transconductors and R1 at the three core nodes with the linear time-variant
method of Hajimiri and Lee, and is not a measured or simulated spectrum. doc/phase_noise.rst gives the
method and doc/phase_noise.csv the figures (make phase-noise). In the 1/f² region the estimate at tt is
−53.0 dBc/Hz at 1 kHz and −73.0 dBc/Hz at 10 kHz from the carrier, and the corners lie within 1.5 dB of
it. The transconductors set it, and R1 adds under 1 percent. The 1/f³ region is not computed.

Verification
------------

Three sign-off configurations judge the IP, and only a run whose last line reads SIGNOFF PASS is signed
off. ``signoff run signoff/qosc_core.toml`` judges the drawn core (DRC, LVS, extraction and the core's
own lag). ``signoff run signoff/loop_bias.toml`` judges the five drawn leaves (DRC, LVS, and one row on
each of them alone: bias_cgm's start-up, agc_amp's phase margin, peak_det's error, vtoi's window and
q_servo's settling and residual). ``signoff run signoff/pohquadtone.toml`` runs every testbench of the
table at the three corners, with eight mismatch samples where the rows ask for them. Every
configuration simulates the blocks' own extractions: ``make layout`` extracts each block with
``signoff extract`` and merges the parallel fingers of Magic's netlist into one device of the finger's
width with m set to their count (layout/merge_fingers.py), keeping every capacitor and dropping the
dummies. signoff checks that each merged netlist matches its schematic.

The merged netlist gives Magic's figures in a third of the time. Measured with the osc testbench (code
search and 160 µs) when only the core was drawn, one thread each, with the extracted key cleared and set:

=================  ==========================  ==========================
Figure             tt, Magic / merged          slow_cold, Magic / merged
=================  ==========================  ==========================
Frequency          0.98845 / 0.98845 MHz       0.99384 / 0.99384 MHz
Q amplitude        99.181 / 99.182 mVpp        99.556 / 99.556 mVpp
Lag of Q behind I  88.869 / 88.869°            88.704 / 88.704°
THD of I           0.10564 / 0.10565 %         0.18864 / 0.18864 %
I over Q           −0.53382 / −0.53382 dB      −0.09366 / −0.09366 dB
Supply current     267.29 / 267.29 µA          175.39 / 175.39 µA
Run time           247 / 73 s                  226 / 82 s
=================  ==========================  ==========================

The core testbench gives 89.021° on both netlists at tt. A merged device of the summed width with nf
set instead of m ran 0.4 percent fast at slow_cold, because the kit's corner shifts then follow the
wide device (design failure notes). A 10 ns maximum step instead of 5 ns moved the frequency by 0.1
percent and trapezoidal integration by 0.26 percent, so both stay at 5 ns and Gear. With every block drawn, CI
on a clean clone (``.ci/run``, the three configurations whole with their faults) took 27.7, 29.5 and
31.9 minutes on 8 cores in three runs of the same design, about its aim of 30 and once over it.

Three faults are planted in copies of the project and must be caught:

================================================  ==================================  ======================
Fault                                             Planted in                          Caught by
================================================  ==================================  ======================
one input unit of gmA drained into the M2 side    layout/kit.py, drawn by make gds    LVS (qosc_core)
the second unit of bit 1 shorted in both arrays   cells/cap_array.spice and layout    model_freq
bias_cgm's start-up device gated from okb         cells/bias_cgm.spice and layout     bias_current
================================================  ==================================  ======================

Open items
----------

The whole-circuit run ends SIGNOFF OPEN and loop_bias SIGNOFF OPEN, with three items in
signoff/pending. qosc_core gives SIGNOFF PASS.

* held_drift. The frequency at the held code moves −3.24 to +2.09 percent at tt over −20 to 85 °C and
  1.62 to 1.98 V about its search run at 27 °C and 1.8 V, against the 1.5 percent of the frequency
  plan. The frequency limit itself is met at every corner, from 0.949 to 1.032 MHz. A fourth attempt
  on the schematic (a replica bias for the tails' diodes, the input pairs in p-wells of their own and
  longer p cascodes) gives −1.36 to +0.69 percent, and waits for the core to be redrawn with a deep
  n-well under the pairs (design failure notes).
* startup_mismatch. With every leaf drawn, mismatch samples start in up to 144.9 µs at fast_hot, where
  one is still settling at 160 µs, and in 100 µs at slow_cold, against 80 µs. The corners start
  within 44.4 µs. The cause is not traced.
* q_servo_settle_drawn. The drawn q_servo settles a 48 mV offset step in 98 to 107 µs against 80 µs.
  Its crossover follows its bias, so a bias-independent sense gm is the next attempt.

These points are open but gate nothing:

* The vmid shield beside the capacitor array's top-plate traces waits for the core's redraw, so z and
  x still share 32 fF.
* Magic counts each MIM unit's plate-to-plate capacitance a second time (84 aF/µm² of metal 4 over
  metal 3 under the capm plate, 4.4 percent of a unit), and the arrays were centred on that
  extraction. The silicon can be expected to run about 2 percent fast at every code, which the trim
  absorbs.
* At ff with high R and C and 1.98 V the start-up misses 80 µs, at −20 °C (81.4 µs, make crossings)
  and at 85 °C, a crossing that the sign-off corners do not reach.
* The I over Q ratio misses its stretch limit of ±0.5 dB at tt and fast_hot.
* The Q amplitude at the held code over temperature and supply has no settled figure, because the trim
  testbench stops at 60 µs.
* The model's tuning sweep, long spectrum and process sweep, the spectrum plot and the phase-noise
  estimate were made before the leaves were drawn and have not been rerun. The phase noise is an
  estimate, and its 1/f³ region is not computed.
* Recovery after a code step is 5.9, 18.7 and 31.0 µs at tt, slow_cold and fast_hot, against 5.0, 6.3
  and 11.0 µs before the leaves were drawn. The limit is 80 µs.
