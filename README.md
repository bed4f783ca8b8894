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

The table below is written by doc/make_tables.py from one whole run of `signoff run
signoff/pohquadtone.toml` and one of `signoff run signoff/qosc_core.toml` (`make datasheet`), those of
CI on a clean clone. In the Netlist column, "extracted" means every block simulated from its C-only
Magic extraction with parallel fingers merged, with estimated wire loads between blocks until the top is
drawn, and "model" the Python model of the core and the amplitude loop. The osc bench searches each corner's code
at 27 °C and 1.8 V, then runs 160 µs from a 1 µs supply ramp at the corner's supply and temperature;
figures are taken on the last 20 settled cycles. Corners: tt (1.8 V, 27 °C), slow_cold (ss, high R and
C, 1.62 V, −20 °C) and fast_hot (ff, low R and C, 1.98 V, 85 °C). Min and Max cover the corners and,
where the Over column says so, eight fixed-seed mismatch samples at each; Typ is tt without mismatch.
doc/datasheet.rst gives the curves and how to use the IP.

<!-- characteristics begin: written by doc/make_tables.py -->
| Parameter | Min | Typ | Max | Unit | Limit | Over | Run | Netlist |
|---|---|---|---|---|---|---|---|---|
| Oscillating and amplitude-locked (1 when running) | 0 | 1 | 1 |  | ≥ 1 | tt, slow_cold, fast_hot and 24 samples | osc (pohquadtone) | extracted |
| Code chosen at 27 °C and 1.8 V | 0 | 3 | 7 |  |  | tt, slow_cold, fast_hot and 24 samples | osc (pohquadtone) | extracted |
| Frequency at the corner's supply and temperature | 0.924 | 0.983 | 1.059 | MHz |  | tt, slow_cold, fast_hot and 24 samples | osc (pohquadtone) | extracted |
| Frequency at the held code, −20 to 85 °C, 1.62 to 1.98 V | 0.949 | — | 1.032 | MHz | 0.92 to 1.08 | tt, slow_cold, fast_hot at 4 supply and temperature points | trim (pohquadtone) | extracted |
| Frequency before trim, code 3 at 27 °C and 1.8 V | 0.771 | 0.981 | 1.299 | MHz |  | tt, slow_cold, fast_hot at 4 supply and temperature points | trim (pohquadtone) | extracted |
| Lag of Q behind I | 88.31 | 88.68 | 88.77 | ° | 87 to 93 | tt, slow_cold, fast_hot and 24 samples | osc (pohquadtone) | extracted |
| Lag of x behind w, drawn core alone | 88.90 | 89.02 | 89.02 | ° | 87 to 93 | tt, slow_cold, fast_hot | core (qosc_core) | extracted |
| THD of I | 0.070 | 0.097 | 0.855 | % | ≤ 1; stretch ≤ 0.3 at tt | tt, slow_cold, fast_hot and 24 samples | osc (pohquadtone) | extracted |
| THD of Q | 0.016 | 0.100 | 0.609 | % | ≤ 1; stretch ≤ 0.3 at tt | tt, slow_cold, fast_hot and 24 samples | osc (pohquadtone) | extracted |
| Q amplitude | 92.8 | 100.0 | 109.9 | mVpp | 80 to 120 | tt, slow_cold, fast_hot and 24 samples | osc (pohquadtone) | extracted |
| I amplitude | 83.7 | 94.2 | 108.5 | mVpp |  | tt, slow_cold, fast_hot and 24 samples | osc (pohquadtone) | extracted |
| I over Q | −1.16 | −0.51 | 0.43 | dB | stretch −0.5 to 0.5 | tt, slow_cold, fast_hot and 24 samples | osc (pohquadtone) | extracted |
| Mean of out_q less vmid | −3.1 | −0.5 | 4.0 | mV |  | tt, slow_cold, fast_hot and 24 samples | osc (pohquadtone) | extracted |
| Mean of out_i less vmid | −14.5 | 0.1 | 52.2 | mV |  | tt, slow_cold, fast_hot and 24 samples | osc (pohquadtone) | extracted |
| Start-up from the supply ramp | 12.3 | 44.4 | 144.9 | µs | ≤ 80 | tt, slow_cold, fast_hot and 24 samples | osc (pohquadtone) | extracted |
| Start-up with the integrator charged to the supply | 31.9 | 44.4 | 44.4 | µs | ≤ 80 | tt, slow_cold, fast_hot | preset (pohquadtone) | extracted |
| Supply current | 150.5 | 267.1 | 527.5 | µA | ≤ 300 at tt | tt, slow_cold, fast_hot and 24 samples | osc (pohquadtone) | extracted |
| Envelope overshoot after a +5 mV step of vref_amp | 9.7 | 9.7 | 23.6 | % | ≤ 25 | tt, slow_cold, fast_hot | vref_step (pohquadtone) | extracted |
| Recovery after fsel steps from 3 to 4 | 5.9 | 5.9 | 31.0 | µs | ≤ 80 | tt, slow_cold, fast_hot | code_step (pohquadtone) | extracted |
| agc_amp phase margin | 79.9 | 80.8 | 81.9 | ° | ≥ 60 | tt, slow_cold, fast_hot | opamp_loop (pohquadtone) | extracted |
| Bias start-up after the supply ramp | 1.04 | — | 1.96 | µs | ≤ 10 | tt, slow_cold, fast_hot at 4 supply and temperature points | bias_start (pohquadtone) | extracted |
| Bias reference current | 6.80 | — | 17.01 | µA | ≥ 2 | tt, slow_cold, fast_hot at 4 supply and temperature points | bias_start (pohquadtone) | extracted |
| Held-code drift about the 27 °C, 1.8 V search run | −3.32 | — | 2.20 | % | −1.5 to 1.5 at tt | tt, slow_cold, fast_hot at 4 supply and temperature points | trim (pohquadtone) | extracted |
| Q amplitude at ss, low R and C, 85 °C, 1.62 V | 90.5 | — | 90.5 | mVpp | 80 to 120 at tt | the crossing, built from the tt header | crossing (pohquadtone) | extracted |
| Smallest VDS − VDSAT outside the drawn core | 70.0 | — | 70.0 | mV | ≥ 50 at slow_cold | slow_cold | headroom (pohquadtone) | extracted |
| Model frequency less transistor frequency | 0.12 | 0.21 | 0.21 | % | −3 to 3 | tt, slow_cold, fast_hot | model (pohquadtone) | model |
| Model lag of Q behind I | 88.92 | 89.23 | 89.37 | ° |  | tt, slow_cold, fast_hot | model (pohquadtone) | model |
| Model frequency | 0.978 | 0.985 | 1.015 | MHz |  | tt, slow_cold, fast_hot | model (pohquadtone) | model |
| Model THD of I | 0.092 | 0.165 | 0.247 | % |  | tt, slow_cold, fast_hot | model (pohquadtone) | model |
| Model THD of Q | 0.053 | 0.082 | 0.142 | % |  | tt, slow_cold, fast_hot | model (pohquadtone) | model |
| Model Q amplitude | 100.6 | 100.6 | 101.3 | mVpp |  | tt, slow_cold, fast_hot | model (pohquadtone) | model |
<!-- characteristics end -->

