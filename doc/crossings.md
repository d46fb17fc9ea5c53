# Crossings of the supply and temperature ranges

Written by `crossings/record.py` from `make crossings`, which runs
`signoff run crossings/raikol_crossings.toml`. Do not edit by hand.

Each leaf block's shortest bench runs once at two corners that cross the specification's
ranges, outside the sign-off corners. The rows are those that these benches serve in the
sign-off configurations.

| corner | process | VDD (V) | vddd (V) | temperature (C) | resistors | capacitors |
|---|---|---|---|---|---|---|
| ff_hot_low_supply | ff | 1.62 | 1.62 | 85 | high | high |
| ss_cold_high_supply | ss | 1.98 | 1.98 | -20 | low | low |

signoff's verdict: SIGNOFF FAIL

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| design review R1: dCOL/dFD over the top 400 mV of the floating diffusion stays within 2 % of its mid-swing value | at most 2 | 1.3989 | % | ff_hot_low_supply | 0.93441 | 1.3989 | met on the schematic |
| column time constant C/g at the sink with the pixel at the signal level, which the settling budget assumes | at most 80 | 59.12 | ns | ff_hot_low_supply | 53.05 | 59.12 | met on the schematic |
| design review R4: the RST_N release edge (10 to 90 %) is slowed to about 50-100 ns by its VDD-powered final stage | at least 40, at most 120 | 45.477 | ns | ss_cold_high_supply | 45.477 | 89.065 | met on the schematic |
| lowest column voltage at which the column current is within 2 % of its value at 0.9 V, the architecture's headroom budget for the sink | at most 0.3 | 0.21006 | V | ff_hot_low_supply | 0.1686 | 0.21006 | met on the schematic |
| design review R3 on the block alone: the held reset sample moves at most 1 mV over 2 us while the column is driven to VSS | at most 1 | 0.079 | mV | ss_cold_high_supply | 0.0267 | 0.079 | met on the schematic |
| design review R7 on the block alone: after a 400 mV falling step, OUTS settles within 1 mV of its final value 80 ns (20 % of a 400 ns ADC window) after the sampling switch closes onto 1 pF at the top of the output range | at most 80 | 115.88 | ns | ff_hot_low_supply | 41.85 | 115.88 | missed on the schematic |

## Values at each corner

| row | where | value | unit | netlist |
|---|---|---|---|---|
| review_dead_zone | ff_hot_low_supply | 1.39887 | % | schematic |
| review_dead_zone | ss_cold_high_supply | 0.934414 | % | schematic |
| budget_column_tau | ff_hot_low_supply | 59.1203 | ns | schematic |
| budget_column_tau | ss_cold_high_supply | 53.0499 | ns | schematic |
| review_reset_release | ff_hot_low_supply | 89.0652 | ns | schematic |
| review_reset_release | ss_cold_high_supply | 45.4771 | ns | schematic |
| sink_compliance | ff_hot_low_supply | 0.210059 | V | schematic |
| sink_compliance | ss_cold_high_supply | 0.168597 | V | schematic |
| sh_hold_droop | ff_hot_low_supply | 0.0267 | mV | schematic |
| sh_hold_droop | ss_cold_high_supply | 0.079 | mV | schematic |
| buffers_adc_settle | ff_hot_low_supply | 115.883 | ns | schematic |
| buffers_adc_settle | ss_cold_high_supply | 41.85 | ns | schematic |
