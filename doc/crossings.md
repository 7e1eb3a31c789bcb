# Crossings of the operating ranges

The three sign-off corners pair slow transistors with the low supply and cold, and fast transistors with
the high supply and hot. A block can also fail where the ranges cross the other way, so each block's
shortest bench is run once at five crossings before the corners count as closed. `make crossings` runs
them through `crossings/crossings.toml`, which CI never runs, and holds each figure to the block's own
row.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.62 V | 70 C | typical |
| ff_hot_low_supply | ff | 1.62 V | 70 C | typical |
| ff_cold_high_supply | ff | 1.98 V | 0 C | typical |
| ss_passives_low | ss | 1.62 V | 0 C | low |
| ff_passives_high | ff | 1.98 V | 70 C | high |

## Results

Every figure below is from the extracted layout of its block, with the benches' kit drivers extracted
from the kit's own layout, in the run `make crossings` of 2026-12-22 (Gear integration, trtol = 1, KLU,
SIGNOFF PASS), on the circuits and benches that the README's CI run names.

| Row | Limit | Unit | ss_hot | ff_hot_low_supply | ff_cold_high_supply | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|---|
| follower_gain (pixel) | 0.80 to 0.90 | V/V | 0.8356 | 0.8417 | 0.8463 | 0.8378 | 0.8456 |
| load_current (comparator_load) | 1.8 to 2.2 | uA | 1.973 | 1.966 | 1.954 | 1.960 | 1.966 |
| trip_offset (comparator_stage) | 3 | mV | 0.25 | 0.41 | 0.65 | -0.21 | 0.79 |
| settling (threshold_switch) | 500 | ns | 130.9 | 102.8 | 74.5 | 100.3 | 94.6 |
| gain_error (dds) | 2 | % | -0.269 | -0.272 | -0.280 | -0.307 | -0.235 |
| decode (event_latch) | 0 | bits | 0 | 0 | 0 | 0 | 0 |
| sink_current (column_bias) | 1.3 to 1.7 | uA | 1.495 | 1.499 | 1.500 | 1.486 | 1.509 |
| precharge_settling (column) | 1 | mV | 0.36 | 0.38 | 0.41 | 0.23 | 0.12 |

Every block row holds at every crossing, and so does the column's precharge_settling, which the
precharge bench measures on the column with all 240 pixels, from where comparisons that read 1 and 0
left col_cmp, at the end of the sequencer's three-clock precharge.

The closest known case of the plan, ff at 1.62 V and 70 C with a strong signal, is a row of the column's
own configuration (detect_140_low_supply and reject_60_low_supply). There the steps bench takes its
levels from the corner's dark level (1.24 V at pd) down to 275 mV below it, which keeps col_aps at 0.27 V
or more, just above the follower sink's compliance of 0.25 V. Detection is shown for that signal range
and no further.