Every block is drawn: qosc_core passes its own sign-off (`signoff run signoff/qosc_core.toml`, SIGNOFF
PASS, 83,606 µm²), and the five leaves pass DRC in KLayout's deck and Magic's full rules and LVS in
`signoff run signoff/loop_bias.toml` (116,032 µm² together). The core's planted layout fault (one input
unit of gmA wired to the wrong side) is caught by LVS.

The whole-circuit run ends SIGNOFF OPEN, and so does loop_bias. Three rows stand in signoff/pending with
their figures: held_drift, the frequency plan's 1.5 percent at the held code (−3.24 to +2.09 percent at
tt, with a fourth attempt at −1.36 to +0.69 percent on the schematic that waits for the core's redraw),
startup_mismatch (mismatch samples at fast_hot start in up to 144.9 µs against 80 µs, cause not traced),
and q_servo_settle_drawn (98 to 107 µs against 80 µs). Both planted circuit faults are caught: a shorted
unit in bit 1 of the capacitor arrays fails model_freq, and bias_cgm's start-up device gated from okb
fails bias_current. The I over Q ratio misses its stretch row at tt and fast_hot, which gates nothing. CI
on a clean clone with an empty HOME, all three configurations whole, took 27.7, 29.5 and 31.9 minutes
on 8 cores in three runs of the same design.

![I and Q at tt](doc/plots/iq_tt.png)

The plot shows the tt run of the table: the whole record from the supply ramp, and the last five cycles.

![qosc_core layout](doc/plots/qosc_core_layout.png)

