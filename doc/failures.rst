Design failures
===============

Each entry is a failure met while bringing the design up, with its cause and the fix taken. Runs named
here are the whole circuit from a supply ramp at the corner given, unless a block bench is named.

Amplitude loop too slow after the start-up overshoot
----------------------------------------------------

With gmC held at the bottom of its window until bias_ok, Q grows about 1.9 times a cycle and clips near
1 Vpp within a few microseconds. In the first whole-circuit run at tt, vctl then needed about 100 us to
reach the lock point and the envelope was still moving 6 percent at 160 us, so osc.running was 0. The
code search suffered too: its 30 us runs measured the clipped oscillation, which ran at 0.60 MHz at
code 3, so the search chose code 0 and the main run landed at 1.33 MHz.

Cause: the integral part of agc_amp is a 1:36 copy of the limited error current, which holds vctl's slew
to about 5 mV/us, and vctl has to travel about 0.4 V from the floor of the window to lock.

Fix: a dead-zone fast path in agc_error. An undegenerated pair on vdet and vrep steers 2 uA, and only
the share beyond 0.8 of its tail is used, so it is silent within a few tens of mV of balance and the
small-signal loop is unchanged. See the next two entries for how its output is split.

Fast release of the detector dead after an overshoot
----------------------------------------------------

After the overshoot, vdet stayed 300 mV above vrep and fell only at the droop rate (about 6 mV/us), the
loop held gmC at the top of its window, the oscillation died and restarted about 35 us later (squegging).

Cause: the release comparator sensed vdet and vrep, which sit within 0.4 V of vdd. Its nMOS pair had
its drains one pMOS VSG below vdd, which is below its sources once vdet rises, so the pair never
conducted.

Fix: the release pair senses the two holds against the replica hold, ahead of the level-shifting
followers (about 0.9 V), with low-Vt pMOS loads.

Fast path as a second integrator limit-cycles
---------------------------------------------

With the fast path feeding only the summing node, large errors saw two integrators in series (the
envelope and vctl) with no proportional term. vctl slammed from rail to rail and the amplitude cycled
between clipping and zero with a period of about 35 us at tt.

Cause: no damping for large errors.

Fix: the fast path also drives the Rz-Ci junction (node m) four times harder than the summing node, so
a large error moves vctl at once and the integral part follows. Of the variants run at tt (fast path into
s only, into m only with a larger tail, a weak fast path into s, and both), only the split version
locked. Halving the integral share then brought start-up from 52 us to 15 us at tt.

gmC could not reach lock at fast_hot
------------------------------------

At fast_hot with vtoi's window at 6.5 to 18.7 uA, vctl sat at the bottom rail and Q settled by
compression at 196 mVpp (code 0) or rang about the top of the window (code 3).

Cause: the degenerated transconductor's gm rises only as about the 0.3 power of its bias current, so the
window gave gmC 0.79 to 1.14 of its lock value at tt, and lock at fast_hot needs a larger share.

Fix: vtoi's split tails went from seven to eleven 1 uA units each, with two resistor units of
degeneration instead of three, so the window is 6.5 to 24 uA at tt (vtoi_dc block bench) and
fast_hot locks at 84 mVpp with code 7.

Kit model check stops plain ngspice runs
----------------------------------------

A plain ngspice run of the whole circuit stopped with a BSIM4 parameter check failure (Pclm not positive)
for an nfet_01v8_lvt bin in vtoi, while the same netlist ran under signoff.

Cause: signoff runs ngspice with its own initialisation (HSPICE compatibility and no model check). Plain
runs without it read the lvt model bins differently.

Fix: development runs of the whole circuit use the same initialisation as signoff. The command benches
run inside signoff and inherit it.

Integrator offset moved the amplitude with corner
--------------------------------------------------

With the loop locked, vdet settled 25 mV above vrep at slow_cold and 29 mV below it at fast_hot, which
put Q at 118.8 and 84.0 mVpp.

Cause: the integral current was a 1:36 copy of the error stage, made of a low-Vt pMOS source and a
series-stacked nMOS sink that did not track each other. Because the integral transconductance is about
0.2 uS, a few nA of difference is tens of mV at vdet. A low-Vt pMOS in the fast path also leaked 4 nA
into the summing node at fast_hot.

Fix: the integral current comes from its own weak-inversion OTA (nfet_01v8 pair W=4 L=8 with a
symmetric pfet_01v8_lvt mirror and a 16 nA tail), so its offset is a threshold mismatch, and the fast
path's output mirror is regular-Vt. The settled vdet - vrep is now within 5 mV at the three corners.

Q's DC offset under mismatch
----------------------------

