# Raikol column readout channel: datasheet

Every figure and plot below comes from the signoff runs of `.ci/run` on a clean clone at commit
aad9ff6: `signoff/raikol.toml` (the table and plots, regenerated with `make datasheet`) unless
a section names another of its configurations. Each row's source column says whether it comes
from the extracted core (with the schematic pixel, column and drivers), from a schematic
alone, or from the model.

## What it is

Raikol is a hard-macro column readout channel for a low-power CMOS image sensor on SKY130
(sky130A). It carries a 4T pixel's floating-diffusion signal down a long column line to a
cascoded current sink, stores the reset and signal levels in a sample-and-hold, and drives them
through two native source followers as a correlated-double-sampled (CDS) differential output
into a 1 pF ADC sampling load. A SystemVerilog sequencer wakes the channel from power-down and
runs the readout on a 20 MHz clock. A 400 mV column step settles to 1 mV at the buffer output
within 1.5 us over corners and mismatch, from a 1.62 to 1.98 V supply, at -20 to 85 C.

The product's unit is a group of eight channels at a 13 um column pitch around one shared
bias, `raikol_group`, 104.0 x 213.7 um: a 6.5 um pixel array read from both ends gives each
readout side 13 um a column. "The group of eight" below gives its figures and layout.

## Block diagram

```
 bench: photodiode charge     IREF (bench pfet mirror)          clock, wake
             |                      |                               |
      +------v-------+       +------v--------+            +---------v---------+
      | raikol_pixel |       | raikol_bias   |<-----------| raikol_sequencer  |
      | RST pfet, TX |       | raikol_sink:  |  BIAS_EN   | (Icarus, d_cosim) |
      | SF, RS (lvt) |       | stack, PRE    |  PRE       | kit hd buffers on |
      +------+-------+       +---+-------+---+            | VDD; level shifter|
             | PIX               | COL   | NB             | and raikol_rowdrv |
      +------v---------------+   |       |                +--+--+--+--+--+--+-+
      | raikol_column        +---+       |            RST_N TX SEL SHR SHS EN
      | 5 x RC, 1,079 idle   |   |       |
      +----------------------+   |       |
                          +------v------+ |  +-------v-----------+
                          | raikol_sh   | VR | raikol_buffers    |--> OUTR --|| 1 pF
                          | T-switches, |--->| 2 native followers|
                          | 2 x 1 pF MIM|--->| on mirror sinks   |--> OUTS --|| 1 pF
                          +-------------+ VS +-------------------+
```

The core (`raikol_sink`, `raikol_sh`, `raikol_buffers`) is drawn; its layout plots are
`doc/layout_raikol_sink.png`, `doc/layout_raikol_sh.png` and `doc/layout_raikol_buffers.png`
(made by `layout/plot_core.py`). The pixel and the column belong to the pixel array and stay
schematics with estimated wire loads, as do the control drivers (`benches/common/drivers.sp`
and `spice/raikol_rowdrv.sp`).

## Signal interface

Channel (`raikol_channel`, with `raikol_rowdrv` as the final stage of RST_N):

| signal | direction | supply domain | description |
|---|---|---|---|
| VDD | supply | analog, 1.62-1.98 V | channel supply: bias, sink, buffers |
| VDD_PIX | supply | pixel, equal to VDD | pixel drains, the deselected rows, reset pfet n-well, final stages of SEL, RST_N, SHR and SHS, the sample-and-hold's T-switch pull-ups and their gate circuits, gates of the output followers' drain cascode, the clamp's floor reference; see "Pixel supply" |
| VSS | supply | ground | ground and substrate |
| IREF | input | VDD | bias reference current, 5 uA into the bias |
| BIAS_EN | input | VDD | high: bias on; low: every bias branch off |
| PRE | input | VDD | high: column precharge to VSS, a short pulse at wake |
| RST_N | input | VDD_PIX | low: floating diffusion reset to VDD_PIX; 10-90 % edge at most 120 ns, release at least 40 ns |
| TX | input | VDD | high: charge transfer from the photodiode; 10-90 % edge at most 55 ns |
| SEL | input | VDD_PIX | high: row selected; 10-90 % edge at most 260 ns |
| SHR | input | VDD_PIX | high: reset sample tracks the column, and the anti-eclipse clamp holds COL's floor; 10-90 % edge at most 35 ns |
| SHS | input | VDD_PIX | high: signal sample tracks the column; 10-90 % edge at most 35 ns |
| EN | input | VDD | high: output buffers on |
| PDN | analog | VDD_PIX | photodiode node of the pixel |
| OUTR | output | VDD | buffered reset sample |
| OUTS | output | VDD | buffered signal sample; the CDS output is OUTR - OUTS |

