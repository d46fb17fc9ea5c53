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

signoff's verdict: SIGNOFF PASS

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| design review R1: dCOL/dFD over the top 400 mV of the floating diffusion stays within 2 % of its mid-swing value | at most 2 | 0.97505 | % | ff_hot_low_supply | 0.82765 | 0.97505 | met on the schematic |
| column time constant C/g at the sink with the pixel at the signal level, which the settling budget assumes | at most 80 | 59.774 | ns | ff_hot_low_supply | 53.83 | 59.774 | met on the schematic |
| design review R4: the RST_N release edge (10 to 90 %) is slowed to about 50-100 ns by its VDD-powered final stage | at least 40, at most 120 | 57.364 | ns | ss_cold_high_supply | 57.364 | 100.9 | met on the schematic |
| design review R15: each T-switch's pull-up turns on only after its natives are off, on both hold edges with the row line's far-end edge | at least 1 | 36.632 | ns | ss_cold_high_supply | 36.632 | 53.385 | met on the schematic |
| lowest column voltage at which the column current is within 2 % of its value at 0.9 V, the architecture's headroom budget for the sink | at most 0.3 | 0.22484 | V | ff_hot_low_supply | 0.16867 | 0.22484 | met |
| design review R3 on the block alone: the held reset sample moves at most 1 mV over 2 us while the column is driven to VSS | at most 1 | 0.533 | mV | ss_cold_high_supply | 0.3821 | 0.533 | met on the schematic |
| design review R7 on the block alone: after a 400 mV falling step, OUTS settles within 1 mV of its final value 80 ns (20 % of a 400 ns ADC window) after the sampling switch closes onto 1 pF at the top of the output range | at most 80 | 54.067 | ns | ff_hot_low_supply | 40.969 | 54.067 | met on the schematic |

## Values at each corner

| row | where | value | unit | netlist |
|---|---|---|---|---|
| review_dead_zone | ff_hot_low_supply | 0.975047 | % | schematic |
| review_dead_zone | ss_cold_high_supply | 0.827651 | % | schematic |
| budget_column_tau | ff_hot_low_supply | 59.7742 | ns | schematic |
| budget_column_tau | ss_cold_high_supply | 53.8303 | ns | schematic |
| review_reset_release | ff_hot_low_supply | 100.904 | ns | schematic |
| review_reset_release | ss_cold_high_supply | 57.3643 | ns | schematic |
| review_break_before_make | ff_hot_low_supply | 53.385 | ns | schematic |
| review_break_before_make | ss_cold_high_supply | 36.632 | ns | schematic |
| sink_compliance | ff_hot_low_supply | 0.224838 | V | configured |
| sink_compliance | ss_cold_high_supply | 0.168671 | V | configured |
| sh_hold_droop | ff_hot_low_supply | 0.3821 | mV | schematic |
| sh_hold_droop | ss_cold_high_supply | 0.533 | mV | schematic |
| buffers_adc_settle | ff_hot_low_supply | 54.067 | ns | schematic |
| buffers_adc_settle | ss_cold_high_supply | 40.969 | ns | schematic |