Over the eight mismatch samples, Q sat -33 to +40 mV from vmid (23 mV rms at the core's DC point),
against the 10 to 16 mV for three sigma that the amplitude budget allows, and four samples did not lock.

Cause: the p mirrors of the transconductors (pfet_01v8_lvt, 3/1) set the balance of the output current,
and their threshold mismatch referred through gm gives about 11 mV a cell.

Fix, partial: larger tail devices, pfet_01v8_lvt mirrors at 2/1.2 with a higher overdrive and
regular-Vt n mirrors took the core's offset to 13 mV rms. Larger p mirrors would slow the d1 and d2
poles and cost about 0.5 dB of I/Q ratio a degree, so the rest needs a system fix.

Q amplitude under mismatch (attempts on the mismatch row)
---------------------------------------------------------

With the transconductor fix above, seven of the eight samples lock between 82.5 and 118.5 mVpp, but
sample 6, with Q offset by +43 mV, settles at 175 mVpp (whole sign-off run).

Cause: the fast release compares the two holds in parallel with the replica hold. In weak inversion the
parallel pair follows the higher hold, so a DC offset on Q lifts one hold, keeps the release firing and
makes the detector read low.

Attempts, each run on the whole circuit at tt, slow_cold, fast_hot and the offending samples:

#. The transconductor matching above. Samples 1 and 4 moved into the window; sample 6 did not.
#. The release compares vdet with vrep through matched nMOS followers, which follows the average of the
   holds, with a threshold near 20 mV. The offset error fell from 82 to 33 mV at vdet
   (peak_det_offset block bench), but tt squegged, because the release then only acted 20 mV above
   balance and the detector followed a falling amplitude at the droop rate.
#. The same with the threshold near 15 mV and near 3 mV. tt locked again (start-up 17 us with 3 mV),
   but fast_hot kept ringing (27 percent envelope drift at 120 us) and sample 6 still failed.

#. The fix that was kept. Most of the offset error came from the averaging string, not the release:
   with 45 mV on Q, s1 and s2 sit about 0.2 V apart and the 16-unit string drew nearly all of the
   higher follower's current. The string is now 32 units a side with 2.5 uA level shifters. The release
   uses two degenerated pairs, h1 against h3 and h2 against h3, summed, so it crosses at the mean of the
   holds, with a threshold of about 20 mV of hold excess taken from the pairs' own current and a release
   strength of a fifth of the excess. The droop doubled to about 26 nA a hold, so vdet follows a decay of
   about 12 percent a microsecond, and two MIM units filter vdet. In agc_amp, the proportional copy into
   m is three times larger and the integral tail five times larger. Every corner and all eight samples
   now lock (84.3 to 112.9 mVpp over the samples, whole sign-off run), and the peak_det_offset block
   bench moves by about 14 mV at vdet for 40 mV of offset, against 82 mV before.

   The cost is distortion and current: THD of I at tt rose from 0.13 to 0.22 percent, from the larger
   proportional gain and the droop ripple, and the supply current at tt from 241 to 260 uA.

agc_amp output latched high
---------------------------

With the proportional copy tripled, one mismatch sample (tt_sample_2) latched with vctl at 1.2 V and the
summing node at vdd.

Cause: the proportional and fast-path currents into m could exceed the 5 uA sink of the op-amp's output
stage, so the output could no longer pull vctl down.

Fix: the output sink is doubled to about 10 uA.

Amplitude loop at the passives-against-transistors crossings
------------------------------------------------------------

Before the loop rework above, two crossings of the whole circuit failed at their trimmed codes: ff with
high R and C latched near 1.1 Vpp at 1.98 V (vdet held 280 mV above vrep while vctl stopped moving),
and ss with low R and C squegged at 85 C and 1.62 V.

Cause: the same slow detector release and weak proportional path as in the mismatch samples.

Fix: the loop rework. Rerun on the present cells, ff with high R and C at 1.98 V locks at 102.1, 99.7
and 98.0 mVpp at -20, 27 and 85 C (code 0), and ss with low R and C at 85 C and 1.62 V locks at
88.0 mVpp (code 7, THD of I 0.65 percent).

q_servo offset from its own sense pair
--------------------------------------

The first q_servo had an uncascoded lvt sense pair on a long p mirror. In the q_servo_loop block bench
at tt it held out_q 2.3 mV below vmid with no offset applied, and the first whole-circuit run at tt
showed the same -2.3 mV.

Cause: the pair's drains sat about 0.3 V apart (the mirror diode near vdd minus 0.6 V, vint near vmid),
and at 40 nA the pair's drain conductance turned that into a current error. The stage gain was only
about 36 dB.

Fix: a regular-VT pair at L=8 with wide lvt cascodes gated by vmid. The block bench now reads -0.2 mV.

q_servo tone on w
-----------------

With one integrator pole, about 10 nA of the 1 MHz tone reached w through vint (q_servo_loop, 50 mV
peak tone), which is 0.3 percent of gmC's signal current. The lag of Q behind I at tt moved by 0.17
degrees, against 0.05 degrees expected from the added wire load and drains on w.

Cause: the loop gain at 1 MHz was only -50 dB, and the sense stage's mirror pole near 0.5 MHz turns part
of the ripple current into quadrature.

Fix: a 460 kohm, 2.7 pF filter between vint and the output pair (pole near 130 kHz). The ripple fell to
about 1 nA and the loop gain at 1 MHz to -63 dB, with the crossover at 4.7 kHz. At tt, closing the
servo now moves the lag by -0.05 degrees, THD of I by +0.001 points and I over Q by -0.004 dB (same
mismatch draws, with q_servo's output left open in the reference run).

bias_cgm cascodes out of headroom at ff, 85 C and 1.62 V
--------------------------------------------------------

Narrow L=1 cascodes with an L=1.3 gate diode were tried so the cascode VSG would track the gate diode.
In the bias_vdd block bench, ib_a then moved 10.6 percent from 1.62 to 1.98 V at fast_hot, against
5.4 percent with the wide cascodes and 6.1 percent before the cascodes.

Cause: at ff and 85 C the diode M1 sits at 1.2 V, so only 0.42 V is left for M4 and M4C at 1.62 V, and
the narrow cascodes left M4C in triode while M3C stayed in saturation.

Fix: the wide cascodes with the W=2 L=8 gate diode were kept. The drop of about 4 percent in ib_a at
ff, 85 C and 1.62 V was there before the cascodes and still is. It needs a lower M1 VGS, which moves
the reference's temperature coefficient, so it was left open.

Held-code frequency drift from supply
-------------------------------------

At tt with code 3 held, f moved 3.5 percent from 1.62 to 1.98 V at 27 C (trim bench), and the held
window spread from -3.7 to +1.6 percent over -20 to 85 C.

Cause: the shares were measured with qosc_core alone on bench bias currents (small-signal lock point,
code 3, tt, 27 C).

====================================================  ==========================
cause                                                 span of f, 1.62 to 1.98 V
====================================================  ==========================
bias_cgm reference, +4.2 percent                      +1.26 percent
qosc_core, vmid following vdd/2                       +2.25 percent
of which vmid alone (vdd at 1.8 V)                    +1.45 percent
of which vdd alone (vmid at 0.9 V)                    +0.99 percent
C1 and C2 arrays replaced by ideal capacitors         no change
R1 replaced by an ideal resistor                      no change
====================================================  ==========================

The gm of one ag_gm cell at a fixed 10.22 uA bias rises 2.2 percent over the same span, 1.4 percent
of it from vmid, which reaches the uncascoded tails M3 and M4 through the pair's sources.

Fix: bias_cgm was cascoded (about 0.5 percent over the span at tt, see bias_vdd), which brought the
whole circuit to 2.5 percent at 27 C and the held window at tt to -2.95 to +1.38 percent. The code search
now aims at 1.00 MHz divided by one plus the mean of that window. The rest lies in ag_gm, which is not
changed here because qosc_core is being drawn. In a copy of ag_gm with lvt cascodes (W=40, L=0.5) under
M3 and M4, gated by a W=0.42 L=4 lvt diode on an ib/8 branch, the core's span fell from 2.25 to 1.00
percent at tt (vmid share 0.2 percent) and from 2.5 to 1.0 percent at slow_cold. Longer tails (L=8)
gave only 2.0 percent in gm against 2.2.

Attempts on the held_drift row, each the trim bench at tt unless named:

#. bias_cgm cascoded: the window went from -3.7 to +1.6 percent to -2.95 to +1.38 percent.
#. The code search aims at the window's centre: this moves the window, not its width, and a width of
   4.3 percent cannot fit within +-1.5 percent.
#. ag_gm with cascoded tails, in a copy of the cell on the core bench: the supply share of the core fell
   from 2.25 to 1.00 percent at tt. It is not taken, because ag_gm is part of the drawn core and the
   added cascodes' headroom at slow_cold is not shown. Meeting the plan needs that change drawn and
   extracted, so the row stays pending.
#. The shares measured again, and three changes in ag_gm and ag_gm2 that stack nothing under the pair,
   on the schematic (below). The held window at tt went from -3.24 to +2.01 percent to -1.36 to +0.69
   percent. It is not taken yet, because one of the changes puts the input pair in a p-well of its own,
   which needs a deep n-well in the drawn core, and the core is not redrawn here.

For the fourth attempt the span of f from 1.62 to 1.98 V was measured on the schematic qosc_core on bench
bias currents (tt, 27 C, code 3, small cycles near zero growth, vmid at vdd/2 through 100 ohm), holding
one cause at a time.

=======================================================  ==========================
case                                                     span of f, 1.62 to 1.98 V
=======================================================  ==========================
core, ideal ib_a and ib_b                                +2.50 percent
ib_a and ib_b from bias_cgm                              +2.62 percent
tails ideal, each a current source of ib/2               +2.15 percent
p mirrors ideal                                          +1.55 percent
input pair's bulk on its own source                      +1.65 percent
tails and p mirrors ideal                                +1.13 percent
tails, p mirrors and bulk all held                       +0.003 percent
=======================================================  ==========================

So the tails take 0.36 points, the p mirrors 0.95, the pair's body effect 0.86 and bias_cgm 0.12, while
the node capacitances, the arrays and the resistors play no part. The L 0.5 output cascode let its source
move 15 mV against the diode side, which moved the mirror ratio from 1.998 to 2.010, and the pair's
threshold fell as vmid rose. The changes, in both cells:

* The bias diodes M5A and M5B drain into a node d5, which a replica pair device holds about 70 mV under
  the pair sources (XMR ib vmid d5 vss, nfet_01v8_lvt W 8 L 0.8 nf 4), so the tail ratio stays within
  1.009 to 1.014 at every corner instead of 0.93 to 0.98. The cells gain a vmid pin.
* M1 and M2 have their bulk on the degeneration's centre tap r3, in a p-well of their own on a deep
  n-well at vdd.
* The p cascodes are W 32 L 1 nf 8, and the units of the two cascode bias stacks W 0.42 L 0.65.

On the schematic, the trim bench at tt gives -1.36 percent at -20 C and 1.62 V and +0.69 percent at 85 C
and 1.98 V, and 0.46 percent of supply span at 27 C against 2.65. The replica with the longer cascodes but
without the p-well reached only about -1.84 percent at -20 C and 1.62 V on the core bench. Headroom at
slow_cold (make headroom) leaves every conducting device at least 56.7 mV above VDSAT, against 59.9 mV
before. osc at tt gives 89.25 degrees, 0.071 percent THD on I and 269.6 uA. The crossings fast_hot_low_vdd,
ss_passives_low and ff_passives_high already had core devices under 50 mV before the change and still
do. The code search's target would move to the new window's centre, about -1.4 and +0.7 percent. The
row stays pending until the core is redrawn with these changes, the isolated pairs inside a deep n-well
and a vmid shield beside the array's top-plate traces, and its extraction confirms the window.

Start-up past 80 us at slow_cold with the servo
-----------------------------------------------

In osc at slow_cold with eight samples, sample 8 started in 88.8 us with q_servo against 76.7 us with
its output left open (same draws). There is no wind-up: the mean of out_q falls from +73 mV during the
clipped start-up to +9 mV at 35 us and reaches +1 mV at 145 us without changing sign.

Cause: the Q envelope still decays slowly at slow_cold (191 to 136 mVpp between 35 and 160 us with the
servo open), and the detector reads about 1 mVpp per mV of Q offset there, so removing the 18 mV offset
lowers the final amplitude to 118 mVpp and moves the edge of its 10 percent band later. The servo
crossover also falls to about 3 kHz at slow_cold, because its bias follows bias_cgm.

Fix: open. It belongs to the amplitude loop's settling at slow_cold, which is being reworked.

Amplitude loop rang after a reference step
------------------------------------------

A +5 mV step of vref_amp after lock (vref_step bench) overshot by 198 percent of the change at tt, 333
percent at slow_cold and 95 percent at fast_hot, and seed 1 at slow_cold never locked.

Cause: three things together. The proportional copy of three put the envelope crossover near 90 kHz
at tt, above the detector's own pole. The holds (1.8 pF, 26 nA of droop) answered a small amplitude
step with a time constant of 2.6 us at tt and 3.5 us at slow_cold, since the small-signal time
constant of a peak hold is C*n*UT/I_droop. The op-amp held its summing node at vrep, so a step of
vref_amp reached vctl one for one through Ci and the ripple capacitor, ahead of the error stage
(18 mV at vctl for the 5 mV step at tt).

Fix: the summing node is held at its own reference, a replica of the integral mirror diode at its
current density (agc_ref), so the step reaches vctl only through the error and integral pairs. The
proportional copy is 1:1 with Rz at 14 units (Kp near 0.57), the integral tail is 33 nA into 14 units
of Ci, which keeps the PI zero near 9 kHz. Each hold is one 0.6 pF unit with 39 nA of droop (time
constant near 0.8 us at tt), and the ripple filter is one unit. With the fast-path and release changes
of the entries below, the overshoot is 8.7, 17.9 and 18.9 percent at tt, slow_cold and fast_hot, with
the crossover at 48, 65 and 25.7 kHz (vref_step.crossover_khz).

Attempts, each the vref_step bench at the corners named:

#. Copy 1:1, Ci 14 units, tail 33 nA, holds of one unit and 1.5 times the droop, summing node still at
   vrep: 135 percent at tt and 622 percent at slow_cold. The feed-through of vrep now outweighed the
   smaller proportional term, and the slow integral left a long tail.
#. The same with the summing-node reference: 14, 40 and 17 percent at tt, slow_cold and fast_hot.
#. Holds of 0.6 pF and a one-unit ripple filter: 23 percent at slow_cold. With Rz at 14 units as
   well: 18 percent at slow_cold and 19 percent at fast_hot.

Detector out of headroom at slow_cold
-------------------------------------

In an open-loop run at slow_cold (vctl driven), vdet - vrep rose only 0.75 mV per mV of Q peak above
110 mVpp, against 3 below it, so the loop lost its gain on the high side and a Q offset lifted the
amplitude.

Cause: the pre-gain drop follows ib_det, which is lowest at slow_cold, so vrep sat 0.15 to 0.18 V
below vdd and the level-shift sources MS1 to MS3 (W 4 L 2 at 2.5 uA, VDSAT near 0.17 V) went into
triode. The peak_det_headroom block bench, biased from bias_cgm, showed 27 mV above VDSAT with
Q offset by 10 mV.

Fix: the level shifts run at 1.25 uA from W 16 L 4 sources, and the level shifters are W 32 L 2, so
vrep sits 0.29 V below vdd at slow_cold and the sources keep 183 mV above VDSAT with Q offset by
+-10 mV. Two more replica droop units rebalance the hold against the replica.

Fast path limit-cycled under mismatch
-------------------------------------

With the fast-path threshold at 0.75 of its tail, seed 1 at slow_cold limit-cycled (Q 76 to 117 mVpp,
period 6 us, vctl swinging 140 mV).

Cause: the fast-path pair and its p mirrors (W 4 L 1 each, pfet_01v8_lvt) move the threshold by about
8 percent of the tail a sigma, which brings the dead zone within about 20 mV of balance, where the
undegenerated pair's gain makes the loop unstable.

Fix: the pair is W 8 L 2 and the mirrors W 16 L 4, which cuts the threshold's spread to about
3 percent of the tail a sigma. With the threshold at 0.8 of the tail, seed 1 locks at 100.7 mVpp. The
threshold went back to 0.75 afterwards for start-up (next entry).

Start-up slow at fast_hot after the detector change
---------------------------------------------------

With the 0.6 pF holds and the fast-path threshold at 0.8 of its tail, start-up at fast_hot took
67.1 us, and four of the eight seeds took 77.6 to 113.3 us (osc bench, fast_hot, eight samples).
From the 1 Vpp overshoot the envelope fell at the integral pair's rate, with vctl near its lock value.

Cause: the fast release discharged the smaller holds three times faster than before, which capped the
hold excess during the overshoot, and at 85 C the fast path's dead zone is widest (about 55 mV), so
the error never reached it.

Fix: the release sinks are a third of their former size (about a fourteenth of the excess), so the
release keeps its rate relative to the hold, and the fast-path threshold is 0.75 of the tail, which
the larger fast-path devices now allow. Start-up at fast_hot is 35.2 us (44.2 us with the release
change alone).

Layout of qosc_core
-------------------

The entries below were met while drawing the core with layout/qosc_core.py. Capacitances are from
``signoff extract signoff/qosc_core.toml qosc_core``.

MIM bottom-plate traces too close to a neighbouring unit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first array failed Magic's capm.11 in 40 places, although KLayout's deck passed it. Each unit's
bottom plate leaves on a met3 trace in the gap to its left, and the trace nearest a unit ran 0.7 um from
the capm of the unit below its own.

Cause: Magic keeps any met3 that does not surround a MIM at least 1.34 um from its capm.

Fix: the traces start 1.4 um from the plate edge, so the nearest one clears the capm by 1.4 um.

z and x coupled through the top-plate traces
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first extraction, z and x shared 182 fF, and w and x 39 fF. The checkerboard leaves a z trace and
an x trace side by side in every gap between unit rows, 0.4 um apart over the whole array, and w and x
ran on neighbouring tracks of the shared channel.

Cause: lateral coupling between long parallel met4 and met2 runs. A coupling capacitor between two nodes
in quadrature adds a current at 90 degrees to the one that sets the phase, so 1.8 percent of C2 is
worth about a degree.

Fix: a vmid shield runs between the z and x traces, tied to the dummy units at both ends, and every
channel and spine orders x, then the supplies, then z, vmid and w, with 1 um around x, z and w. The
coupling is now 32 fF between z and x and 1.1 fF between w and x.

Extra lag from the transconductors' internal wiring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the first complete extraction, the qosc_core_lock block bench at tt (run with a copy of the bench
whose ib_c sweep reaches 15.5 uA, because the lock point moved past 12.5 uA) read a lag of x behind w of
94.8 degrees at code 3, against 91.4 on the schematic.

Cause: every net that joined two channels ran out to a met3 spine at the block's left edge and back,
so d1, d2, n3, s1, s2 and the cascode sources carried 40 to 60 fF of wiring each. That lowers the
internal poles of gmC, which show directly in the phase of w.

Fix: such nets are joined by a met3 jumper near the middle of their pins, and the rows are stacked
resistors, tails, input pair, n mirror, p mirror, cascodes, so that joined rows are neighbours. The
same nodes now carry 12 to 36 fF, and the lag at code 3 reads 92.3 degrees.

Extracted core runs slow
~~~~~~~~~~~~~~~~~~~~~~~~

The same bench on the extraction of the 21.2 um array gives 0.892 MHz at code 3 and 1.170 MHz at code 0, against
0.973 and 1.309 MHz on the schematic, and the lock point moves from 11.6 to 12.1 uA.

Cause: the extraction adds about 0.87 pF to each of z and x. About 0.6 pF of it comes from Magic
counting the metal 4 to metal 3 overlap over every MIM unit (84 aF/um2, 40 fF a unit) in addition to
the device, and about 0.23 pF is the layout's own wiring. At low codes the bottom plates of the units
that are switched out also hang on the top plates through their changeover switches.

Fix: the layout already keeps these routes short and shielded, so the arrays were recentred instead,
with a 20 um unit in place of 21.2 um. The same bench on the extraction of the 20 um array gives
0.993 MHz at code 3 and 1.291 MHz at code 0 (1.088 and 1.460 MHz on the schematic), with the lock point
at 12.3 uA.

Start-up with the integrator charged
------------------------------------

With agc_amp's integrator capacitor charged to the supply before the ramp (preset bench), start-up took
67.8, 80.9 and 51.4 us at tt, slow_cold and fast_hot on the extracted core (whole run), so the
preset_startup row missed by 0.9 us at slow_cold. A rerun of the preset bench alone gave the same
figures.

Cause: vtoi holds gmC at the bottom of its window only until bias_ok. After that, the charge on Ci holds
vctl at its ceiling, and the loop must first discharge the integrator through the limited error current
before the amplitude settles.

The attempts below were measured with ``signoff sim signoff/pohquadtone.toml preset`` at each corner.

Reset while bias_ok is low
~~~~~~~~~~~~~~~~~~~~~~~~~~

A transmission gate across Ci (agc_reset, nMOS W 1 L 1 and pMOS W 2 L 1) was closed while bias_ok was
low, with bias_ok brought into agc_amp as a new port. Start-up took 53.9, 65.3 and 43.9 us at tt,
slow_cold and fast_hot, so the row was met, but a 30 us run at tt showed 0.46 V still on Ci when the
gate opened. bias_ok rises at about 0.9 us, before the end of the 1 us ramp, and goes high for a moment
near 0.5 us as well, so the gate had almost no time at a supply that could drive it. The attempt was
dropped for the next one.

Reset held past bias_ok
~~~~~~~~~~~~~~~~~~~~~~~

The same gate is now held closed for a further 1.6 us (tt, 3.1 us at slow_cold) after bias_ok. A pMOS
precharges one Ci unit (0.9 pF) while bias_ok is low, and a 0.5 uA copy of agc_amp's nb discharges it
once bias_ok is high. Two inverters drive the gate, and the timer draws no current once it has run. Ci
is within 20 mV of empty when the gate opens at tt and slow_cold, and the run at tt follows the start
from an uncharged integrator. Start-up takes 41.0, 31.9 and 34.2 us at tt, slow_cold and fast_hot, so
the row is met with 39 us to spare. This version is kept.

The other rows stay within their limits (osc, vref_step and code_step at tt, slow_cold and fast_hot
without mismatch samples):

======================= =================== ===================
figure                  before              with the reset
======================= =================== ===================
osc.t_start_us          40.0, 14.0, 33.8    41.0, 14.0, 34.9
osc.amp_q_mvpp          101.3, 102.0, 100.7 101.3, 102.0, 100.7
osc.phase_deg           88.86, 88.69, 88.80 88.86, 88.69, 88.80
vref_step.overshoot_pct 9.2, 16.3, 22.6     9.1, 16.1, 22.4
code_step.recovery_us   4.0, 4.9, 5.8       12.8, 4.9, 6.7
======================= =================== ===================

The figures before are those of the whole run in README.md, and a rerun of code_step at tt without the
reset gave 4.0 us again. With the reset, the Q peak after the code step at tt is 56.8 mV against
55.9 mV, both just outside the 10 percent band about the final 101.3 mVpp, and the envelope returns
into the band later. This was not traced further, because the limit is 80 us.

opamp_loop now includes the open gate in its broken loop. At tt its operating point then ended with s
far above the supply, so the deck gives s a nodeset near sref. The phase margin is 88.3, 88.4 and
88.4 degrees at tt, slow_cold and fast_hot (88.4, 88.5 and 88.5 before).

Amplitude at ss with low R and C, hot and at low supply
-------------------------------------------------------

At the crossing ss with low R and C, 85 C and 1.62 V (make crossings, extracted core), the whole circuit
oscillated at 0.997 MHz with code 7 but Q settled at 60.0 mVpp, with vctl at 1.06 V, inside its
window. The other three crossings locked at 83.1 to 102.7 mVpp.

Cause: peak_det's reference pair left saturation. The pre-gain drop is ib_det times the 48-unit load,
and the constant-gm bias makes that product largest where mobility and R are both low. At this corner
the drains sat 1.04 V below vdd on average, so MR1, which carries the 50 mV reference all the time,
kept only 72 mV of VDS (dr1 at 0.357 V, tr1 at 0.285 V). Its gain fell to 8.2 against 11.7 for the Q
pair, so the replica hold read a reference about a third low and the loop locked Q to it. At tt both
paths give 11.6. The release pairs were off as well (ta at 4 mV), which does not set the lock point
but leaves no fast release at that corner. The figures come from a copy of the osc bench that saves
the detector's nodes, run at this crossing and at tt with the code held.

Attempts, each judged on osc and vref_step at tt, slow_cold and fast_hot and on the crossing:

#. Loads of 40 units instead of 48. MR1 keeps 170 mV of VDS and the release tails come alive (ta at
   63 mV). The crossing locks at 91.4 mVpp (start-up 35.5 us, THD of I 0.42 percent). Q is 99.2, 99.6
   and 100.7 mVpp at tt, slow_cold and fast_hot, the lag 88.87, 88.70 and 88.81 degrees, start-up 43.0,
   9.0 and 27.7 us, and the vref_step overshoot 10.0, 10.8 and 22.1 percent. Kept.