Group of eight (`raikol_group`, `spice/raikol_group.sp`: one `raikol_bias` and eight channels'
`raikol_sink`, `raikol_sh` and `raikol_buffers`; the pixels and column lines belong to the
pixel array above it):

| signal | direction | supply domain | description |
|---|---|---|---|
| VDD | supply | analog, 1.62-1.98 V | the sinks' clamp switches, the buffers' drain cascodes, the bias; a met3 track in each strip and a bus across the group, which abuts the next group's |
| VDD_PIX | supply | pixel, equal to VDD | the sample-and-holds' pull-ups and gate circuits, the drain cascodes' gates, the bias's floor replica |
| VSS | supply | ground | ground and substrate; met3 along both sides of every strip, so every strip boundary carries VSS |
| IREF | input | VDD | the group's own bias reference current, 5 uA into the bias; one line a group from the chip's reference |
| BIAS_EN | input | VDD | high: the group's bias on; low: every bias branch off, NB, NC and FLOOR at VSS |
| PRE | input | VDD | high: all eight columns precharged to VSS, a short pulse at wake |
| SHR | input | VDD_PIX | high: the eight reset samples track their columns and the clamps hold each column's floor; 10-90 % edge at most 35 ns |
| SHS | input | VDD_PIX | high: the eight signal samples track their columns; 10-90 % edge at most 35 ns |
| EN | input | VDD | high: the sixteen output followers on |
| COL1 .. COL8 | analog | VDD_PIX | column lines from the pixel array, one at each strip's top edge |
| OUTR1 .. OUTR8 | output | VDD | buffered reset samples, at the group's bottom edge |
| OUTS1 .. OUTS8 | output | VDD | buffered signal samples; column k's CDS output is OUTRk - OUTSk |

The pixel's row lines (RST_N, TX, SEL) do not enter the group. PRE, SHR, SHS and EN cross the
eight strips as lines that abut into the next group's; NB, NC and FLOOR stay inside the group.

Sequencer (`rtl/raikol_sequencer.sv`):

| signal | direction | supply domain | description |
|---|---|---|---|
| vddd | supply | digital, 1.62-1.98 V, independent of VDD | sequencer supply; at 0 V every control line sits low |
| clk | input | vddd | 20 MHz clock (50 ns cycle) |
| rst_n | input | vddd | low: reset, asserted at once and released on the clock; all outputs low |
| wake | input | vddd | high: wake and read rows; low: power-down; passes a two-flop synchroniser |
| bias_en, pre, tx, sel, shr, shs, en | output | vddd | to the channel's lines of the same names through kit buffers on vddd, then kit buffers on VDD (SEL's, SHR's and SHS's on VDD_PIX) |
| rst_pix | output | vddd | high: pixel reset; reaches RST_N (low) through the kit level shifter and `raikol_rowdrv` |
| ready | output | vddd | high: the ADC samples OUTR and OUTS |

All channel controls but RST_N are active high, so all lines at 0 V (RST_N at VDD_PIX) is the
power-down state, with no DC path. Every control reaches the channel at its supply whatever
vddd is: VDD_PIX for SEL, RST_N, SHR and SHS, VDD for the others. The edge limits come from
the lines of one side of a 960-column array (README, "Control-line edges"): SEL, RST_N and
TX are pixel row lines driven from both ends, SHR and SHS sample lines driven from one end.
The ADC must sample OUTR and OUTS while READY is high; its sampling capacitor may start from any
level in the output range.

## Operating sequence

![One row of the sequence, simulated](datasheet_sequence.png)

The timing diagram is drawn from the simulated lines at the channel (`wake.txt` of the channel
bench at tt: sequencer RTL in Icarus, kit drivers, extracted core, schematic pixel, column and
drivers); the generator measures each state's length on the waveform and stops if it differs
from the sequencer's parameters in `rtl/raikol_sequencer.sv` by more than 0.3 cycle. RST_N
rises slowly on purpose (its release is slowed by `raikol_rowdrv`), so the diagram times each
line from where it leaves its level. Source: the channel bench at tt in the signoff run of
commit aad9ff6.

