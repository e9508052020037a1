# Corner crossings

The crossings of the specification's ranges are held in `benches/crossings.toml`, which CI does not run; `make crossings` runs it. Each block's shortest bench runs once at each crossing, with the drawn cells extracted as in CI, on the schematic otherwise. The rows repeat the specification's limits and the blocks' budgets.

| crossing | process | avdd | dvdd | temp | res, cap |
|---|---|---|---|---|---|
| ss_hot | ss | 3.0 V | 1.08 V | 85 C | wcs |
| ff_cold | ff | 3.6 V | 1.32 V | -40 C | bcs |
| ff_hot_low | ff | 3.0 V | 1.08 V | 85 C | bcs |
| ss_split | ss | 3.6 V | 1.08 V | -40 C | wcs |
| sf_split | sf | 3.6 V | 1.08 V | -40 C | typ |
| ss_passive_bcs | ss | 3.0 V | 1.08 V | -40 C | bcs |
| ff_passive_wcs | ff | 3.6 V | 1.32 V | 85 C | wcs |

## Results

From `signoff run benches/crossings.toml -j 3` at commit 2d86967 (53 minutes, 145 CPU-minutes, with other runs on the machine). Worst over the seven crossings.

| row | limit | worst | where | status |
|---|---|---|---|---|
| bias start-up | <= 2 us | no value at three crossings | ff_cold, ss_split, sf_split | failed, mended (below) |
| wake | <= 2 us | no value at three crossings | ff_cold, ss_split, sf_split | failed, mended (below) |
| phase margin | >= 55 deg | 71.3 deg | ff_cold | met |
| up / down current linearity | <= 0.1 % of span | 0.00009 / 0.0049 % | ff_passive_wcs / ss_passive_bcs | met |
| comparator decision at 5 mV | <= 8 ns | 4.77 ns | ss_hot | met |
| hi threshold in place | within 2 mV | -2.11 mV | ff_cold | missed by 0.11 mV, mended (below) |
| lo threshold in place | within 2 mV | 0.67 mV | ff_cold | met |
| latch steering (extracted) | 0 errors | 0 | all | met |
| headroom (extracted core) | <= 1 % | 0.139 % | ss_passive_bcs | met |
| dither sequence | 0 errors | 0 | all | met |
| clock shifter delay | <= 3 ns | 1.87 ns | ss_hot | met |
| clock shifter duty | 40 to 60 % | 56.3 % | ss_hot | met |
| pd shifter with dvdd absent | pd_h >= 0.9 avdd | 1.0 avdd | all | met |
| whole circuit wakes and runs | >= 1 period | 2 | ss_hot | met |
| latch inputs both active | 0 cycles | 0 | all | met |

The three crossings that failed share avdd 3.6 V at -40 C. The bias current wandered between 1.18 and 1.68 uA with a period of about 1.5 us, so neither the start-up nor the wake bench found it settled. The start-up node su was being lifted back to the start-up device's threshold: its 0.3 uA pull-up, stronger at 3.6 V and cold, nearly matched the 1 uA that the sensing device sinks at nbias = 0.73 V. Fix: two nbias units in the sensing device (cells/bias.spice). Single-bench runs after the fix (`signoff sim benches/crossings.toml BENCH --corner C`): start-up 0.58, 1.01 and 0.64 us and wake 0.43, 0.50 and 0.41 us at ff_cold, ss_split and sf_split; at the CI corners start-up is 0.81, 0.72 and 0.71 us (tt, slow, fast) and wake 0.51 and 0.76 us (tt, slow). The whole crossing configuration was not run again after the fix.

The clock shifter, the pd shifter and the whole-circuit wake at avdd 3.6 V with dvdd 1.08 V (ss_split and sf_split, finding F9) all work.

The hi threshold's miss at ff_cold was vh's ripple under the kick (-1.71 of the -2.11 mV). Fix: 10 pF on vh in place of 5 pF (cells/ladder.spice, design notes). Single-bench runs of the cmp bench after the fix, on commit c1f17f1's ladder (`signoff sim benches/crossings.toml cmp --corner C`, one at a time, with other runs on the machine), hi threshold in place and vh's ripple at the deciding edge:

| crossing | hi threshold | vh ripple | lo threshold (two end taps) |
|---|---|---|---|
| ss_hot | -0.33 mV | -0.22 mV | -0.29 to -0.16 mV |
| ff_cold | -1.51 mV | -0.87 mV | 0.38 to 0.67 mV |
| ff_hot_low | -0.73 mV | -0.40 mV | -0.26 to -0.23 mV |
| ss_split | -1.08 mV | -0.54 mV | 0.12 to 0.23 mV |
| sf_split | -1.27 mV | -0.74 mV | 0.10 to 0.24 mV |
| ss_passive_bcs | -0.83 mV | -0.37 mV | -0.16 to -0.09 mV |
| ff_passive_wcs | -0.83 mV | -0.57 mV | 0.03 to 0.17 mV |

At tt (`signoff sim signoff/masvif.toml cmp --corner tt`) the hi threshold reads -0.75 mV. The other benches of the crossing configuration were not run again after this change.

## Results on commit 0a02b6a

The whole crossing configuration again, after the bias fix, the 10 pF on vh and the benches' cuts (the whole bench now starts with the supply sequence): `signoff run benches/crossings.toml` on a clone of commit 0a02b6a, pinned to 6 cores beside a CI run on the other 2, about 25 minutes. SIGNOFF PASS: every row met at all seven crossings. Worst over the seven crossings (`spec/table.md`):

| row | limit | worst | where |
|---|---|---|---|
| bias start-up | <= 2 us | 1.005 us | ss_split |
| V-to-I phase margin | >= 55 deg | 71.3 deg | ff_cold |
| wake | <= 2 us | 0.829 us | ss_hot |
| up / down current linearity | <= 0.1 % of span | 0.00009 / 0.0052 % | ff_passive_wcs / ss_split |
| comparator decision at 5 mV | <= 8 ns | 4.76 ns | ss_hot |
| hi threshold in place | within 2 mV | -1.51 mV | ff_cold |
| lo threshold in place | within 2 mV | 0.67 mV | ff_cold |
| latch steering (extracted) | 0 errors | 0 | all |
| headroom (extracted core) | <= 1 % | 0.161 % | ss_split |
| dither sequence | 0 errors | 0 | all |
| clock shifter delay | <= 3 ns | 1.87 ns | ss_hot |
| clock shifter duty | 40 to 60 % | 56.3 % | ss_hot |
| pd shifter with dvdd absent | pd_h >= 0.9 avdd | 1.0 avdd | all |
| whole circuit, after the supply sequence, wakes and runs | >= 1 period | 1 | ss_hot |
| latch inputs both active | 0 cycles | 0 | all |
