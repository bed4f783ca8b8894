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