#. The same with peak_det's bias mirror at a quarter of its density (XMB0, the pre-gain tails, XMB1,
   the release tails and XMC13 four times wider in the same fingers), for the release tails' headroom.
   Q is 100.1, 100.5 and 101.2 mVpp at the three corners, start-up 41.0, 13.1 and 27.8 us, and the
   vref_step overshoot 9.5, 12.5 and 21.6 percent, but the crossing falls back to 78.5 mVpp. At the
   lower density the L=4 and L=8 copies no longer keep their ratio, and the pre-gain tails rise from
   2.25 to 2.49 uA (XMC13 from 0.20 to 0.25 uA) at slow_cold, which gives back most of the drop that the
   shorter loads saved. Dropped.

The rest of the shortfall at the crossing is a common-mode error rather than gain. The reference pair
sits 25 mV higher than the Q pair, because vref_amp drives one of its gates, so its tails see more VDS
and carry about 2 percent more current. The reference path's drains therefore sit about 16 mV lower
than the Q path's (0.732 V against 0.749 V on average), which is worth about 3 mV of Q peak.

Headroom at slow_cold in peak_det and q_servo
---------------------------------------------

make headroom (schematic core, slow_cold, code 1, last 3 us of 150) left these devices under
VDSAT + 50 mV.

=====================  ========  ==========  ============================================
device                 margin    after fix   what was done
=====================  ========  ==========  ============================================
peak_det XMC3A to D    1 to 7    71 to 76    shorter pre-gain loads (above) and W=8 release pairs
peak_det XMC13         -38       -34         classed as the release threshold
peak_det XMC6          -17       -14         classed as the release threshold
q_servo M1             48        90          cascodes M1C and M2C W=16 instead of W=4
bias_cgm M2            26        26          not changed here
bias_cgm M1            42        42          not changed here
=====================  ========  ==========  ============================================

