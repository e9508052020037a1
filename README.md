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

The results table is filled from the CI run named below it.

## Use

Two commands set everything up:

- `make` simulates the whole circuit at typical (schematic, tt, 3.3 V, 27 C) and prints the period in clocks and the frequency at 1.3, 1.4 and 1.5 V. It takes a few minutes.
- `make test` is CI (`.ci/run` installs what it needs and calls it): the unit tests of the measurement code, then `signoff run signoff/masvif.toml` whole, then the open items of `signoff/pending` and the elapsed time.

While designing, `make corner BENCH=wake CORNER=slow` runs one bench at one corner.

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
| tests/ | tests of the measurement code; cases/ holds their inputs, faults/ the planted faults |
| docs/ | design notes (failures, cause and fix), the review table |
| doc/ | the second design review's cases |
