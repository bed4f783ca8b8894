# pohquadtone

pohquadtone is a 1 MHz quadrature sine source for the bias-control loop of a SKY130 optical-link
modulator. Its I and Q tones drive the dither and the lock-in demodulator. It runs from 1.62 to 1.98 V
over -20 to 85 °C and draws about 260 µA at typical.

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
| agc_amp | two-stage Miller op-amp with its PI network, limited error input and a dead-zone fast path |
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

Every figure below comes from one whole run of `signoff run signoff/pohquadtone.toml` on the schematic
netlists (transistors, kit devices, estimated wire loads, no extracted layout). None comes from the
model, which is not built yet. The osc bench searches each corner's code at 27 °C and 1.8 V, then runs
160 µs from a 1 µs supply ramp at the corner's supply and temperature; figures are taken on the last
20 settled cycles. Corners: tt (1.8 V, 27 °C), slow_cold (ss, high R and C, 1.62 V, −20 °C) and
fast_hot (ff, low R and C, 1.98 V, 85 °C).

| figure | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| oscillating and amplitude-locked (osc.running) | 1 | 1 | 1 | 1 |
| code chosen (osc.code) | | 3 | 0 | 6 |
| frequency (osc.freq_mhz) | 0.92 to 1.08 MHz | 0.976 | 0.997 | 1.049 |
| untrimmed frequency, code 3 at 27 °C and 1.8 V (trim.freq_untrimmed_mhz) | reported | 0.975 | 0.763 | 1.295 |
| lag of Q behind I (osc.phase_deg) | 87 to 93° | 89.23 | 89.17 | 89.04 |
| THD of I (osc.thd_i_pct) | at most 1 %, stretch 0.3 % | 0.221 | 0.228 | 0.264 |
| THD of Q (osc.thd_q_pct) | at most 1 %, stretch 0.3 % | 0.129 | 0.212 | 0.117 |
| Q amplitude (osc.amp_q_mvpp) | 80 to 120 mVpp | 100.2 | 103.1 | 97.9 |
| I amplitude (osc.amp_i_mvpp) | | 96.2 | 104.4 | 89.5 |
| I over Q (osc.iq_ratio_db) | stretch ±0.5 dB | −0.34 | +0.13 | −0.78 |
| start-up to ±10 % of final (osc.t_start_us) | at most 80 µs | 28.5 | 56.8 | 17.2 |
| supply current (osc.idd_ua) | at most 300 µA at tt | 259.5 | 165.3 | 454.2 |
| trimmed frequency at −20 and 85 °C, 1.62 and 1.98 V (trim.freq_mhz) | 0.92 to 1.08 MHz | 0.940 to 0.992 | 0.996 to 1.053 | 0.995 to 1.049 |
| agc_amp phase margin (opamp_loop.pm_deg) | at least 60° | 89.4 | 91.6 | 87.4 |
| bias start-up (bias_start.t_start_us) | at most 10 µs | 1.25 | 1.23 | 1.26 |
| bias reference current (bias_start.iref_ua) | at least 2 µA | 10.2 | 6.9 | 16.8 |

Over the eight fixed-seed mismatch samples at tt, every sample oscillates and locks. The phase stays
within 89.05 to 89.28°, the Q amplitude within 84.3 to 112.9 mVpp and the start-up within 22.6 to
62.9 µs, while Q's DC offset spreads from −25.8 to +44.7 mV. The I over Q ratio misses its stretch
row at fast_hot, which gates nothing. The run's verdict is SIGNOFF OPEN, because the model's frequency
row and the parts that are not built yet (the model, the drawn core, the planted faults and the
datasheet) stand in signoff/pending, with the open design points.

![I and Q at tt](doc/plots/iq_tt.png)

The plot shows the tt run of the table: the whole record from the supply ramp, and the last five cycles.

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
| tests | pytest cases; synthetic inputs in tests/cases; the planted layout fault in tests/faults |
| doc | design review table and design failure notes |