Margins are VDS - VDSAT in mV at the worst point of the window.

XMC6 and XMC13 sink the replica side's current and the threshold from rel. At lock the holds sit at
the replica level, the sinks outweigh XMC5, and they pull rel down until they leave saturation, which
is how the release stays off. The node rests near 0.12 V and XMC7 carries well under 1 nA. The
headroom bench now classes the two as the release threshold, as it does agc_error's dead-zone threshold
XMF7 and XMF13.

In q_servo the sense pair's source follows Q at its positive peak, while the cascode holds M1's drain
one cascode VGS below vmid. The wider cascodes sit deeper in weak inversion, so that VGS is about
40 mV lower.

The release tails sit one release-pair VGS below the holds. The shorter loads lifted the holds by about
46 mV at slow_cold, which gave 48 to 54 mV. Attempts:

#. Loads of 40 units alone: 47.7 to 53.5 mV, so XMC3A still missed by 2.3 mV.
#. The bias mirror at a quarter of its density (second attempt above): 81.6 to 87.3 mV, with only
   bias_cgm's M1 and M2 left short, but dropped for the crossing.
#. Release pairs XMC1A to XMC2B at W=8 instead of W=4, which lowers their VGS in weak inversion:
   70.7 to 76.5 mV. Q is 99.2, 99.6 and 100.6 mVpp at tt, slow_cold and fast_hot, the lag 88.87, 88.70
   and 88.81 degrees, start-up 43.0, 9.0 and 28.6 us, THD at most 0.19 percent, and the vref_step
   overshoot 10.0, 11.0 and 22.1 percent, against 101.3, 102.0 and 100.7 mVpp and 9.2, 16.3 and 22.6
   percent before both changes. The crossing locks at 91.3 mVpp. Kept.

