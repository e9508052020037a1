# Conversion control

The control wakes the macro on a request, discards the first two output periods, counts 50 MHz clocks over the next 64 periods and raises `done` with the count. It then puts the macro back into power-down. Everything runs on the rising edge of `clk` except the sampler of `pulse`, and every flop is cleared by `reset_n` through a two-flop synchroniser, so reset asserts at once and releases on the second clock edge.

| port | dir | width | function |
|---|---|---|---|
| clk | in | 1 | 50 MHz clock, the one the macro gets |
| reset_n | in | 1 | asynchronous reset, active low |
| start | in | 1 | conversion request from logic on `clk`; a rising edge starts a conversion, a low level aborts one |
| pulse | in | 1 | the macro's `pulse` output |
| pd | out | 1 | the macro's power-down input, 1 = asleep; straight from a flop |
| done | out | 1 | a conversion has ended (64 periods or a time-out); held until the next request |
| count | out | 13 | clocks from the pulse that starts period 3 to the one that starts period 67, saturating at 8191 |
| overflow | out | 1 | the count saturated |
| timeout | out | 1 | no pulse for 256 clocks ended the conversion; `count` holds what was counted by then |

## Sequence

- In power-down (`pd` = 1) the control waits for a rising edge of `start`. A `start` held high through reset starts nothing.
- The request clears `done`, the count and both flags on its edge. It releases `pd` on the same edge if the macro has slept for at least `REST` = 1024 clocks (20.5 us), and otherwise at the edge where that sleep is complete; `start` taken low before then withdraws the request. The sleep counts from reset too.
- Why the sleep: in power-down the hold switch ties vint to the ladder's vhold tap, which sits among the 2 pF dither-tap capacitors. vint's charge spreads over some 38 pF and drains to vref through about 60 kohm, with a time constant of 1.86, 2.27 and 2.71 us at fast, tt and slow, and it lifts the dither taps, the lo thresholds, while it does. From vint at 1.1 V the lift is 74 mV at first and 0.040 mV at most after the 1024 clocks (`hold` bench, CI run of 0a02b6a, schematic), against dither steps of 3 mV (design notes, datasheet).
- Pulses 1 and 2 after the release are discarded. Pulse 3 clears the count, which then grows by one every clock and stops at 8191 with `overflow` set.
- Pulse 67 ends the conversion: `done` rises, `pd` rises on the same edge, and the count is held.
- Taking `start` low while awake powers the macro down at the next edge and leaves `done` low.
- If 256 clocks pass with no pulse, the conversion ends with `done` and `timeout` set. The input takes two clocks, so the first pulse must come within 254 clocks of the release edge; between pulses a gap of 256 clocks passes and 257 times out.

## Sampling of pulse

The macro launches `pulse` from its own register on a rising edge of its gated copy of `clk`, so it changes shortly after our rising edge (0.3 to 3 ns in the flow's SDC, an estimate of the macro's clock entry and register), about where our own clock tree lands. We take it on the falling edge, half a clock from where it changes, and register it again on the next rising edge. This costs a constant one clock of latency, which does not change the count, and needs no synchroniser since both sides share the clock.

## Verification

`make logic` runs both Icarus benches (`benches/logic.py`, the `logic` bench of `signoff/masvif.toml`). The self-checking bench plays pulse trains of the calibrated model (`model/pulses.py`, with the committed parameters of `model/params_tt.json` and `params_slow.json`) into the control and checks `count`, `done`, `pd` and both flags against the model's count for each of these cases:

| case | input | what it shows |
|---|---|---|
| tt 1.3, 1.4, 1.5 V | model trains | the conversion against the model's 64-period count |
| slow 1.20, 1.25, 1.55 V | model trains | counts past 12 bits (5547 at 1.20 V) and the other end at slow |
| tt 1.14 V | model train, extrapolated | saturation at 8191 with `overflow` (model count 10589) |
| gaps of 256 clocks | synthetic | no time-out at the longest gap, first pulse at edge 254 |
| 1.4 V cut after 20 pulses, a gap of 257, first pulse at 255, no pulse | synthetic | time-out with the count held |
| `start` taken low, reset, in the count | model trains | power-down at once, `done` low; a start held through reset starts nothing |
| `start` taken low while the request waits for the sleep | synthetic | no release, `done` low |
| every release | all of the above | the macro slept at least 1024 clocks before it; each request clears the result on its edge |

Each abnormal case is followed by a normal conversion. The reset test starts with `reset_n` and every input unknown and counts the output bits that are x or z at every clock edge, through a conversion and a second reset in the middle of the next one.

`make flow` runs `flow/run.sh`, the stock OpenROAD flow scripts on ihp-sg13g2 with a 20 ns clock, under `build/flow`, then OpenSTA on the routed netlist with the flow's extracted parasitics, one Liberty corner at a time with a 5 % derate (`flow/sta.tcl`).
