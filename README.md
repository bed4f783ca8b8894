# pohquadtone

pohquadtone is a 1 MHz quadrature sine source for the bias-control loop of a SKY130 optical-link
modulator. Its I and Q tones drive the dither and the lock-in demodulator. It runs from 1.62 to 1.98 V
over -20 to 85 °C and draws about 270 µA at typical.

The core is the single-VDGA quadrature oscillator of Channumsin and Tangsrirat ("Compact electronically
tunable quadrature oscillator using single voltage differencing gain amplifier (VDGA) and all grounded
passive elements"), with one grounded resistor R1 and two grounded capacitor arrays. Its three
transconductors are Arbel-Goldminz cells ported to 1.8 V and biased by a constant-gm reference on the
same res_high_po as R1, so gm·R1 is a ratio of like resistors. An amplitude loop holds Q at 100 mVpp and
a 3-bit code trims the frequency by switching both arrays together.

## Block diagram

```
                         fsel[2:0]
                             |
   +-------------------------+---------------------------+
   | qosc_core                                           |
   |   vdga:  gmA  (w - x)   -> z                        |
   |          gmB  (z - vmid) -> x and -> w              |
   |          gmC  (vmid - w) -> w   (load 1/gmC)        |
   |   z: R1 || C1[fsel]    x: C2[fsel]                  |
   +------+-----------------------+---------------+------+
          ^ ib_a ib_b  ^ ib_c     | x = out_q     | w = out_i
          |            |          v
   bias_cgm --ib_lo--> vtoi <-vctl- agc_amp <-vdet,vrep- peak_det <- vref_amp, vmid
      |  bias_ok ------^                                    ^ ib_det
      +-----------------------------------------------------+
      |                                  ^ out_q
      +--ib_servo--> q_servo -- correction into out_i (w)
```

The oscillator obeys s²C1C2 + sC2(1/R1 − gmA·gmB/gmC) + gmA·gmB = 0, so it oscillates when
gmC = gmA·gmB·R1, runs at ω0 = sqrt(gmA·gmB/(C1·C2)), and gives I/Q = jωC2/gmC. Q lags I by 90°.
Neither the oscillation condition nor the I/Q ratio depends on C, so the trim leaves both untouched.

| block | function |
|---|---|
| ag_gm, ag_gm2 | class-A degenerated n pair with split tails and res_high_po degeneration, in place of the Arbel-Goldminz cell, which does not fit 1.62 V; ag_gm2 has a second matched output |
| vdga | gmA, gmB (ag_gm2) and gmC wired as the VDGA |
| cap_array | 8 fixed and 1, 2, 4 switched 20 µm cap_mim_m3_1 units with changeover bottom-plate switches |
| qosc_core | vdga, R1 and the C1 and C2 arrays |
| bias_cgm | strong-inversion beta multiplier on res_high_po, start-up, mirrors and bias_ok |
| peak_det | matched pre-gain on Q and on vref_amp, full-wave peak-to-peak holds, replica, fast release |
| agc_amp | two-stage Miller op-amp with its PI network, limited error input, a dead-zone fast path and a power-up reset of its integrator |
| vtoi | degenerated V-to-I with a clamped window for gmC's bias, held low until bias_ok |
| q_servo | slow gm-C integrator on out_q against vmid, with a limited correction current into out_i |
| pohquadtone | the top |

## Ports

| port | direction | description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |
| vmid | input | mid-rail from the host, vdd/2, the return of R1 and both arrays |
| vref_amp | input | amplitude reference, vmid + 50 mV for 100 mVpp on Q |
| fsel2, fsel1, fsel0 | input | static CMOS frequency code, 0 selects the smallest capacitance |
| out_i | output | I (node w), source impedance 1/gmC (about 16 kΩ), load at most 0.1 pF |
| out_q | output | Q (node x), high impedance, load at most 0.1 pF |

The load on out_q adds to C2. It is not trimmed out, because the slow corner already uses code 0, and
it also moves the I/Q ratio, so out_q must see no more than the 0.1 pF that every bench applies.

## Results

Every figure below comes from one whole run of `signoff run signoff/pohquadtone.toml`, with qosc_core
simulated from its C-only extraction (Magic) and the other blocks as schematics with estimated wire
loads between blocks. None comes from the model, which is not built yet. The osc bench searches each
corner's code at 27 °C and 1.8 V, then runs 160 µs from a 1 µs supply ramp at the corner's supply and
temperature; figures are taken on the last 20 settled cycles. Corners: tt (1.8 V, 27 °C), slow_cold (ss,
high R and C, 1.62 V, −20 °C) and fast_hot (ff, low R and C, 1.98 V, 85 °C).

| figure | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| oscillating and amplitude-locked (osc.running) | 1 | 1 | 1 | 1 |
| code chosen (osc.code) | | 3 | 0 | 7 |
| frequency (osc.freq_mhz) | 0.92 to 1.08 MHz | 0.988 | 0.993 | 1.011 |
| untrimmed frequency, code 3 at 27 °C and 1.8 V (trim.freq_untrimmed_mhz) | reported | 0.985 | 0.780 | 1.294 |
| trimmed frequency at −20 and 85 °C, 1.62 and 1.98 V (trim.freq_mhz) | 0.92 to 1.08 MHz | 0.954 to 1.004 | 0.993 to 1.043 | 0.962 to 1.011 |
| lag of Q behind I (osc.phase_deg) | 87 to 93° | 88.86 | 88.69 | 88.80 |
| THD of I (osc.thd_i_pct) | at most 1 %, stretch 0.3 % | 0.101 | 0.193 | 0.094 |
| THD of Q (osc.thd_q_pct) | at most 1 %, stretch 0.3 % | 0.097 | 0.173 | 0.083 |
| Q amplitude (osc.amp_q_mvpp) | 80 to 120 mVpp | 101.3 | 102.0 | 100.7 |
| I amplitude (osc.amp_i_mvpp) | | 95.3 | 100.8 | 90.3 |
| I over Q (osc.iq_ratio_db) | stretch ±0.5 dB | −0.53 | −0.09 | −0.95 |
| start-up to ±10 % of final (osc.t_start_us) | at most 80 µs | 40.0 | 14.0 | 33.8 |
| supply current (osc.idd_ua) | at most 300 µA at tt | 267.6 | 175.8 | 467.5 |
| overshoot after a +5 mV step of vref_amp (vref_step.overshoot_pct) | at most 25 % | 9.2 | 16.3 | 22.6 |
| recovery after fsel steps from 3 to 4 while locked (code_step.recovery_us) | at most 80 µs | 4.0 | 4.9 | 5.8 |
| start-up with the integrator charged to the supply (preset.t_start_us) | at most 80 µs | 67.8 | 80.9 | 51.4 |
| agc_amp phase margin (opamp_loop.pm_deg) | at least 60° | 88.4 | 88.5 | 88.5 |
| bias start-up (bias_start.t_start_us) | at most 10 µs | 1.28 | 1.24 | 1.31 |
| bias reference current (bias_start.iref_ua) | at least 2 µA | 10.18 | 7.03 | 16.55 |

The opamp_loop figures come from a rerun of that bench alone after its deck was brought up to
bias_cgm's present port list. Eight fixed-seed mismatch samples run at every corner, and every sample
oscillates and locks:

| over the eight samples | tt | slow_cold | fast_hot |
|---|---|---|---|
| Q amplitude, mVpp (limit 80 to 120) | 97.3 to 105.6 | 97.9 to 106.2 | 96.1 to 106.0 |
| σ of the Q amplitude, mVpp | 2.83 | 2.82 | 3.04 |
| lag of Q behind I, ° (limit 87 to 93) | 88.79 to 88.87 | 88.58 to 88.69 | 88.75 to 88.82 |
| start-up, µs (limit 80) | 33.5 to 49.8 | 8.9 to 37.3 | 36.7 to 56.5 |
| Q offset from vmid (osc.q_offset_mv) | −2.5 to +1.4 | −2.5 to +2.3 | −2.5 to +1.2 |
| I offset from vmid (osc.i_offset_mv) | −23.5 to +7.7 | −27.7 to +6.8 | −20.5 to +9.2 |
| THD of I, % | 0.080 to 0.257 | 0.142 to 0.493 | 0.089 to 0.190 |

The drawn core passes its own sign-off, `signoff run signoff/qosc_core.toml`: zero DRC errors in
KLayout's deck and in Magic's full rules, an LVS match, 83,606 µm², and a core lag of 89.02, 88.90 and
88.94° at tt, slow_cold and fast_hot, corrected for the growth of the measured cycles. Its planted
fault (one input unit of gmA wired to the wrong side) is caught by LVS.

The I over Q ratio misses its stretch row at tt and fast_hot, which gates nothing. The verdict of the
whole-circuit run is SIGNOFF OPEN, because the model's frequency row, the start-up with the integrator
charged at slow_cold and the parts that are not built yet (the model, the circuit faults and the
datasheet) stand in signoff/pending, with the open design points.

![I and Q at tt](doc/plots/iq_tt.png)

The plot shows the tt run of the table: the whole record from the supply ramp, and the last five cycles.

![qosc_core layout](doc/plots/qosc_core_layout.png)

## Getting started

You need ngspice (45 was used), Magic, Netgen and KLayout, the SKY130 PDK under `$PDK_ROOT` (sky130A),
Python 3 with NumPy, Matplotlib, gdstk and pytest, and `signoff`, the project's sign-off tool, which
must be on the PATH. The design has two sign-off configurations: signoff/qosc_core.toml (the drawn core
alone, with DRC, LVS and extraction) and signoff/pohquadtone.toml (the whole circuit, simulated on the
core's extraction). Only a run of `signoff run` whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list in signoff/pending.

Two commands do all the work on a fresh machine:

| command | what it does |
|---|---|
| `make sim` | draws the core, runs the oscillator at typical (code search, then 160 µs from the supply ramp), prints its figures and writes an I/Q plot to build/plots/iq_tt.png |
| `make test` | runs the pytest cases, draws the core, runs `signoff run` whole on signoff/qosc_core.toml and then on signoff/pohquadtone.toml, and prints signoff/pending |

`.ci/run` checks the tools, installs the Python packages from requirements.txt and calls `make test`.

Other targets:

| target | what it does |
|---|---|
| `make layout` | writes build/gds/qosc_core.gds from layout/qosc_core.py, with the kit's device generators in Magic |
| `make tables` | sweeps the gm/ID tables in design/tables (committed, generated by design/gmid_sweep.py) |
| `make sizing` | prints every block's sizes and its headroom table at slow_cold |
| `make blocks` | runs the block testbenches in benches/blocks at tt |
| `make crossings` | runs the whole circuit and the shortest block benches at the crossings of the specification's ranges |
| `make headroom` | lists the saturation margin of every MOSFET on settled cycles at slow_cold |

## Repository

| folder | contents |
|---|---|
| cells | one SPICE subcircuit a block, and the estimated wire loads between blocks in pohquadtone_wl.spice |
| layout | the gdstk script that draws qosc_core, and the script for its picture |
| benches | the sign-off benches (osc, trim, vref_step, code_step, preset, opamp_loop, bias_start, core), block testbenches, the crossing configuration and the headroom bench |
| design | gm/ID sweep, tables and one sizing script a block |
| pohquadtone | measurement package (frequency, phase, THD, amplitude, envelope settling) and the whole-circuit bench runner |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | pytest cases; synthetic inputs in tests/cases; the planted layout and circuit faults in tests/faults |
| doc | design review table and design failure notes |