bias_cgm is not changed here. The cascodes M1C and M2C have their gates on ng, so the VDS of M1 and
of M2 is each one's own VGS less its cascode's VGS, and the margin is about a regular-Vt threshold less
a low-Vt cascode VGS. A fix needs that cascode VGS about 50 mV lower at slow_cold, either with M1C and
M2C widened together (their ratio keeps M1 and M2 at the same VDS) or with the cascode gates taken from
their own bias about 50 mV below ng. The bias_vdd and bias_temp block benches then need to be run
again, because the cascodes set the supply rejection.

bias_cgm's core devices short of headroom at slow_cold
-------------------------------------------------------

With the peak_det and q_servo fixes above, make headroom at slow_cold (schematic core, code 1) still
left bias_cgm's M2 at 26 mV and M1 at 42 mV above VDSAT.

Cause: M1 and M2 see VGS(M1) - VGS(M1C) and VGS(M2) - VGS(M2C) as their drain-source voltage, and the
cascodes at W 8 and W 16 sat in moderate inversion, so their VGS came within 50 mV of M1's and M2's
in strong inversion.

Fix: M1C and M2C are four times wider at the same density (W 32 nf 8 and W 64 nf 16), which lowers
their VGS by about 40 mV. make headroom at slow_cold then leaves every conducting analog device at
least 59.9 mV above VDSAT (70.8 mV outside the core). The reference moves by +0.1, 0.0 and +0.9
percent at tt, slow_cold and fast_hot (bias_start), and its supply span falls from 0.55 to 0.41
percent at tt (bias_vdd block bench). At ff, 85 C its current is 5.3 percent lower at 1.62 V than at
1.98 V.