One row, 45 cycles of 50 ns (2.25 us):

| state | cycles | lines high | purpose |
|---|---|---|---|
| RESET | 4 (RESET_CYCLES) | SEL, SHR; RST_N low | floating diffusion reset, reset sample tracks |
| SAMPLE_R | 10 (SAMPLE_R_CYCLES) | SEL, SHR | reset sample settles (the rising step) |
| GAP | 1 | SEL | TX never rises on SHR's hold edge |
| TRANSFER | 4 (TRANSFER_CYCLES) | SEL, TX, SHS | charge transfer, signal sample tracks (the falling step) |
| SAMPLE_S | 16 (SAMPLE_S_CYCLES) | SEL, SHS | signal sample settles |
| HOLD | 1 | SEL | the signal sample's hold edge completes at the far column before SEL falls and the ADC connects |
| READY | 8 (READY_CYCLES) | READY | the ADC samples OUTR and OUTS |
| IDLE | 1 | none | the ADC has opened before SHR closes again |

Wake-up, from wake rising:

| step | cycles | lines |
|---|---|---|
| synchroniser and registered outputs | 2 to 3, by the phase of wake | BIAS_EN and EN rise on the third clock edge after wake |
| precharge | 3 (PRE_CYCLES) | PRE high |
| photodiode empty | 4 (SHUTTER_CYCLES) | RST_N low and TX high together |
| bias wait, from BIAS_EN to the first row | 12 (BIAS_CYCLES, precharge and emptying included) | BIAS_EN, EN |
| first row to its signal-sample hold edge | 35 | as one row |

The first signal sample is held 2.48 us after wake rises (the wakeup row below). BIAS_EN and EN
stay high while wake is high; wake low returns every line to power-down.

## Key parameters

