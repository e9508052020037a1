# Masvif

Masvif is a power-gated voltage-to-frequency converter macro for IHP SG13G2. It turns the 1.3 to 1.5 V DC output of a four-wire bioimpedance front end into 1 to 2 MHz pulses on a 1.2 V output, for an in-line impedance sensor chip that sleeps between readings. The analog part runs on sg13_hv devices from avdd = 3.0 to 3.6 V; the pulse logic uses sg13g2 standard cells on dvdd = 1.2 V.

It is a multivibrator converter. A V-to-I loop forces the input across 40 kohm returned to a 1.1 V reference, mirrors copy that current as an up current (9/8 I_R) and a down current (10/7 I_R) into 5 pF, and two clocked StrongARM comparators at 1.0 V and about 0.5 V turn the ramp on edges of the 50 MHz clock. After each turn both currents go to dumps for two clocks, and the low threshold steps over four taps once a period, so the turn phase keeps moving. Only the comparator being approached is clocked. Power-down cuts the bias, parks both comparators in reset and holds the integrator at 0.5 V.

```
 vin ─(10k)─► vi ─vg─► mirror ─ngd─┐
 vref ──────► (OTA, MP0, 40k)      ▼
             bias ─► nbias/pcas/ncas   intcore ─vint─ cint 5 pF
                                       ▲  up/dn  │
 ladder: vh 1.0 V, vl = tap t0..t3 ◄── sel_h ◄── lsup ◄── sel0/1 ◄─┐
        │vh        │vl                                           │
     cmp hi     cmp lo ─► rslatch (SR, dead time, steering) ─dir_h─► pulsegen ─► pulse
        ▲ clk_hi   ▲ clk_lo        ▲ clk_h        ▲ pd_h         (sync, edge detect,
        └──────────┴─── rslatch    lsup ◄─ gclk   lsup_fs ◄─ pd   dither count, clock gate) ◄─ clk, pd
```

## Results

All figures are from the schematic (no block is drawn yet), from the CI run of commit fdf95c8 on 2026-12-23 (`signoff run signoff/masvif.toml`, its `spec/table.md`), except the two marked, which come from single-bench runs of the working tree that became commit c9d8b7d, after the bench was corrected (`signoff sim signoff/masvif.toml BENCH --corner C`). Worst case over the corners the row names.

| row | limit | worst | where | status |
|---|---|---|---|---|
| span: f(1.5 V) - f(1.3 V), one period from 0.5 V | >= 0.5 MHz | 0.708 MHz | slow | met |
| periods 3 to 10 at 1.3 V | 25 to 50 clocks | 45 to 49 | tt | met |
| periods 3 to 10 at 1.5 V | 25 to 50 clocks | 25 to 27 | tt | met, no margin at 25 |
| wakes and runs, 10 kohm source at 1.5 V | >= 1 period | 3 | tt, slow | met |
| up current linearity, nine inputs | <= 0.1 % of span | 0.0015 % | tt | met (stretch met) |
| down current linearity, nine inputs | <= 0.1 % of span | 0.0050 % | tt | met (stretch met) |
| wake to 1 % of settled current | <= 2 us | 0.57 us | slow | met (stretch 1.2 us met) |
| power-down current, clock running (single-bench run) | <= 1 uA | 0.234 uA (avdd 0.019, dvdd 0.214) | fast | met |
| active power at 1.5 V (single-bench run) | <= 450 uW | 273 uW (avdd 261, dvdd 12) | tt | met |
| comparator offset sigma at 0.5 V, 30 samples | <= 10 mV | 4.90 mV | tt | met |
| comparator offset sigma at 1.0 V, 30 samples | <= 10 mV | 3.97 mV | tt | met |
| V-to-I phase margin at 1.3 and 1.5 V | >= 55 deg | 81.1 deg | fast | met |
| bias start-up, after release and after a 1 us avdd ramp (ramp included) | <= 2 us | 1.31 us | slow | met |
| latch inputs both active (project row, F3) | 0 cycles | 0 | all | met |
| hi threshold shift in place (project row, F4) | within 2 mV | 0.98 mV | tt | met |
| lo threshold shift in place (project row, F4) | within 2 mV | 4.63 mV | tt | open, in signoff/pending |
| avdd current with dvdd absent (project row, F8) | <= 1 uA | 0.005 uA | fast | met |
| vint held near 0.5 V with dvdd absent (project row, F8) | <= 20 mV | 0.24 mV | fast | met |
| wake after dvdd comes up (project row, F8) | >= 1 period | 2 | slow | met |
| model rows, logic and flow rows | | | | not built, in signoff/pending |

With `make`, run once on the working tree that became commit 57c78bf (schematic, tt, reltol 1e-3, clock through 1 kohm), the mean periods were: 45.7 clocks (1.10 MHz) at 1.3 V, 32.3 clocks (1.55 MHz) at 1.4 V, 25.8 clocks (1.94 MHz) at 1.5 V.

## Use

Two commands set everything up:

- `make` simulates the whole circuit at typical (schematic, tt, 3.3 V, 27 C) and prints the period in clocks and the frequency at 1.3, 1.4 and 1.5 V. It takes a few minutes.
- `make test` is CI (`.ci/run` installs what it needs and calls it): the unit tests of the measurement code, then `signoff run signoff/masvif.toml` whole, then the open items of `signoff/pending` and the elapsed time.

While designing, `make corner BENCH=wake CORNER=slow` runs one bench at one corner.

`make model` prints the clocked-turn map's figures of the chosen mirror ratios, dead time and dither (`python3 -m model.choose`; `--all` gives every candidate tried, `--sweep` the grid). doc/turn-map.md describes the map, its inputs and the choice. The cells do not carry those constants yet.

`make layout` draws the comparator with `layout/core.py` into `build/gds/cmp.gds` (gdstk from PyPI, which the target installs if it is missing). `signoff run signoff/cmp.toml` then signs off the drawn comparator alone: DRC, LVS, extraction and its offset row on the extracted netlist over 30 fixed-seed samples, in about 3.5 minutes on 2 cores. Its results are in the design notes.

The project needs `signoff`, the sign-off command installed on this machine, which judges every row of the specification from the benches here; only a last line of `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means that everything that failed is on the pending list). It also needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3 with NumPy and pytest.

## Ports

| port | dir | domain | function |
|---|---|---|---|
| vin | in | analog | input, 1.3 to 1.5 V, from a source of up to 10 kohm |
| vref | in | analog | 1.1 V reference; sinks I_R (5 to 10 uA) plus the ladder's 4.6 uA |
| clk | in | dvdd | 50 MHz clock |
| pd | in | dvdd | power-down, active high |
| pulse | out | dvdd | one clock wide, launched by a clk rising edge, once a period on the top turn |
| avdd, dvdd, vss | supply | | 3.0 to 3.6 V, 1.08 to 1.32 V, ground |

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written subcircuit a block; masvif.spice only wires them |
| benches/ | one ngspice deck a row, the measurement code (measure.py, post.py) and the `make` driver |
| signoff/ | masvif.toml, the locked limits, the pending list |
| model/ | the clocked-turn map, the choice of the design constants, the C_eff deck |
| tests/ | tests of the measurement code and the model; cases/ holds their inputs, faults/ the planted faults |
| docs/ | design notes (failures, cause and fix), the review table |
| doc/ | the second design review's cases |