opamp_loop on the extracted agc_amp
-----------------------------------

The bench now breaks the loop inside a flat copy of agc_amp, which signoff takes from the schematic or
from the extraction. Two faults showed on the way.

Cause: with the flat copy, the operating point at slow_cold and at fast_hot again ended with s far
above the supply, at 4.3 V at fast_hot, because the servo could drive s anywhere. On the extraction,
47 fF of wiring between vctl and s, left on the op-amp side, closed the loop past the break, so the
measured gain stopped rising below about 2 kHz at 48.6 dB.

Fix: the servo output is limited to the supplies, and both sides of the break start at the locked
vctl. The wiring capacitance between vctl and the PI network (s, m and the inner nodes of Rz) moves
with the Rz unit and CR1, because it lies in parallel with them. On the schematic the phase margin is
88.25, 88.39 and 88.37 degrees at tt, slow_cold and fast_hot, against 88.32, 88.43 and 88.47 from the
former deck. The difference comes from vtoi's gate, which now loads the op-amp side of the break. The
drawn block gives 80.9, 82.1 and 79.9 degrees. Removing the extracted capacitance of s alone brings tt
back to 84.6 degrees, and removing all of it to 88.3 degrees, so the loss is the bottom-plate and
wiring capacitance of the summing node and its neighbours.