At the four sign-off corners tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C), ss_hot (1.62 V, 85 C)
and ff_hot (1.98 V, 85 C). "Extracted core" means the bias, sink, sample-and-hold and buffers
simulated from their extracted layout, with the pixel, column and drivers from schematics with
estimated wire loads; "schematic" means a bench that holds none of the core (the RST_N edge is
a property of the drivers alone); "model against extracted core" marks the rows that compare
the real-number model with the transistors, "RTL in Icarus" and "routed sequencer" the
sequencer's rows. signoff's tables
label every row "on the schematic" because part of the channel is a schematic. The mismatch set
runs on the same netlists as the corners (the samples' cell netlists hold the extracted core).
typ is the tt value; min and max span the corners, or the runs of the mismatch set. A limit
marked "own row" is the project's own, from its design review; "stretch" gates nothing.

The table is written by `doc/datasheet_plots.py` from the run's `spec/values.csv`, with the
limits from `signoff/raikol.toml` and its locked limits file; edit the generator, not the rows.

<!-- key parameters: begin -->
Generated by `doc/datasheet_plots.py` from spec/values.csv of the signoff run of signoff/raikol.toml in .ci/run on a clean clone, commit aad9ff6; do not edit between the markers.

| parameter | min | typ | max | unit | limit | tt | ss_cold | ss_hot | ff_hot | source |
|---|---|---|---|---|---|---|---|---|---|---|
| settling, worse edge, 400 mV column step to 1 mV | 0.694 | 0.706 | 0.790 | us | at most 1.5 | 0.706 | 0.728 | 0.790 | 0.694 | extracted core |
| settling, 40-run mismatch set at ss_cold | 0.685 |  | 0.782 | us | at most 1.5 |  |  |  |  | extracted core |
| CDS offset sigma, 40-run mismatch set at ss_cold |  | 1.40 |  | mV | at most 4 |  |  |  |  | extracted core |
| INL over a 400 mV floating-diffusion swing | 0.23 | 0.27 | 0.53 | mV | at most 8 | 0.27 | 0.53 | 0.23 | 0.23 | extracted core |
| INL, vddd at 1.62 V and at 1.98 V, the worse | 0.23 | 0.27 | 0.54 | mV | at most 8 (own row) | 0.27 | 0.54 | 0.23 | 0.23 | extracted core |
| CDS gain, whole channel with its sequencer | 0.697 | 0.716 | 0.726 | V/V | 0.5 to 1 | 0.716 | 0.702 | 0.697 | 0.726 | extracted core |
| CDS gain, vddd at the other end of its range | 0.697 | 0.716 | 0.726 | V/V | 0.5 to 1 (own row) | 0.716 | 0.702 | 0.697 | 0.726 | extracted core |
| wake-up, wake input to the first settled sample | 2.484 | 2.484 | 2.487 | us | at most 3 | 2.484 | 2.485 | 2.487 | 2.484 | extracted core |
| first row after wake against a long-window reference | -0.54 | -0.09 | -0.09 | mV | -1 to 1 (own row) | -0.09 | -0.10 | -0.54 | -0.11 | extracted core |
| ADC reads at 20, 50 and 90 % of its window, spread | 0.011 | 0.013 | 0.024 | mV | at most 1 (own row) | 0.013 | 0.011 | 0.024 | 0.015 | extracted core |
| ADC reads of the steady lit rows against the reference | 0.30 | 0.37 | 0.67 | mV | at most 1 (own row) | 0.37 | 0.30 | 0.67 | 0.49 | extracted core |
| active power, bench reference included |  | 74.9 |  | uW | at most 100 | 74.9 |  |  |  | extracted core |
| power-down current, analog supply |  | 9.10 |  | nA | at most 100 |  |  |  | 9.10 | extracted core |
| power-down current, vddd at 0 V | 0.23 | 0.38 | 10.88 | nA | at most 100 (own row) | 0.38 | 0.23 | 4.55 | 10.88 | extracted core |
| power-down current, analog supply, the channel's own budget |  | 9.10 |  | nA | at most 10 (own row) |  |  |  | 9.10 | extracted core |
| VDD_PIX current a column, VDD at 0 V, a row running | 3.87 | 4.21 | 15.81 | nA | at most 100 (own row) | 4.21 | 3.87 | 9.23 | 15.81 | extracted core |
| forward bias between the domains, VDD at 0 V, a row running | 0.092 | 0.106 | 0.117 | V | at most 0.3 (own row) | 0.106 | 0.094 | 0.092 | 0.117 | extracted core |
| forward bias between the domains, VDD_PIX at 0 V, a row running | 0.153 | 0.183 | 0.185 | V | at most 0.3 (own row) | 0.183 | 0.185 | 0.153 | 0.166 | extracted core |
| forward bias between the domains, either power-up order | 0.146 | 0.168 | 0.181 | V | at most 0.3 (own row) | 0.168 | 0.146 | 0.149 | 0.181 | extracted core |
| black sun: CDS with a sun of 1 nA to 1 uA above the frame without | 19.5 | 189.2 | 268.6 | mV | at least 0 (own row) | 189.2 | 81.2 | 19.5 | 268.6 | extracted core |
| anti-eclipse clamp's share of a normal reset sample | -0.135 | -0.037 | -0.030 | mV | -0.5 to 0.5 (own row) | -0.037 | -0.041 | -0.135 | -0.030 | extracted core |
| output noise, an estimate from .noise | 246 | 272 | 301 | uV rms | at most 400 (stretch) | 272 | 246 | 276 | 301 | extracted core |
| column time constant at the sink, 5 uA | 55.2 | 55.6 | 65.4 | ns | at most 80 (own row) | 55.6 | 55.2 | 65.4 | 56.9 | extracted core |
| group of eight: whole lit row, worst column's settling | 0.700 | 0.711 | 0.795 | us | at most 1.5 (own row) | 0.711 | 0.734 | 0.795 | 0.700 | extracted core |
| group of eight: wake-up to a first row settled in every column | 2.484 | 2.485 | 2.488 | us | at most 3 (own row) | 2.485 | 2.485 | 2.488 | 2.484 | extracted core |
| group of eight: active power a column, bias shared |  | 52.3 |  | uW | at most 100 (own row) | 52.3 |  |  |  | extracted core |
| group of eight: power-down current a column |  | 4.62 |  | nA | at most 100 (own row) |  |  |  | 4.62 | extracted core |
| group of eight: column current sigma against the group, 40-run mismatch set at each corner | 1.05 | 1.18 | 1.30 | % | at most 2 (own row) | 1.18 | 1.30 | 1.05 | 1.05 | extracted core |
| RST_N release edge, 10 to 90 % | 63.0 | 74.5 | 106.2 | ns | 40 to 120 (own row) | 74.5 | 106.2 | 106.0 | 63.0 | schematic |
| model's falling-step settling against the extracted transistors | 1.8 | 2.8 | 6.2 | % | at most 10 | 2.8 | 3.4 | 6.2 | 1.8 | model against extracted core |
| model's 64-level INL against the transistors' 12-frame INL | 0.04 | 0.19 | 0.24 | mV | at most 0.5 (own row) | 0.19 | 0.17 | 0.24 | 0.04 | model against extracted core |
| sequencer bench failures, around the model |  | 0 |  | count | at most 0 | 0 |  |  |  | RTL in Icarus, model at tt |
| sequencer outputs unknown after reset |  | 0 |  | count | at most 0 | 0 |  |  |  | RTL in Icarus |
| sequencer setup slack, slow and fast corners, 5 % derate |  | 23.25 |  | ns | at least 0 | 23.25 |  |  |  | routed sequencer, sky130hd |
| sequencer hold slack, slow and fast corners, 5 % derate |  | 0.15 |  | ns | at least 0 | 0.15 |  |  |  | routed sequencer, sky130hd |
| sequencer detailed-routing violations |  | 0 |  | count | at most 0 | 0 |  |  |  | routed sequencer, sky130hd |
| INL of the model's 64-level ramp | 0.28 | 0.46 | 0.70 | mV | none | 0.46 | 0.70 | 0.47 | 0.28 | model |
<!-- key parameters: end -->

Per-block rows of the drawn core (their own configurations, `signoff/raikol_bias.toml`,
`signoff/raikol_sink.toml`, `signoff/raikol_sh.toml` and `signoff/raikol_buffers.toml`,
extracted, worst of the four corners) are in the README.

## The group of eight

`raikol_group` joins one `raikol_bias` and eight strips of `raikol_sink`, `raikol_sh` and
`raikol_buffers`, each leaf exactly 13.0 um wide with its tracks on its top and bottom edges, so
that a strip's three leaves abut with no wire between them. Every second strip is mirrored, so
that neighbouring strips' like hold nodes face each other, and VSS runs along both sides of every
strip. The bias sits below the strips, behind a bus band that joins each strip's supply and
bias tracks to it; the outputs leave on met4 across the bias to the group's bottom edge.

![The group of eight](layout_raikol_group.png)

| part | width (um) | height (um) |
|---|---|---|
| raikol_sink | 13.0 | 18.71 |
| raikol_sh | 13.0 | 114.82 |
| raikol_buffers | 13.0 | 43.15 |
| strip | 13.0 | 176.7 |
| raikol_bias | 89.1 | 28.5 |
| raikol_group | 104.0 | 213.7 |

The group's figures, from the same `.ci/run` at commit aad9ff6 (tt / ss_cold / ss_hot / ff_hot):

| parameter | tt | ss_cold | ss_hot | ff_hot | unit | limit | source |
|---|---|---|---|---|---|---|---|
| whole lit row (eight columns falling 400 mV together), worst column's settling | 0.711 | 0.734 | 0.795 | 0.700 | us | at most 1.5 (own row) | extracted leaves, `signoff/raikol.toml` (array) |
| wake-up to a first row settled in every column | 2.485 | 2.485 | 2.488 | 2.484 | us | at most 3 (own row) | the same (array_wake) |
| active power a column, the bias's share included | 52.3 | | | | uW | at most 100 (own row) | the same |
| power-down current a column | | | | 4.62 | nA | at most 100 (own row) | the same |
| column current sigma against the group, 40-run mismatch set | 1.18 | 1.30 | 1.05 | 1.05 | % | at most 2 (own row) | extracted bias and sinks (column_spread) |
| crosstalk: a dark column's CDS move with its neighbour lit, per 400 mV | 0.0098 | 0.0079 | | 0.024 | mV | at most 0.5 (own row) | extracted group, `signoff/raikol_group.toml` |
| NB and NC to 0.5 % after BIAS_EN rises | 532 | 536 | 577 | 532 | ns | at most 600 (own row) | extracted bias, `signoff/raikol_bias.toml` |

Power and standby a column are the group's supply current over eight, with the bench's line
drivers counted whole in standby and by 8/960 of their draw when active. The single channel,
with a bias and a bench reference of its own, draws 74.9 uW at tt (active_power): sharing both
among eight saves 22.6 uW, 12.6 uA a column. The
bias draws 9.4 / 9.6 / 10.0 uA at ss_cold / ss_hot / ff_hot and 9.7 uA at tt, IREF included
(`signoff sim signoff/raikol.toml column_spread --samples 0` at aad9ff6, extracted bias), 1.2
uA a column. The README gives the scaling to 960 columns a side.

## Pixel supply

VDD_PIX feeds the pixel's reset and follower drains, the deselected rows' drains, the reset
pfet's n-well, the final stages of SEL, RST_N, SHR and SHS, the sample-and-hold's T-switch
pull-ups and their gate circuits, the gates of the drain cascode over the two output followers,
and the anti-eclipse clamp's floor reference (switched off while BIAS_EN is low); the gates of
the drain cascode draw no current from it. It equals VDD at every corner; the system may filter
it apart from VDD, since the floating diffusion follows it (through the
reset pfet's drain junction in its n-well and the follower's gate-drain overlap) and VDD
reaches the CDS output far less.

Rejection, from the `supply_step` bench in the signoff run named at the top (the extracted
core, with the pixel, column and drivers as schematics, the lines at their far-end edges). One
supply steps up 20 mV over 5 ns between the reset sample's and the signal sample's hold edges,
in a dark frame and in a lit frame (a 342 to 491 mV column step), with the other supply quiet;
the figure is the change of the CDS output (OUTR - OUTS on its 1 pF loads) against a pass
without a step, per volt of step.

| corner | VDD_PIX, dark frame | VDD_PIX, lit frame | VDD, worse frame | unit |
|---|---|---|---|---|
| tt | -0.064 | -0.032 | 0.0021 | V/V |
| ss_cold | -0.055 | -0.027 | 0.0020 | V/V |
| ss_hot | -0.064 | -0.029 | 0.0021 | V/V |
| ff_hot | -0.076 | -0.036 | 0.0023 | V/V |

A rise of VDD_PIX lowers the CDS output: the signal sample follows the floating diffusion's
share of the step, which the reset sample held before it. VDD's 20 mV step moves the output
0.040 to 0.047 mV (row review_vdd_step, at most 0.1 mV), and the same step after both holds at
most 0.016 mV.

Ripple budget. A ripple on VDD_PIX that differs between the two hold edges adds the same
offset to every column of a row: banding, visible well below the random noise of single
pixels. It is allowed a tenth of the 400 uV rms output-noise limit, 40 uV rms, at the worst
rejection above (0.076 V/V, ff_hot, dark frame). The hold edges are 21 cycles (1.05 us) apart
in the sequencer's row, so a tone of rms amplitude V at frequency f reaches the output as
2 x 0.076 x sin(pi f 1.05 us) x V rms over the rows:

| VDD_PIX ripple | allowed, rms |
|---|---|
| tone near 476 kHz (or its odd multiples), the worst | 0.26 mV |
| broadband, independent at the two hold edges | 0.37 mV |
| tone at 100 kHz | 0.81 mV |
| tone at 10 kHz | 8.0 mV |

Power-down and supply order (the `unpowered`, `unpowered_row` and `power_order` benches, the
same netlists):

- Every control input at 0 V, vddd at 0 V or on: with VDD at 0 V, VDD_PIX draws 0.15 to
  9.6 nA; with VDD_PIX at 0 V, VDD draws 0.06 to 1.3 nA (ss_cold to ff_hot, averaged over the
  last 50 ms of 100 ms; rows review_unpowered_vdd_pix and review_unpowered_vdd, at most
  100 nA). The largest forward bias at the end of those 100 ms, 0.31 V at tt, lies between two
  nodes of VDD_PIX's own domain: the column's starting charge draining through the natives
  into the pull-ups' n-well.
- With the sequencer running a wake-up and a row (every state, 50 us each) and VDD at 0 V,
  VDD_PIX draws at most 4.2 / 3.9 / 9.2 / 15.8 nA a column (tt / ss_cold / ss_hot / ff_hot,
  in RESET; row review_row_vdd_off_pixel, at most 100 nA), and no junction between the domains
  is forward-biased by more than 0.117 V; with VDD_PIX at 0 V instead, by more than 0.185 V
  (rows review_row_vdd_off_forward and review_row_pixel_off_forward, at most 0.3 V). The
  channel needs no supply order.
- Ramping VDD and VDD_PIX up over 1 us each, 2 us apart, in either order, forward-biases no
  junction between the domains by more than 0.168 / 0.146 / 0.149 / 0.181 V (row
  review_power_up_order, at most 0.3 V). Ramped down as fast, nodes held on their own
  capacitance (RST_N on its row-line load, the floating diffusion) discharge through their own
  well's junction, up to 0.59 V (ss_cold), whichever supply falls first.

## The real-number model

`model/raikol_model.sv` models the column with the pixel follower's EKV law (body effect and a
series resistance), the sink, the sample switches and hold capacitors, the output followers
and the floating diffusion with its kicks and its share of the column's swing. The model bench
fits its parameters to block runs at each corner on the same netlists, then runs it on the
readout bench's timing and on 64-level ramp records (the README gives its equations and the
split of the settling estimator's gap). Its settling agrees with the extracted core within
2.8 / 3.4 / 6.2 / 1.8 % at tt / ss_cold / ss_hot / ff_hot, its static CDS transfer within
0.023 / 0.036 / 0.038 / 0.025 mV, and its 64-level INL with the transistors' 10-frame INL
within 0.19 / 0.17 / 0.24 / 0.04 mV (model_linearity, at most 0.5 mV). Its rising step, whose reset it takes as instant, is
not compared. Source: model against extracted core; signoff run of signoff/raikol.toml, commit
aad9ff6.

