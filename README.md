# Masvif

Masvif is a power-gated voltage-to-frequency converter macro for IHP SG13G2. It turns the 1.3 to 1.5 V DC output of a four-wire bioimpedance front end into 1 to 2 MHz pulses on a 1.2 V output, for an in-line impedance sensor chip that sleeps between readings. The analog part runs on sg13_hv devices from avdd = 3.0 to 3.6 V; the pulse logic uses sg13g2 standard cells on dvdd = 1.2 V.

It is a multivibrator converter. A V-to-I loop forces the input across 40 kohm returned to a 1.1 V reference, mirrors copy that current as an up current (13/8 I_R) and a down current (18/11 I_R, 0.7 % steeper) into 5 pF, and two clocked StrongARM comparators at 1.0 V and about 0.5 V turn the ramp on edges of the 50 MHz clock. After each turn both currents go to dumps for five clocks. The low threshold steps once a period over 16 taps 3 mV apart, in the order of a 7-bit LFSR restarted at each wake, so the turn phase keeps moving and the 64-period count averages. These constants were chosen on a clocked-turn map (doc/turn-map.md). Only the comparator being approached is clocked. Power-down cuts the bias, parks both comparators in reset and holds the integrator at 0.5 V.

```
 vin ─(10k)─► vi ─vg─► mirror ─ngd─┐
 vref ──────► (OTA, MP0, 40k)      ▼
             bias ─► nbias/pcas/ncas   intcore ─vint─ cint 5 pF
                                       ▲  up/dn  │
 ladder: vh 1.0 V, vl = tap t0..t15 ◄─ sel_h ◄── lsup ◄── sel0..3 ◄┐
        │vh        │vl                                           │
     cmp hi     cmp lo ─► rslatch (SR, dead time, steering) ─dir_h─► pulsegen ─► pulse
        ▲ clk_hi   ▲ clk_lo        ▲ clk_h        ▲ pd_h         (sync, edge detect,
        └──────────┴─── rslatch    lsup ◄─ gclk   lsup_fs ◄─ pd   dither LFSR, clock gate) ◄─ clk, pd
```

## Results

RESULTS

## Use

Two commands set everything up:

- `make` installs the Python packages the project imports (NumPy, gdstk, pytest) if they are missing, simulates the whole circuit at typical (tt, 3.3 V, 27 C, schematic) and prints the period in clocks and the frequency at 1.3, 1.4 and 1.5 V. It takes a few minutes.
- `make test` is CI (`.ci/run` installs what it needs and calls it): the unit tests of the measurement code and the turn map, `make layout`, then `signoff run` whole on each configuration in `signoff/` side by side, then the open items of `signoff/pending`, the CPU time of each configuration and the elapsed time.

The project needs `signoff`, the sign-off command installed on this machine, which judges every row of the specification from the benches here; only a last line of `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means that everything that failed is on the pending list). It also needs ngspice 45, KLayout, Magic and netgen as signoff uses them, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3.

Other targets:

| target | what it does |
|---|---|
| `make layout` | draws cmp, rslatch and intcore with `layout/core.py` into `build/gds/`, and their PNG views into `layout/` |
| `make corner BENCH=wake CORNER=slow` | one bench of `signoff/masvif.toml` at one corner |
| `make model` | the clocked-turn map's figures of the chosen constants (`--all`: every candidate, `--sweep`: the grid) |
| `make crossings` | the corner crossings of `benches/crossings.toml`, outside CI |

| configuration | kind | what it judges |
|---|---|---|
| `signoff/masvif.toml` | models | every row of the specification on the whole circuit, with the drawn cells extracted, and the project's own rows |
| `signoff/cmp.toml` | analog | the drawn comparator: DRC, LVS, extraction, offset sigma over 30 samples |
| `signoff/rslatch.toml` | analog | the drawn RS latch: DRC, LVS, extraction, the self-checking steering run |
| `signoff/intcore.toml` | analog | the drawn mirror output pair and switches: DRC, LVS, extraction, headroom |

## CI budget

CI must finish within 120 minutes on a machine that may have 2 cores; we keep its CPU time within what 2 cores finish in 100 minutes (200 CPU-minutes) and aim at 30 minutes on 8 cores. A whole-circuit transient costs about 1 to 2 CPU-minutes a simulated microsecond at tt (KLU, reltol 5e-4; more while other runs share the machine), so the benches that run it are cut to the periods they use.

BUDGET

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
| benches/ | one ngspice deck a row, the measurement code (measure.py, post.py, periods.py), the crossing configuration and the `make` driver |
| layout/ | the gdstk script of the drawn core and a PNG view of each cell |
| model/ | the clocked-turn map, the choice of the design constants, the C_eff deck |
| signoff/ | one configuration a signed-off unit, the locked limits, the pending list |
| tests/ | tests of the measurement code and the model; cases/ holds their inputs, faults/ the planted faults |
| doc/ | design notes (failures, cause and fix), the review table, the turn map and its plot |