Start-up device set the reference cold at high supply
------------------------------------------------------

At ff with high R and C, -20 C and 1.98 V, bias_cgm's start-up device XMST stayed on and carried 427 nA
into the diode branch, which raised the reference from 5.63 to 7.13 uA. The trim bench at that crossing
chose code 0 at 0.954 MHz in its search and held 1.039 MHz at -20 C and 1.98 V, a drift of +8.9
percent.

Cause: the level sense XMS (one 5 uA mirror unit) pulls sense up against the sink XMK and XMK2, whose
current goes as mobility times (vdd - VT) squared, while the beta multiplier's current goes as one over
mobility times R squared. Cold, at high supply and with high R the two meet: the sink drew 1.1 times
XMS's current there, so sense fell until XMST conducted and regulated the reference to the sink.

Fix: XMS is a copy of the reference branch (W 32, twice the unit), and the sink is three W 0.5 devices of
L 20, 20 and 10 in series. A W 0.42 sink was tried first, but at ss and 85 C its model drew 17.8 uA with
the gate at vdd, so the wider device stays. The sink now draws 0.42 of XMS's current at ff with high R
and C, -20 C and 1.98 V, and 0.042 at ss with low R and C, 85 C and 1.62 V, where the start-up still
lets go near 4 percent of the final current. bias_start prints the start-up device's settled current as
a share of the reference (bias_start.startup_ppm, read on a copy of XMST biased from the cell's sense
and ng nets), held at 500 ppm or less by the row bias_startup_off at every corner and at -20 and 85 C,
1.62 and 1.98 V. At the crossing it fell from 59,790 to 0.19 ppm, the reference from 7.13 to 5.63 uA,
and the trim bench now holds 0.949 MHz at code 0 there (-0.54 percent from its search). Start-up time
rose from 1.23 to 1.46 us at tt.

Merged fingers ran fast at slow_cold
------------------------------------

With the extraction's parallel fingers merged into one device of the summed width with nf set, the osc
bench at tt gave every figure of Magic's netlist, but at slow_cold the search ran code 3 at 0.7845 MHz
against 0.7819 MHz, and the held frequency was 0.4 percent higher.

Cause: the kit's corner shifts follow the width that the simulator sees for the whole device, so a W 32
nf 16 p device draws 7 percent more current at slow_cold than sixteen W 2 fingers, and 1.7 percent more
for an n pair, while the two agree exactly at tt. A W 2 device with m 16 agrees with the sixteen fingers
at both corners.

Fix: layout/merge_fingers.py writes each group of fingers as one device of the finger's width with m set
to their count and the junctions averaged. The osc bench then gives Magic's figures at tt and slow_cold
(below 0.001 mVpp and 0.001 degrees apart) in 73 and 82 s against 247 and 226 s. Note that the
schematics still use nf, so a schematic run at ss or ff differs from the extraction by this effect too.

MIM plate-to-plate term in the extraction
-----------------------------------------

Magic adds a capacitance between the top and bottom plates of every MIM unit beside the device itself,
about 36 fF on a 20 um unit, which is why the arrays were recentred with a smaller unit (Extracted core
runs slow, above).

Cause: one unit of 10, 20 and 30 um, each extracted alone (``signoff extract`` on a scratch
configuration), gives 9.49, 35.84 and 78.99 fF between the plates, which fits 84.3 aF/um2 of area plus
0.106 fF/um of perimeter within 0.1 percent. The area term is the metal 4 to metal 3 plate capacitance
over the unit, where the capm plate lies between them at the top plate's potential, so no field reaches
metal 3 there and the device's own 2.00 fF/um2 already holds the unit's capacitance. The perimeter part
is about half the model's own perimeter term of 0.19 fF/um, which already covers the unit's fringe. Magic
therefore counts the unit a second time, 4.4 percent of its 815 fF at typical.