![bias_cgm, peak_det, agc_amp, vtoi and q_servo](doc/plots/leaves_layout.png)

## Getting started

You need ngspice (45 was used), Magic, Netgen and KLayout, the SKY130 PDK under `$PDK_ROOT` (sky130A),
Python 3 with NumPy, SciPy, Matplotlib, gdstk and pytest, and `signoff`, the project's sign-off tool, which
must be on the PATH. The design has three sign-off configurations: signoff/qosc_core.toml (the drawn core
alone, with DRC, LVS and its own lag), signoff/loop_bias.toml (the five drawn leaves bias_cgm, peak_det,
agc_amp, vtoi and q_servo, with DRC, LVS and one row on each alone) and signoff/pohquadtone.toml (the
whole circuit). Every configuration simulates the merged extractions that `make layout` writes. Only a run of `signoff run` whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list in signoff/pending.

Two commands do all the work on a fresh machine:

| command | what it does |
|---|---|
| `make sim` | draws and extracts every block, runs the oscillator at typical (code search, then 160 µs from the supply ramp), prints its figures and writes an I/Q plot to build/plots/iq_tt.png |
| `make test` | runs the pytest cases, draws and extracts every block, runs `signoff run` whole on signoff/qosc_core.toml, signoff/loop_bias.toml and signoff/pohquadtone.toml, and prints signoff/pending |

`.ci/run` checks the tools, installs the Python packages from requirements.txt and calls `make test`.

Other targets:

| target | what it does |
|---|---|
| `make gds` | draws qosc_core and the five leaves (bias_cgm, peak_det, agc_amp, vtoi, q_servo) into build/gds with their scripts in layout/, on the kit's device generators in Magic |
| `make layout` | runs `make gds`, extracts each block with `signoff extract` and merges the extraction's parallel fingers into build/merged with layout/merge_fingers.py, the netlists that every configuration simulates |
| `make tables` | sweeps the gm/ID tables in design/tables (committed, generated by design/gmid_sweep.py) |
| `make sizing` | prints every block's sizes and its headroom table at slow_cold |
| `make blocks` | runs the block testbenches in benches/blocks at tt |
| `make crossings` | runs the whole circuit and the shortest block benches at the crossings of the specification's ranges, the trim bench at both crossings of passives against transistors at −20 and 85 °C, 1.62 and 1.98 V, and a start-up from a 200 µs supply ramp |
| `make headroom` | lists the saturation margin of every MOSFET on settled cycles at slow_cold |
| `make phase-noise` | estimates the core's phase noise from .noise of the extracted qosc_core at tt, slow_cold and fast_hot and writes doc/phase_noise.csv (see doc/phase_noise.rst) |
| `make model-tuning` | runs the behavioural model at every code at each corner over −20, 27 and 85 °C and 1.62, 1.8 and 1.98 V, and writes doc/model_tuning.csv and the model lines of doc/plots/freq_code.png (see doc/model.rst) |
| `make model-spectrum` | runs the model at tt, code 3 for 1000 settled cycles and writes doc/model_spectrum.csv and doc/plots/spectrum.png |
| `make model-process` | moves the kit's continuous corner factor of the transistors, resistors and capacitors one at a time on the model, and writes doc/model_process.csv and doc/plots/model_process.png |
| `make datasheet` | rewrites doc/characteristics.rst, the results table above and the datasheet's plots from the runs in build/signoff (RUN and CORE_RUN) |

## Repository

| folder | contents |
|---|---|
| cells | one SPICE subcircuit a block, and the estimated wire loads between blocks in pohquadtone_wl.spice |
| layout | one gdstk script a drawn block, their shared module for Magic's device cells, rows and channels (kit.py), the finger-merging script for the extractions and the script for the layout pictures |
| benches | the sign-off benches (osc, trim, vref_step, code_step, preset, crossing, model, opamp_loop, bias_start, core), block testbenches, the crossing configuration, the headroom bench and the phase-noise bench with its configuration |
| design | gm/ID sweep, tables and one sizing script a block |
| pohquadtone | measurement package (frequency, phase, THD, amplitude, envelope settling, noise densities and the phase-noise estimate) and the whole-circuit bench runner |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | pytest cases; synthetic inputs in tests/cases; the planted layout and circuit faults in tests/faults |
| model | the behavioural model of the core and the amplitude loop (qosc.py) and its block characterisation (characterise.py) |
| doc | datasheet with its table generator and plot scripts, design review table, design failure notes and the phase-noise estimate |