## Plots

All plots are made by `doc/datasheet_plots.py`; each names its run and source in its footer.

### Settling

![Both settling edges at the worst corner](datasheet_settling.png)

The falling step is timed from TX rising, with the whole 400 mV still to come; the rising step
from RST_N falling. The vertical axis is the output's distance from its final value, linear
within the 1 mV band and logarithmic beyond. The corner is the one with the largest settle
value in the run. Source: extracted core; signoff run of signoff/raikol.toml, commit aad9ff6.

### CDS output and linearity

![CDS output and INL against the floating-diffusion signal](datasheet_linearity.png)

Ten frames at each corner from 0 to 405 mV of floating-diffusion signal, and the model's
64-level ramp at each corner (dashed); the lower panel is each frame's distance from the
corner's best-fit line (the INL row's measure). The model's ramp runs the linearity deck's
frame timing with its charge scaled so that the last frame's drop is 405 mV, as the deck scales
its light. Source: extracted core and model; signoff run of signoff/raikol.toml, commit
aad9ff6.

### Wake-up

![Wake-up: the sequencer's lines and the two outputs](datasheet_wakeup.png)

The lines as they reach the channel, and OUTR and OUTS on their 1 pF loads, from power-down
with the column starting at VDD. Row 0 is lit and row 1 dark. Source: extracted core; signoff
run of signoff/raikol.toml, commit aad9ff6.

### Offset

![Offset histogram of the mismatch set](datasheet_offset.png)

The dark-frame CDS offset (OUTR - OUTS) of the 40 runs of the mismatch set at ss_cold,
untrimmed. Source: extracted core with the kit's mismatch; signoff run of signoff/raikol.toml,
commit aad9ff6.

## Departure from the specification

The pixel follower is a regular-Vt nfet_01v8 (W 1.6, L 0.25) where the specification names an
nfet_01v8_lvt: under the lvt row select an lvt follower sags the pixel's gain by 18 to 24 % at
the top of the floating-diffusion range. The README gives the figures, and `doc/failures.md`
the attempts.

## How to reproduce

    make all                       # pinned Python environment, core layout, sequencer
    signoff run signoff/raikol.toml
    make datasheet DATASHEET_RUN="signoff run of signoff/raikol.toml, commit <hash>"

The sequencer's own benches and flow: `make sequencer` (its Icarus bench around the model and
its reset test) and `make flow` (the stock OpenROAD flow on sky130hd).

`make datasheet` runs `doc/datasheet_plots.py build/signoff/raikol doc`, which writes the five
`doc/datasheet_*.png` and the key-parameter table above. It stops with a message, and draws
nothing, when a file or a column it needs is missing or garbled, or when a waveform disagrees
with the run's values. Other targets: `make readout` (the readout bench at tt), `make
layout-plots` (the layout plots), `make test` (the Python tests, then every configuration).
