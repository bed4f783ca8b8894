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
signoff/pohquadtone.toml` and one of `signoff run signoff/qosc_core.toml` (`make datasheet`). In the
Netlist column, "extracted core" means qosc_core simulated from its C-only extraction (Magic) with the
other blocks as schematics and estimated wire loads between blocks, "schematic" a bench without
qosc_core, and "model" the Python model of the core and the amplitude loop. The osc bench searches each corner's code
at 27 °C and 1.8 V, then runs 160 µs from a 1 µs supply ramp at the corner's supply and temperature;
figures are taken on the last 20 settled cycles. Corners: tt (1.8 V, 27 °C), slow_cold (ss, high R and
C, 1.62 V, −20 °C) and fast_hot (ff, low R and C, 1.98 V, 85 °C). Min and Max cover the corners and,
where the Over column says so, eight fixed-seed mismatch samples at each; Typ is tt without mismatch.
doc/datasheet.rst gives the curves and how to use the IP.

<!-- characteristics begin: written by doc/make_tables.py -->
| Parameter | Min | Typ | Max | Unit | Limit | Over | Run | Netlist |
|---|---|---|---|---|---|---|---|---|
| Oscillating and amplitude-locked (1 when running) | 1 | 1 | 1 |  | ≥ 1 | tt, slow_cold, fast_hot and 24 samples | osc (pohquadtone) | extracted core |
| Code chosen at 27 °C and 1.8 V | 0 | 3 | 7 |  |  | tt, slow_cold, fast_hot and 24 samples | osc (pohquadtone) | extracted core |
| Frequency at the corner's supply and temperature | 0.973 | 0.988 | 1.019 | MHz |  | tt, slow_cold, fast_hot and 24 samples | osc (pohquadtone) | extracted core |
| Frequency at the held code, −20 to 85 °C, 1.62 to 1.98 V | 0.954 | — | 1.045 | MHz | 0.92 to 1.08 | tt, slow_cold, fast_hot at 4 supply and temperature points | trim (pohquadtone) | extracted core |
| Frequency before trim, code 3 at 27 °C and 1.8 V | 0.782 | 0.987 | 1.298 | MHz |  | tt, slow_cold, fast_hot at 4 supply and temperature points | trim (pohquadtone) | extracted core |
| Lag of Q behind I | 88.60 | 88.87 | 88.87 | ° | 87 to 93 | tt, slow_cold, fast_hot and 24 samples | osc (pohquadtone) | extracted core |
| Lag of x behind w, drawn core alone | 88.90 | 89.02 | 89.02 | ° | 87 to 93 | tt, slow_cold, fast_hot | core (qosc_core) | extracted core |
| THD of I | 0.087 | 0.106 | 0.485 | % | ≤ 1; stretch ≤ 0.3 at tt | tt, slow_cold, fast_hot and 24 samples | osc (pohquadtone) | extracted core |
| THD of Q | 0.039 | 0.101 | 0.478 | % | ≤ 1; stretch ≤ 0.3 at tt | tt, slow_cold, fast_hot and 24 samples | osc (pohquadtone) | extracted core |
| Q amplitude | 95.1 | 99.2 | 104.3 | mVpp | 80 to 120 | tt, slow_cold, fast_hot and 24 samples | osc (pohquadtone) | extracted core |
| I amplitude | 86.1 | 93.2 | 104.1 | mVpp |  | tt, slow_cold, fast_hot and 24 samples | osc (pohquadtone) | extracted core |
| I over Q | −1.01 | −0.53 | 0.10 | dB | stretch −0.5 to 0.5 | tt, slow_cold, fast_hot and 24 samples | osc (pohquadtone) | extracted core |
| Mean of out_q less vmid | −2.9 | −0.3 | 4.4 | mV |  | tt, slow_cold, fast_hot and 24 samples | osc (pohquadtone) | extracted core |
| Mean of out_i less vmid | −29.7 | 0.4 | 11.8 | mV |  | tt, slow_cold, fast_hot and 24 samples | osc (pohquadtone) | extracted core |
| Start-up from the supply ramp | 15.2 | 43.0 | 57.4 | µs | ≤ 80 | tt, slow_cold, fast_hot and 24 samples | osc (pohquadtone) | extracted core |
| Start-up with the integrator charged to the supply | 30.9 | 43.0 | 43.0 | µs | ≤ 80 | tt, slow_cold, fast_hot | preset (pohquadtone) | extracted core |
| Supply current | 167.4 | 268.2 | 487.4 | µA | ≤ 300 at tt | tt, slow_cold, fast_hot and 24 samples | osc (pohquadtone) | extracted core |
| Envelope overshoot after a +5 mV step of vref_amp | 10.0 | 10.0 | 22.7 | % | ≤ 25 | tt, slow_cold, fast_hot | vref_step (pohquadtone) | extracted core |
| Recovery after fsel steps from 3 to 4 | 5.0 | 5.0 | 11.0 | µs | ≤ 80 | tt, slow_cold, fast_hot | code_step (pohquadtone) | extracted core |
| agc_amp phase margin | 88.3 | 88.3 | 88.5 | ° | ≥ 60 | tt, slow_cold, fast_hot | opamp_loop (pohquadtone) | schematic |
| Bias start-up after the supply ramp | 1.20 | 1.23 | 1.35 | µs | ≤ 10 | tt, slow_cold, fast_hot | bias_start (pohquadtone) | schematic |
| Bias reference current | 7.03 | 10.19 | 16.70 | µA | ≥ 2 | tt, slow_cold, fast_hot | bias_start (pohquadtone) | schematic |
| Held-code drift about the 27 °C, 1.8 V search run | −3.27 | — | 2.03 | % | −1.5 to 1.5 at tt | tt, slow_cold, fast_hot at 4 supply and temperature points | trim (pohquadtone) | extracted core |
| Q amplitude at ss, low R and C, 85 °C, 1.62 V | 90.6 | — | 90.6 | mVpp | 80 to 120 at tt | the crossing, built from the tt header | crossing (pohquadtone) | extracted core |
| Smallest VDS − VDSAT outside the drawn core | 71.9 | — | 71.9 | mV | ≥ 50 at slow_cold | slow_cold | headroom (pohquadtone) | extracted core |
| Model frequency less transistor frequency | 0.12 | 0.19 | 0.19 | % | −3 to 3 | tt, slow_cold, fast_hot | model (pohquadtone) | model |
| Model lag of Q behind I | 89.14 | 89.40 | 89.51 | ° |  | tt, slow_cold, fast_hot | model (pohquadtone) | model |
| Model frequency | 0.990 | 0.990 | 1.015 | MHz |  | tt, slow_cold, fast_hot | model (pohquadtone) | model |
| Model THD of I | 0.101 | 0.169 | 0.236 | % |  | tt, slow_cold, fast_hot | model (pohquadtone) | model |
| Model THD of Q | 0.054 | 0.082 | 0.132 | % |  | tt, slow_cold, fast_hot | model (pohquadtone) | model |
| Model Q amplitude | 99.7 | 99.7 | 101.5 | mVpp |  | tt, slow_cold, fast_hot | model (pohquadtone) | model |
<!-- characteristics end -->

The drawn core passes its own sign-off, `signoff run signoff/qosc_core.toml`: zero DRC errors in
KLayout's deck and in Magic's full rules, an LVS match and 83,606 µm². Its planted fault (one input
unit of gmA wired to the wrong side) is caught by LVS.

The whole-circuit run ends SIGNOFF OPEN: every row is met except held_drift, the project's own row for
the frequency plan's drift budget of 1.5 percent at the held code, which stands in signoff/pending with
its figure. The specification's freq row, which that drift serves, is met at every corner. Both planted
circuit faults are caught: a shorted unit in bit 1 of the capacitor arrays fails model_freq, and
bias_cgm's start-up device gated from okb fails bias_current. The I over Q ratio misses its stretch row
at tt and fast_hot, which gates nothing. signoff labels every row of this configuration "on the
schematic", although qosc_core is simulated from its extraction; the Netlist column above is taken
from the cells each bench simulated.

![I and Q at tt](doc/plots/iq_tt.png)

The plot shows the tt run of the table: the whole record from the supply ramp, and the last five cycles.

![qosc_core layout](doc/plots/qosc_core_layout.png)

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