Fix: none in the design, as the plan asks. The arrays stay centred on the extraction, so the silicon can
be expected to run about 2 percent fast at every code, which the 3-bit trim absorbs. The datasheet lists
this among its open items.


q_servo settles a 48 mV offset too slowly
-----------------------------------------

The q_servo row of loop_bias (benches/q_servo.sp, a 48 mV offset step under the 50 mV, 1 MHz tone
against the 16 kohm plant, with a 0.3125 uA bench bias) settles within 10 percent of the step in 101,
107 and 98 us at tt, slow_cold and fast_hot on the drawn block, against at most 80 us. The schematic
takes 94, 97 and 93 us. The residual is -0.55, -0.52 and -0.85 mV, well within its 10 mV.

Cause: the crossover is 4.7 kHz about balance, but the 3 uA that cancels 48 mV takes the output pair
to about 70 percent of its 4.4 uA range, where its transconductance is lower. With the offset held at
48 mV (q_servo_loop with Vos at 48 mV dc, schematic), the crossover is 3.9, 4.0 and 3.6 kHz, so the
last part of the step settles with a time constant near 42 us. The drawn block adds about 0.2 pF to
vint, most of it to vmid, against the 3.6 pF integrator, which makes it 5 to 10 percent slower still.

Fix: open. A crossover near 5 kHz at the held point, about 6 kHz about balance, would settle within
80 us and stay below the 10 kHz bound. q_servo's bias follows bias_cgm in the whole circuit, where the
crossover falls to about 3 kHz at slow_cold (see the start-up entry above), so the fix must hold there
too.

Attempts on the q_servo_settle_drawn row, each the row's bench on the schematic at the three corners:

#. Three integrator units instead of four: the crossover about balance rose from 4.7 to 5.5 kHz, and
   the step settled in 80, 84 and 80 us. The drawn block would add its 5 to 10 percent on top.
#. Three integrator units and ten-finger output tails in place of seven: the output pair holds the 3 uA
   at 48 percent of its range instead of 70, the crossover rose to 6.0 kHz, and the step settled in
   71, 75 and 69 us. It is not taken, because the wider range of about 6 uA (100 mV of out_q) changes
   the wind-up margin of the clipped start-up, and the whole circuit has not been run with it.

The row's bench feeds an ideal 0.3125 uA at every corner. In the whole circuit ib follows bias_cgm, 0.69
times the typical current at slow_cold and 1.65 times at fast_hot, and the sense pair's weak-inversion
gm follows it, so the crossover spreads by about 2.4 times over the corners. Keeping it at or below 10 kHz
at fast_hot leaves about 4 kHz about balance at slow_cold, where a first-order loop needs about 90 us for
the 48 mV step. A crossover that holds over the corners needs the sense pair's gm set by a resistor
rather than by ib, which is a change of the block and of the amplitude loop's start-up, so the row
stays pending with its figure.

Start-up past 80 us at ff with high R and C and at high supply
--------------------------------------------------------------

make crossings with every leaf drawn gives a start-up of 81.4 us at ff with high R and C, -20 C and
1.98 V (code 0), against the 80 us of the start-up row, which is judged at the three corners only. The
other three crossings start in 33.4 to 58.1 us. The crossing fails the start-up row at 85 C and 1.98 V
as well as at -20 C, a point that make crossings does not run and that has no figure of its own.

Cause: the start-up overshoot clips at about 1.18 Vpp at 1.98 V, and the envelope then falls from 160
to 110 mVpp between 40 and 80 us at the detector's release rate. The constant-gm bias is lowest at this
crossing (5.86 uA), where the start-up device had held it 27 percent higher before its repair, and the
loop's release and integral rates follow that bias.

Fix: open. It is listed here and in the datasheet's open items. The crossing is not a sign-off corner,
and the slow-ramp start-up at the same crossing settles in 55.5 us after the end of a 200 us ramp.

Start-up past 80 us under mismatch with every leaf drawn
--------------------------------------------------------

With every leaf drawn and extracted, the whole run (CI on a clean clone) gives start-up times of up to
144.9 us for fast_hot sample 7 and 100.0 us for slow_cold sample 3, against at most 57.4 us when only
the core was drawn. fast_hot sample 7 is still settling at 160 us: its Q envelope falls from 620 mVpp to
71 mVpp at 115 us and then grows back to 107 mVpp, so osc.running reads 0. A run of the same commit's
predecessor under a loaded machine gave fast_hot samples 6 and 7 at 145.9 us. The corners without
mismatch start within 44.4 us, and the locked start-up and function rows are judged there only.

Cause: not traced. The leaves' parasitics slow the amplitude loop's settling under mismatch. Two
candidates are agc_amp's drawn summing node, which lowered the op-amp loop's phase margin from 88 to 80
degrees, and q_servo's drawn integrator, which settles 5 to 10 percent slower than its schematic.

Fix: open. The row startup_mismatch holds the start-up of every mismatch sample to the specification's
80 us, and it stands in signoff/pending with its figure.

Start-up fault caught only at slow_cold on the drawn bias_cgm
-------------------------------------------------------------

With bias_cgm drawn, the planted fault that gates the start-up device from okb still fails bias_current,
but only at slow_cold. At tt the faulted reference starts and settles at 22.8 uA (31.5 uA at fast_hot),
which meets the row's 2 uA floor, while the schematic stays near zero there.

Cause: about 29 fF of wiring between sense and vdd holds sense high during the 1 us ramp, so okb stays
low for longer and the wrongly gated device kicks ng to about 0.55 V. The reference then starts, and the
device stays fully on, which doubles the current. Removing sense's capacitance to vdd in the faulted
extraction keeps the tt reference at zero.

Fix: none. A fault reruns its row at every corner, and slow_cold catches it. The parasitics are not
tuned to make it show at tt.
