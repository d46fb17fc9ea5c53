# Raikol column readout

Raikol is a hard-macro column readout for a low-power CMOS image sensor on SKY130 (sky130A).
Its unit is a group of eight column channels at a 13 um pitch around one shared bias,
`raikol_group`, 104.0 x 213.7 um: a 6.5 um pixel array read from both ends gives each readout
side 13 um a column, and 960 columns a side are 120 groups. Each channel carries a 4T pixel's
floating-diffusion signal down a long column line to a cascoded current sink, stores the reset
and signal levels in a sample-and-hold, and drives them through two native source followers as
a correlated-double-sampled (CDS) differential output into a 1 pF ADC sampling load. A
SystemVerilog sequencer wakes the group from power-down and runs the readout. The main figure is
large-signal settling: a 400 mV column step settles to 1 mV at the buffer output within 1.5 us,
over corners and mismatch, from a 1.62 V supply, and so does a whole row of eight columns
falling together.

## The group of eight

```
          COL1   COL2   COL3   COL4   COL5   COL6   COL7   COL8    from the pixel array
           |      |      |      |      |      |      |      |
        +--v---+--v---+--v---+--v---+--v---+--v---+--v---+--v---+
 PRE ---| sink | sink | sink | sink | sink | sink | sink | sink |  18.7 um
 SHR ---|------+------+------+------+------+------+------+------|
 SHS ---| sh   |   sh | sh   |   sh | sh   |   sh | sh   |   sh | 114.8 um: 8 x 0.25 pF,
        | R  S | S  R | R  S | S  R | R  S | S  R | R  S | S  R |  R S S R S R R S
        |------+------+------+------+------+------+------+------|
 EN ----| buf  |  buf | buf  |  buf | buf  |  buf | buf  |  buf |  43.2 um
        +------+------+------+------+------+------+------+------+
         bus band: VDD VDD_PIX VSS BIAS_EN NB NC FLOOR              8.5 um
          +-----------------------------------------------+
 IREF --->| raikol_bias: reference switch and stack,      |         28.5 um
 BIAS_EN->| cascode bias, power-down clamps, floor replica|
          +-----------------------------------------------+
         OUTR1 OUTS1 ... OUTR8 OUTS8 on met4 across the bias, to the ADC
        |<-------------------- 8 x 13 um = 104 um ------------->|
```

Every per-column leaf is exactly 13.0 um wide with its tracks on its top and bottom edges, so a
channel's three leaves abut in a strip, 13.0 x 176.7 um, with no wire between them; every second
strip is mirrored (R S above: the hold node strapped along each side of the strip), so that
neighbouring strips' VS straps face each other and their VR straps face each other, and VSS
runs along both sides of every strip. One
`raikol_bias` serves the eight strips through NB, NC and FLOOR, and each group takes its own
5 uA IREF. The figures, from `.ci/run` on a clean clone at commit aad9ff6 (extracted leaves,
schematic pixels, columns and drivers; the crosstalk on the group extracted as one layout),
worst of tt, ss_cold, ss_hot and ff_hot unless a corner is named:

| parameter | one channel | group of eight | unit | limit |
|---|---|---|---|---|
| settling to 1 mV, 400 mV column step (the group: all eight columns at once, worst column) | 0.790 | 0.795 | us | at most 1.5 |
| wake-up from power-down to the first settled row (the group: every column settled) | 2.487 | 2.488 | us | at most 3 |
| active power a column at tt (the group: bias and reference shared by eight) | 74.9 | 52.3 | uW | at most 100 |
| power-down current a column at ff_hot | 9.10 | 4.62 | nA | at most 100 |
| CDS offset sigma, 40-run mismatch set at ss_cold | 1.40 | | mV | at most 4 |
| column current sigma against the group, 40-run sets at each corner | | 1.30 | % | at most 2 |
| crosstalk from a lit column to a dark neighbour's CDS, per 400 mV (tt, ss_cold, ff_hot) | | 0.024 | mV | at most 0.5 |
| size | 13.0 x 176.7 (strip) | 104.0 x 213.7 | um | 13 um pitch |

"The group at the pitch" below tells how the group is drawn and checked, and how it scales to
960 columns a side; "Key parameters" gives every row.

## Why

A column channel in a low-power sensor spends most of its current on one thing, moving the
column line fast enough. A large falling step is slew-limited by the column bias I_B, and only
the last part of it is a small-signal exponential. We size I_B from that large-signal budget
rather than from the small-signal time constant, which would give a bias too small for the
falling edge. The rising edge is driven by the pixel follower and is budgeted separately.

## How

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

Each block is one hand-written SPICE subcircuit in `spice/`, with the reason for each size
beside its device. `spice/raikol_channel.sp` joins the six leaves of one channel, with a bias
of its own; `spice/raikol_group.sp` joins one bias and eight channels' sink, sample-and-hold
and buffers. The sizing starts from the gm/ID table in `doc/gmid.md` (generated by
`raikol/gmid.py`) and from the settling estimator. The drawn leaves (raikol_bias, raikol_sink,
raikol_sh, raikol_buffers), a strip and the group are drawn by one gdstk script,
`layout/raikol_core.py`, and every bench simulates the leaves' extracted netlists. The pixel
and the column stay schematics with estimated wire loads, because they belong to the pixel
array.

### The group at the pitch

The bias of the single channel left its sink for `raikol_bias` (the reference input switch,
the reference stack of two mirror units under their cascodes, the cascode bias branch, the
enable inverters and power-down clamps, and the anti-eclipse clamp's floor replica on
VDD_PIX). `raikol_sink` keeps the column stack, the precharge and the clamp. The
single-channel benches run one channel with a `raikol_bias` of its own (`spice/raikol_channel.sp`)
and keep every row they had; the group's benches run one bias and eight channels.

- Strip. Each per-column leaf is exactly 13.0 um wide (rows review_pitch_width), with met3
  tracks at fixed places on its top and bottom edges: VSS along both sides (0 to 0.6 and 12.4
  to 13.0 um), VDD, NB, NC and FLOOR on the left, COL at the centre, VR and VS (OUTR and OUTS
  below the buffers) either side of it, VDD_PIX on the right. A leaf carries the tracks it does
  not use through (NB, NC, FLOOR and VDD under the sample-and-hold's VSS plate in met2), and
  PRE, SHR, SHS and EN cross each strip as 0.5 um met2 lines that abut into the row's lines.
- Hold array. One column of eight 10.4 x 11.64 um MIM units (250.5 fF each) in the order R S S
  R S R R S, VR's units strapped in met4 along one side and VS's along the other, each strap
  behind a VSS met4 shield where it passes the other node's units (design review R23). In the
  group every second strip is mirrored, so across a boundary VS faces VS and VR faces VR: the
  extracted group (`signoff extract signoff/raikol_group.toml raikol_group` at aad9ff6) couples
  10.9 fF VS to VS and 10.2 fF VR to VR across boundaries and nothing VR to VS. Within a strip
  VR couples 0.61 fF to VS.
- Dummies and COL (R18). Dummies are end fingers of the diffusion they protect, every terminal
  on one net so that LVS drops them (in the bias nine gated from VSS are listed as devices).
  COL runs at the strip's centre beside a VSS shield and over a VSS met2 plate: in the same
  extraction column 5 couples 0.04 fF to NB, 0.40 fF to NC and 0.33 fF to FLOOR, where
  the old sink's COL coupled 0.58 fF to NB, 1.94 fF to NC and 2.53 fF to the reference tail.
  0.36 fF of the 0.40 is COL's own contacts beside the cascode gates, inside the device.
- Group. Eight strips over an 8.5 um bus band that joins each strip's VDD, VDD_PIX, VSS, NB,
  NC and FLOOR tracks to the bias; VDD, VDD_PIX, VSS and BIAS_EN run the whole 104 um so that
  groups abut into continuous lines, while NB, NC and FLOOR stop short of the group's edges.
  The outputs and IREF leave on met4 across the bias to the bottom edge. The sink's SHR line
  joins the sample-and-hold's on met1 at the group's west edge.
- Checks. `signoff/raikol_group.toml` runs DRC (the kit's KLayout deck and Magic), LVS against
  `spice/raikol_group.sp`, extraction (capacitance only, so the coupling between strips is in
  the netlist) and the crosstalk row: on the extracted group, column 5 lit with the sequencer's
  order (`benches/crosstalk.sp`, one dark and one lit frame) moves its dark neighbours' CDS
  outputs by at most 0.0098 / 0.0079 / 0.024 mV per 400 mV at tt / ss_cold / ff_hot (row
  review_crosstalk, at most 0.5 mV; `.ci/run` at aad9ff6). Its planted fault
  (`tests/faults/group_unmirrored_strip.patch`, a deliberate test bug) leaves column 6's strip
  unmirrored, so column 5's VS strap faces column 6's held VR: DRC and LVS stay clean and the
  crosstalk row reads 3.26 / 2.88 / 3.69 mV and fails, so the fault is caught (the fault's run
  in the same `.ci/run`).
- Array benches in `signoff/raikol.toml`, at every corner with the sample lines at the
  interface table's edges: `array` (the readout bench's sequence on a group whose eight pixels
  take the same light: the whole lit row settles at the worst column in 0.711 / 0.734 / 0.795 /
  0.700 us, row review_array_settle), `array_wake` (the channel bench's wake-up under the
  sequencer on a group, with a reference channel: every column of the first lit row within 1
  mV of the reference at 2.485 / 2.485 / 2.488 / 2.484 us, row review_array_wake; 52.3 uW a
  column at tt, row review_array_power; 4.62 nA a column at ff_hot, row
  review_array_powerdown) and `column_spread` (a DC bench of the bias and eight sinks over a
  40-run mismatch set at each corner: column 4's current against the mean of the other seven,
  scaled by sqrt(7/8) to one column's sigma, 1.18 / 1.30 / 1.05 / 1.05 %, row
  review_column_spread, at most 2 %; design review R26). Eight columns without mismatch agree
  to 1e-9 %, so the row is a mismatch statistic. The systematic spread from the group's wiring
  is estimated on paper, not simulated: the group's extraction is capacitance only. NB and NC
  carry no DC current. The sample-and-holds' met3 VSS plates (13.0 x 100.9 um each) abut into
  one sheet across the group, about 0.05 ohm from side to side, so the eight column mirrors'
  sources differ by a few uV; the bias's mirror reaches that sheet through the bus band and each
  strip's two 0.6 um VSS tracks up the buffers (about 1.6 ohm a strip, carrying the buffers'
  20 uA down to the band, taking VSS to enter the group there), some 40 uV below it, which shifts all eight columns alike by about 0.06 % (gm/ID 15).
  Column to column, well under 0.01 %.
- Bias wake-up. `signoff/raikol_bias.toml` holds the extracted bias under eight column stacks'
  and sixteen buffer sinks' load: NB and NC reach 0.5 % of their final values 532 / 536 / 577 /
  532 ns after BIAS_EN rises, within the sequencer's 600 ns bias wait (row bias_wake; 4 % of
  margin at ss_hot). FLOOR settles in 793 to 899 ns, before the first reset sample's hold edge
  at about 1.3 us (printed).

Scaling on paper, 960 columns a side (120 groups):

- Bias. A group's bias draws 9.4 / 9.7 / 9.6 / 10.0 uA at ss_cold / tt / ss_hot / ff_hot, its
  5 uA IREF included (`signoff sim signoff/raikol.toml column_spread --samples 0` at aad9ff6,
  extracted bias): 1.2 uA a column, against 5 uA in the column stack and 20 uA in the two
  buffer sinks. A bias a column would cost 8.5 uA more a column, 8.2 mA a side.
- Reference lines. Each group takes its own IREF as a current, so a side needs 120 reference
  lines of 5 uA, 600 uA from the chip's reference (240 lines for a sensor read from both ends).
  BIAS_EN, PRE, SHR, SHS and EN are single lines along the side that the groups abut into.
- VSS along a side. At tt a column of a group draws 52.3 uW / 1.8 V = 29.1 uA (row
  review_array_power), so a side draws 27.9 mA spread along its 12,480 um. The chosen rail is
  met5 40 um wide over the groups (the strips use no met5), fed from both ends of the side:
  0.0275 ohm/sq x 12,480 / 40 = 8.58 ohm, and a current spread evenly and fed from both ends
  drops I R / 8 = 30 mV at the middle. Each group's mirror sits on its own VSS and its IREF
  arrives as a current, so every group's columns still carry 5 uA; the 30 mV moves the
  outputs in common mode, which the CDS and a differential ADC input reject, and takes 30 mV
  from the sink's headroom. The least headroom is at ss_cold, where the bottom of a 400 mV step
  sits at 0.31 V against the sink's compliance of 0.168 V (`signoff/raikol_sink.toml`), so
  0.11 V is left.

### The settling budget

`raikol/estimator.py` computes, for each corner and a range of I_B, the falling edge as a slew
at I_B/C down to an error of I_B/gm followed by an exponential with tau = C/gm, the same fall
with an exponential-law follower integrated (C de/dt = -I_B + I_SF(e)), and the rising edge as
the column pole, each through the sample switch and buffer poles. It also gives the Elmore
delay of driver, ladder and load. Its inputs g and C at the column bottom come from
`benches/column.sp` at each corner (3.9 to 4.4 pF, 67 to 81 uS at 5 uA, schematic pixel and
column). `make estimate` prints the table, of which the 5 uA rows are:

| corner | gm (uS) | tau (ns) | I_B/gm (mV) | fall, hard turn (us) | fall, exponential law (us) | rise (us) | simulated fall / rise (us) |
|---|---|---|---|---|---|---|---|
| tt | 76 | 54.7 | 66.2 | 0.505 | 0.572 | 0.340 | 0.713 / 0.431 |
| ss_cold | 81 | 54.3 | 61.4 | 0.523 | 0.594 | 0.342 | 0.734 / 0.432 |
| ss_hot | 67 | 64.4 | 74.9 | 0.557 | 0.630 | 0.395 | 0.798 / 0.481 |
| ff_hot | 69 | 56.0 | 72.2 | 0.494 | 0.559 | 0.345 | 0.702 / 0.436 |

The simulated figures are the readout bench's `settle_fall_us` and `settle_rise_us` in `signoff
run signoff/raikol.toml` in `.ci/run` at commit 075b372 (extracted core, schematic pixel and
column). The rising step's window is 1.6 us long (3 us before that commit), so its final value
is read earlier and the rise reads 5 to 10 ns longer than before. The
transistor step is timed from the rising edge of TX at the channel and carries the transfer
pulse, which the bench starts 60 ns after TX rises (when the slowest TX edge at the far column
has opened the transfer gate), and the transfer gate's kicks, which the estimate leaves out; the
falls run 24 to 27 % longer than the exponential-law estimate, some 55 ns of which is that
wait. Before the row-line edges the falls ran 13 to 19 % longer (the run of commit b66af40). The model bench (below) splits this gap:
most of it is the capacitance. The column bench reads g and C from the 1 MHz admittance at
the sink with the follower on, and there the line's 1.76 kohm in series with the follower's
conductance hides part of the far end's capacitance: with the follower off the same node holds
4.1 pF at tt, not 3.1, besides the 1.05 pF hold capacitor. With that C the estimator's
exponential-law fall is 0.672 us at tt against 0.656 us simulated in the run of b66af40 (0.713 us now, with the 60 ns wait for the light packet). We chose I_B = 5 uA: at 4 uA
the slowest estimated fall
grows by about a quarter, and 5 uA keeps active power at 70 % of its limit. The sample windows
are the slowest simulated figure plus 30 %: `python -m raikol.estimator --measured-fall-us
0.749 --measured-rise-us 0.470` asks for 13 cycles at 20 MHz for reset and reset sample and 20
for transfer and signal sample, and the sequencer uses 14 and 20.

### Readout sequence

The sequencer (`rtl/raikol_sequencer.sv`) runs on a 20 MHz clock. wake passes a two-flop
synchroniser, and reset is asserted at once and released on the clock. A row takes 45 cycles
(2.25 us):

| state | cycles | lines high | purpose |
|---|---|---|---|
| RESET | 4 | SEL, RST_N low, SHR | floating diffusion reset, reset sample tracks |
| SAMPLE_R | 10 | SEL, SHR | reset sample settles (the rising step) |
| GAP | 1 | SEL | TX never rises on SHR's hold edge |
| TRANSFER | 4 | SEL, TX, SHS | charge transfer, signal sample tracks (the falling step) |
| SAMPLE_S | 16 | SEL, SHS | signal sample settles |
| HOLD | 1 | SEL | the signal sample's slow hold edge completes at the far column before SEL falls and before the ADC connects (design review R15) |
| READY | 8 | READY | the ADC samples OUTR and OUTS (READY_CYCLES) |
| IDLE | 1 | none | the ADC has opened before SHR closes again |

After wake the sequencer pulses PRE for 3 cycles, empties the photodiode (reset and transfer
together for 4 cycles) and waits 12 cycles for the bias before the first row. BIAS_EN and EN
stay high while wake is high. The first signal sample is held 2.48 us after wake rises.

The `sequencer` bench (`tb/run_sequencer.sh`, Icarus) runs the sequencer with the real-number
model on its lines. It checks every state's length in cycles against the parameters, the order
of the controls (SHR and SHS apart; TX inside SEL but for the wake-up shutter; PRE only in the
wake-up; an idle cycle before each SHR and each TX; SEL falling one cycle after SHS), the dark and lit CDS, wake dropped in every
state, and wake edges at every 0.5 ns of the clock period: a wake edge reaches the outputs
two to three clock periods after it, and the sequence that follows is whole. Its reset test
counts outputs that are unknown in and after a reset, from power-up with every flop unknown and
from a running row, with wake high and low.

### The real-number model

`model/raikol_model.sv` is a real-number SystemVerilog model of the channel for Icarus, with the
sequencer's lines as its inputs. It reads like its equations:

- the column, C(v) dv/dt = I_SF(v_fd, v) - I_B(v) - I_switch, with C(v) a line in v;
- the pixel follower, the EKV law with the body effect,
  I_SF = 2 n beta U_T^2 ln^2(1 + exp((V_P(v_fd) - v_x) / 2 U_T)), solved with a series
  resistance R_s(v) = R_0 + 1 / (G_sel (V_on - v)) from its source v_x to the column bottom:
  the line and the row select in triode, whose resistance falls as the column falls;
- the sink, I_B(v) = I_B0 (1 + lambda x + lambda_2 x^2) (1 - exp(-v / v_knee)), x = v - v_ref;
- each sample switch a conductance that is a line in the column level, into its hold
  capacitor, with the step that opening the switch leaves on the held level, a parabola in it;
- each output follower the same law into its 1 pF load against its mirror sink;
- the floating diffusion: VDD in reset, the reset level after it, the transfer gate's kicks on
  TX's edges, the transfer's charge, and, while it floats, a share of the column's swing
  through the follower's gate-source capacitance.

`raikol/model_bench.py` is the command bench `model`. At each corner it runs the block decks of
`benches/model/` on the same netlists as every other bench (the core extracted): the pixel
follower swept against the column at FD levels 25 mV apart, the sink swept, the column's
capacitance (with the follower off and the bottom fed through 10 H) and the diffusion's share
of the column's swing at 1 MHz, the switches' conductance, hold capacitance and opening step,
the output followers' transfer with both outputs free and their sinks, and a dark frame for the
diffusion's reset level and kicks. It fits the laws (`raikol/model_fit.py`, scipy's bounded
least squares), writes `model.params`, runs the readout and linearity decks on the transistors,
then the model on the readout's timing with the same floating-diffusion step, and on 64-level
ramp records on the linearity deck's frames. The fits target what INL reads: the follower's law
is fitted to its source level against FD at the sink's current (in volts) as well as to log
current, G_sel and V_on to the swept drop across the row select and the line at that current,
and the output follower's law to its output against its hold level. The drop falls from 3.9
to 3.2 kohm over the swing at ss_hot; with one constant R_s the model kept the law's whole bow.
R_0 is then set so that the law's conductance at the signal level is the swept one, which
matters only for the falling step's tail. Before the ramp, the bench compares the model's
static CDS transfer with the transistors' swept one (static_difference_mv, the largest gap
after offset and gain are removed, and each slope's fall over the swing).

The command bench `model_bias` (`raikol/model_bias.py`) runs only the sink, kick and follower
decks and the fit of I_B, 23 s a corner, and holds row review_model_bias (the fitted I_B at
least 4 uA, the bias that the estimator rejects). The planted fault sink_mirror_unit_dropped
(one column mirror unit removed) is caught there (2.53 uA at tt) and on a transistor figure
(budget_column_tau).

From `signoff run signoff/raikol.toml` in `.ci/run` on a clean clone at commit 075b372 (the
model against the extracted core, schematic pixel, column and drivers):

| figure | tt | ss_cold | ss_hot | ff_hot | unit | limit |
|---|---|---|---|---|---|---|
| falling settle, transistors, from TX rising | 0.713 | 0.734 | 0.798 | 0.702 | us | |
| falling settle, model, same timing | 0.731 | 0.757 | 0.844 | 0.712 | us | |
| settle_error_pct | 2.5 | 3.1 | 5.7 | 1.4 | % | at most 10 |
| static CDS transfer, model against transistors, largest gap | 0.023 | 0.038 | 0.042 | 0.025 | mV | |
| static CDS slope's fall over the swing, model / transistors | 0.99 / 0.95 | 1.87 / 1.94 | 0.81 / 1.02 | 0.30 / 0.32 | % | |
| INL, transistors, 10 frames | 0.29 | 0.54 | 0.25 | 0.23 | mV | |
| INL, model, 64 levels | 0.46 | 0.70 | 0.47 | 0.28 | mV | |
| INL difference | 0.18 | 0.16 | 0.23 | 0.05 | mV | at most 0.5 (own row) |
| fitted I_B (model_bias) | 4.98 | 4.96 | 4.97 | 5.00 | uA | at least 4 (own row) |

Before the fit changed (design review R29) the model's INL was 0.66 to 1.00 mV, its CDS slope
fell 3.6 % over the swing against the transistors' 1.4 %, and model_linearity missed at ss_hot
(0.737 mV). The transistors' static INL at ss_hot (0.48 mV) is about twice their 10-frame INL
(0.25 mV); the cause has not been traced.

The fit's solver is scipy's `least_squares` (trust region reflective, pinned in
`requirements.txt`). The estimator's gap splits so (the model with its law swapped for the
estimator's exponential law, without the kicks, and read at the column and at the output): the
law -24 / -24 / -32 / -24 ns (the EKV law closes in faster than an exponential matched to the
same conductance), the downstream poles -4 / -5 / -6 / -3 ns (the buffer's gain of 0.85 shrinks
the error more than its pole and the switch's delay it), the transfer kicks +9 / +6 / +6 / +11
ns, and -18 / -23 / -46 / -10 ns remain between the model and the transistors. The model's
rising step, whose reset it takes as instant, is not compared. The model runs the sequencer
bench at its defaults, which are the tt block runs.

### Repairs from the second review

A second review with probe runs (`doc/design_review.rst`, R13 to R16, R19 to R22, R24, R25)
found cases that a sensor meets and no row covered. The repairs, with the rows that now hold
them (figures from `signoff run signoff/raikol.toml` at commit 3dcefb8, tt / ss_cold / ss_hot /
ff_hot):

- Black sun. Light strong enough to spill charge onto FD before the reset sample left the reset
  sample on a falling column, so a sun read dark. `raikol_sink` now holds an anti-eclipse clamp:
  four copies of the pixel follower that source current into COL from VDD through an lvt switch
  closed by SHR, their gate a margin below VDD_PIX from a floor reference on VDD_PIX biased from
  the sink's mirror. The margin grows with temperature, as R25's exp(-M / n U_T) rule asks. It
  is off during the signal sample and in power-down. The `blacksun` bench runs a full frame (400
  mV on FD) with 0, 1 nA, 10 nA, 100 nA and 1 uA drawn off FD from the end of reset: with each
  current the CDS output reads at least 65.0 / 53.0 / 23.2 / 79.0 mV above the same frame
  without overflow (row review_black_sun), and the floor sits 236 / 202 / 266 / 270 mV below the
  normal reset level. In a normal reset sample the clamp carries 6.6 / 7.5 / 20.4 / 7.8 nA and
  moves the held reset output -0.028 / -0.037 / -0.13 / -0.010 mV (row review_clamp_reset, at
  most 0.5 mV). Above 10 nA the reading falls again, by up to 61 mV at ss_hot, but stays above
  the frame without overflow.
- Control-line edges and the hold edge. Every control line now reaches the channel through the
  RC of its real line (below, "Control-line edges"). A HOLD cycle after the signal sample keeps
  SEL high and READY low while SHS's slow edge closes the far column's switch, and each
  T-switch's pull-up turns on only after its natives are off: the steady rows' ADC reads lie
  within 0.32 / 0.26 / 0.65 / 0.39 mV of a long-window reference and the first row within -0.09
  / -0.09 / -0.53 / -0.07 mV (rows review_adc_settled and review_first_row, at most 1 mV), and
  the pull-up turns on 47.7 / 68.7 / 68.5 / 42.9 ns after the natives are off (row
  review_break_before_make). The row grows to 45 cycles (2.25 us); wake-up is unchanged at 2.48
  to 2.49 us, since HOLD follows the first signal sample's hold edge.
- Pixel supply. The pixel's drains, the deselected rows, the reset pfet's n-well and the final
  stages of SEL, RST_N, SHR and SHS run from VDD_PIX, and a drain cascode on VDD_PIX over the
  output followers keeps VDD's step off the held VR. A 20 mV step on VDD between the hold edges
  with VDD_PIX quiet moves the CDS output 0.029 / 0.029 / 0.031 / 0.031 mV (row review_vdd_step,
  at most 0.1 mV); VDD_PIX's own rejection is -0.070 / -0.059 / -0.068 / -0.083 V/V (dark
  frame), and `doc/datasheet.md` ("Pixel supply") gives the ripple budget it implies. With
  either supply at 0 V in power-down the live one draws at most 22.4 nA (ff_hot), and neither
  power-up order forward-biases a junction between the domains by more than 0.042 V.
- Linearity timing. The linearity frames take the sequencer's order and counts, with the idle
  cycle and HOLD: INL 0.30 / 0.57 / 0.26 / 0.21 mV, where the race had given up to 1.29 mV, and
  the held reset output spreads 0.066 / 0.057 / 0.057 / 0.046 mV over the frames.
- The model's fault, the flow and the settling reader: see "The real-number model", the
  sequencer's paragraph under "Key parameters", and design review R21.

### Repairs from the third review

A third review with probe runs (`doc/design_review.rst`, R27 to R32) found a supply case that
back-drove the analog rail, a bench that stopped between its currents, a model that bowed three
times the channel, a fivefold rise in standby current and CI grown fourfold. Figures are from
`signoff run signoff/raikol.toml` in `.ci/run` on a clean clone at commit 075b372 (tt /
ss_cold / ss_hot / ff_hot, the core extracted, the pixel, column and drivers schematics) unless
another command is named.

- Supply off while awake. With VDD at 0 V and a row running on VDD_PIX, each T-switch
  pull-up's p+ drain, in VDD's n-well, conducted from the selected pixel's column through the
  open natives: 9 uA a column at tt, 33 uA at ff_hot. The pull-ups and their gate circuits now
  sit on VDD_PIX, the sample lines' own supply. The anti-eclipse floor reference draws from
  VDD_PIX through an hvt switch that only BIAS_EN closes (an enable complement on VDD_PIX holds
  it open whenever BIAS_EN is low, VDD on or off) and its tail is held at VSS meanwhile, so the
  clamp's gate no longer rises against the feed's drain in VDD's n-well. The `unpowered_row`
  bench drives a wake-up and a row through the bench drivers (power-down, WAKE, shutter, RESET,
  SAMPLE_R, GAP, TRANSFER, SAMPLE_S, HOLD, READY and IDLE, power-down, 50 us a state; 500 us
  gave the same worst state and bias) with VDD at 0 V and then VDD_PIX at 0 V, vddd on. With
  VDD off, VDD_PIX draws at most 4.2 / 3.9 / 9.3 / 15.8 nA a column, in RESET (row
  review_row_vdd_off_pixel, at most 100 nA), and no junction between the domains is forward
  of its well by more than 0.076 / 0.063 / 0.063 / 0.091 V (review_row_vdd_off_forward, at
  most 0.3 V); with VDD_PIX off, 0.226 / 0.228 / 0.193 / 0.205 V (review_row_pixel_off_forward).
  The power-up orders now also watch the clamp's gate against VDD, and reach 0.167 / 0.147 /
  0.150 / 0.182 V (review_power_up_order); before the floor reference's switch the clamp's gate
  read 0.315 V at ff_hot there. The channel needs no supply order.
- Black-sun bench. The bench photodiode was a 0.25 fF node, and the transient stopped between
  the decade currents. In `blacksun` it now carries the pixel's own 27.75 um2 junction; a sun
  fills it after the dark frame and its photocurrent spills onto FD from the end of reset, at 0
  and 1, 3, 10, 30, 100, 300 nA and 1 uA. Every frame reads at least 189.5 / 81.5 / 20.2 /
  268.9 mV above the same frame without the sun (row review_black_sun). The CDS output falls as
  the sun grows to about 30 nA, where the reset sample meets the clamp's floor, and then stays;
  the largest fall from one current to the next is 116 / 98 / 109 / 132 mV. The floor sits 238
  / 204 / 268 / 272 mV below the normal reset level; in a normal reset sample the clamp carries
  5.9 / 6.7 / 19.3 / 7.3 nA and moves the held reset output -0.029 / -0.036 / -0.132 / -0.010
  mV (review_clamp_reset). Over a 40-run mismatch set at ss_hot with a 100 nA sun (`make
  blacksun-mismatch` at commit ea070fe, the same circuits) the margin is 19.2 mV on average with
  a sigma of 10.8 mV, and its least is -2.27 mV: in one run of 40 the sun reads 2.3 mV below a
  full 400 mV frame. That run stands in `signoff/pending`; which devices set the spread is not
  yet split.
- Model linearity. The fits now target what INL reads ("The real-number model" above):
  model_linearity is met at every corner, 0.18 / 0.16 / 0.23 / 0.05 mV, where it missed at
  0.737 mV, with settle_error_pct 2.5 / 3.1 / 5.7 / 1.4 %.
- Standby current. The channel's power-down current at ff_hot had risen from 5.0 to 24.6 nA.
  `make powerdown-split` (every device's current at ff_hot, the `unpowered` bench's
  power-down, vddd at 0 V) named the four NAND pfets of the pull-ups' gate circuits, off with
  the whole supply across them, at 14.7 nA, and the floor reference at 0.18 nA. They are hvt
  now (W 1), and the line detectors lvt at L 0.25: the channel draws 9.07 nA at ff_hot (row
  powerdown_current, at most 100 nA, and row review_powerdown_budget, at most 10 nA), and 10.8
  nA with vddd at 0 V. The same split after the fix (schematic leaves): the bench's line drivers 6.07 nA (their
  final stages counted whole, though each serves 960 columns), the deselected rows 3.34 nA, the
  sample-and-hold 1.25 nA, the drain cascode 0.09 nA and the sink 0.06 nA.
- Offset. A split of the 40-run set with one device group's mismatch at a time (`make
  offset-split`, ss_cold, seeds 1 to 40, the extracted core; each instance outside the group
  given mult=1e12, which the kit's devices use only to scale their mismatch) gave the output
  followers 3.0 of the 3.06 mV sigma, their sinks 0.65 mV, and each of the second review's
  repairs under 0.04 mV. The rise from 2.74 to 3.06 mV came from the draws: the repairs added
  devices ahead of the followers in the netlist, so each seed lands on other devices, and over
  200 seeds the old channel's sigma is 2.63 mV. The followers are now W 40 (four fingers of W 10
  a side), and the 40-run set gives 1.69 mV (row offset_sigma, at most 4 mV). A set of 40 runs
  spreads by about 11 % from one set of draws to another: on the followers' branch, before the
  sample-and-hold's and the floor reference's devices changed the draws, it gave 2.05 mV.
- CI time. The model-bias fault reruns a short command bench, `model_bias` (23 s a corner),
  instead of the whole model bench at four corners (537 s). The readout's trial pass stops at
  the settled signal level, its rising window is 1.6 us, and its measured pass takes a 1 ns step
  (against 0.25 ns the offset moved 0.005 mV and the settling 0.4 ns at ss_cold); the
  linearity's trial pass runs three frames instead of twelve; the black-sun passes take a 2 ns
  step and the supply-step passes 1 ns (each against the finer step within 0.05 mV and 0.1 %).
  `.ci/run` on a clean clone with an empty HOME, timed by bash's `time` on this 8-core machine,
  took 25.1 minutes and 126 CPU-minutes before (as the third review measured it on the landed
  channel), and after it 10.8 minutes and 69.1 CPU-minutes (4,147 s of user and system time)
  at commit 075b372 and 12.0 minutes and 78.1 CPU-minutes (4,684 s) at commit e7ff2e6, which
  changed only docs and the datasheet generator; each ended SIGNOFF PASS for all four
  configurations. The aim of 60 CPU-minutes is missed by 9 to 18: in the first run the readout's 44 runs (40 of them the mismatch set) take about 16
  CPU-minutes, the model bench 11, the linearity's 12 runs 8 and the channel bench 7. On a
  2-core machine that would be 35 to 40 minutes if the runs share its cores evenly (estimated,
  not run), inside CI's 120.

## What

The datasheet: `doc/datasheet.md`, with every key parameter at each corner and the plots.

### Signal interface

The channel's (`raikol_channel`); the group's (`raikol_group`) is in `doc/datasheet.md`.

| signal | direction | supply domain | description |
|---|---|---|---|
| VDD | supply | analog, 1.62-1.98 V | channel supply: bias, sink, buffers |
| VDD_PIX | supply | pixel, equal to VDD | pixel supply: reset and follower drains, the deselected rows, the reset pfet's n-well, the final stages of SEL, RST_N, SHR and SHS, the sample-and-hold's T-switch pull-ups and their gate circuits, the anti-eclipse floor reference, the gates of the output followers' drain cascode; the system may filter it (`doc/datasheet.md`, "Pixel supply") |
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

All controls but RST_N are active high, so all lines at 0 V (RST_N at VDD_PIX) is the
power-down state with no DC path. Every control is driven to its domain's supply, not to the
sequencer's supply vddd: the sequencer's lines reach the channel through kit sky130_fd_sc_hd
buffers on vddd and then kit buffers powered from VDD, or from VDD_PIX for SEL, SHR and SHS
(`benches/common/drivers.sp`), and RST_N through the kit level shifter and the VDD_PIX-powered
final stage `spice/raikol_rowdrv.sp`, whose release edge is slowed so the reset pfet's channel
charge returns to VDD_PIX. With vddd anywhere in 1.62-1.98 V the channel works at either end of
VDD's range, and with vddd at 0 V every line sits low. The ADC must sample OUTR and OUTS while
READY is high; its sampling capacitor may start from any level in the output range.

#### Control-line edges

The edge limits in the table come from the lines that a sensor gives these controls. One side
of a 6.5 um pixel array read from both ends has 960 columns at 13 um, so a row line crosses
1,920 pixels, 12,480 um. SEL, RST_N and TX are met1 row lines 0.14 um wide at 0.28 um pitch in
the pixel, driven from both ends, so the slowest point is the middle, behind half a row:

- resistance: 0.125 ohm/sq x 6,240 um / 0.14 um = 5.57 kohm (typical; the kit's high corner
  0.139 ohm/sq, and +17 % at 85 C from its 3.2e-3/K, give 7.3 kohm at ss_hot);
- wire: 0.255 fF/um (area, fringe and 0.113 fF/um of sidewall to each neighbour at 0.14 um)
  x 6.5 um = 1.66 fF a pixel;
- gates a pixel: SEL a row select W 6 L 0.3 (1.8 um2, about 17 fF with its overlaps), RST_N a
  reset pfet W 0.42 L 1 (about 4 fF), TX a transfer gate W 0.42 L 0.5 (about 2.2 fF);
- half a row, 960 pixels: SEL 18 pF, RST_N 5.4 pF, TX 3.7 pF; a distributed RC line's open end
  rises 10-90 % in 0.90 RC, so SEL 90 ns, RST_N 27 ns and TX 19 ns at typical from the line
  alone.

SHR and SHS cross the readout row along the same 12,480 um on met2 2 um wide, driven from one
end: 0.125 ohm/sq x 12,480 / 2 = 780 ohm, and a column loads it with the two natives of a
T-switch (W 2 L 0.9, thick oxide, about 11 fF together), its pull-up's gate circuit (about 4
fF) and 13 um of wire (2 fF): 15.5 pF, 0.90 RC = 11 ns, and a kit buf_16's output adds about 5
ns.

The bench drivers (`benches/common/drivers.sp`) build each line as eight sections of the kit's
metal resistor, the wire capacitance and the kit devices whose gates the section crosses, and
put the channel at the far end. The `drivers` bench reads the edges there (`signoff sim
signoff/raikol.toml drivers`, schematic, tt / ss_cold / ss_hot / ff_hot): SEL 145 / 186 / 248 /
119 ns (a kit buf_8 on VDD_PIX at each end; the gate capacitance of the kit device in
inversion is larger than the estimate), RST_N release 74 / 106 / 106 / 63 ns (raikol_rowdrv at
each end), TX 29 / 37 / 50 / 23 ns (buf_8), SHR and SHS 24 / 31 / 32 / 21 ns (buf_16 on VDD_PIX). The
table's maxima sit just above the slowest corner, and rows review_edge_sel, review_edge_rst_n,
review_edge_tx, review_edge_shr and review_edge_shs hold the bench's lines to them. Every bench
that drives the channel through these drivers (readout, linearity, channel, supplies and the
block and model decks) sees these edges.

### Key parameters

From the signoff runs of `.ci/run` on a clean clone at commit aad9ff6, at the four sign-off
corners tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V,
85 C). The single channel's and the group's benches in `signoff/raikol.toml` simulate the drawn
leaves (bias, sink, sample-and-hold, buffers) from their extracted layouts and the pixel,
column and drivers (with the row and sample lines of "Control-line edges") from schematics with
estimated wire loads; signoff labels these rows "on the schematic" because part of the channel
is a schematic. The crosstalk row simulates the whole group extracted as one layout
(`signoff/raikol_group.toml`). Every figure here comes from transistors; the model's rows are in
the section above, the sequencer's and the flow's below, and `doc/datasheet.md` holds them all.
Typical is tt; a group row's figure is its worst column's, or a column's share of the group's.

| parameter | min | typ | max | unit | limit |
|---|---|---|---|---|---|
| settling, worse edge, 400 mV column step to 1 mV, from TX rising, one channel | 0.694 | 0.706 | 0.790 | us | at most 1.5 |
| settling, whole lit row of a group (eight columns fall 400 mV together), worst column | 0.700 | 0.711 | 0.795 | us | at most 1.5 (own row) |
| settling, 40-run mismatch set at ss_cold | 0.685 | | 0.782 | us | at most 1.5 |
| CDS offset sigma, 40-run mismatch set at ss_cold | | 1.40 | | mV | at most 4 |
| column current sigma against its group, 40-run mismatch set at each corner | 1.05 | 1.18 | 1.30 | % | at most 2 (own row) |
| crosstalk: a dark column's CDS move with its neighbour lit, per 400 mV (extracted group; tt, ss_cold, ff_hot) | 0.008 | 0.010 | 0.024 | mV | at most 0.5 (own row) |
| INL over a 400 mV floating-diffusion swing | 0.23 | 0.27 | 0.53 | mV | at most 8 |
| held reset output's spread over the linearity frames | 0.027 | 0.046 | 0.055 | mV | printed (R14) |
| CDS gain | 0.697 | 0.716 | 0.726 | V/V | 0.5 to 1.0 |
| wake-up, wake input to the first settled sample, one channel | 2.484 | 2.484 | 2.487 | us | at most 3 |
| wake-up of a group, to a first row settled in every column | 2.484 | 2.485 | 2.488 | us | at most 3 (own row) |
| first row after wake against a long-window reference | -0.54 | -0.09 | -0.09 | mV | -1 to 1 (own row) |
| steady rows' ADC reads against the long-window reference | 0.30 | 0.37 | 0.67 | mV | at most 1 (own row) |
| ADC reads at 20, 50 and 90 % of its window, spread | 0.011 | 0.013 | 0.024 | mV | at most 1 (own row) |
| active power at tt, one channel with its own bias, bench reference and 1/960 of the line drivers | | 74.9 | | uW | at most 100 |
| active power at tt a column of a group, the bias and reference shared by eight, 8/960 of the line drivers | | 52.3 | | uW | at most 100 (own row) |
| power-down current at ff_hot, analog supply, one channel | | 9.10 | | nA | at most 100; at most 10 (own row) |
| power-down current at ff_hot a column of a group (the bench's line drivers counted whole, over eight) | | 4.62 | | nA | at most 100 (own row) |
| power-down current with vddd at 0 V | 0.23 | 0.38 | 10.9 | nA | at most 100 (own row) |
| power-down current on the live supply, the other at 0 V | 0.06 | 0.26 | 9.57 | nA | at most 100 (own rows) |
| VDD_PIX current a column with VDD at 0 V, a row running, worst state | 3.87 | 4.21 | 15.8 | nA | at most 100 (own row) |
| forward bias between the domains, either supply at 0 V, a row running | 0.153 | 0.183 | 0.185 | V | at most 0.3 (own rows) |
| forward bias between the domains, either power-up order | 0.146 | 0.168 | 0.181 | V | at most 0.3 (own row) |
| CDS shift, 20 mV VDD step between the hold edges, VDD_PIX quiet | 0.040 | 0.042 | 0.047 | mV | at most 0.1 (own row) |
| VDD_PIX rejection between the hold edges (dark frame) | -0.076 | -0.064 | -0.055 | V/V | printed |
| black sun: CDS with a sun of 1 nA to 1 uA above the frame without | 19.5 | 189.2 | 268.6 | mV | at least 0 (own row) |
| clamp's share of a normal reset sample | -0.135 | -0.037 | -0.030 | mV | -0.5 to 0.5 (own row) |
| output noise, an estimate from .noise | 246 | 272 | 301 | uV rms | at most 400 (stretch) |
| column time constant at the sink, 5 uA | 55.2 | 55.6 | 65.4 | ns | at most 80 (own row) |
| RST_N release edge at the middle of the row, 10 to 90 % | 63.0 | 74.5 | 106.2 | ns | 40 to 120 (own row) |
| T-switch break before make (pull-up on after the natives are off) | 39.4 | 41.7 | 63.4 | ns | at least 1 (own row) |

Rows that are not met or not built yet are listed in `signoff/pending`, which CI prints. Every
row of the six configurations is met; the list holds one record outside CI, the black-sun
frame's 40-run mismatch set at ss_hot ("Repairs from the third review"). Each drawn leaf also
has a configuration of its own, `signoff/raikol_bias.toml`, `signoff/raikol_sink.toml`,
`signoff/raikol_sh.toml` and `signoff/raikol_buffers.toml`, with DRC, LVS and one row on the
leaf alone, and the per-column leaves rows on their width and height; the group has
`signoff/raikol_group.toml` (same commit, extracted):

| block | size (um) | area (um2) | row | worst over its corners (extracted) | limit |
|---|---|---|---|---|---|
| raikol_bias | 89.1 x 28.5 | 2,541 | NB and NC to 0.5 % after BIAS_EN rises, eight columns' load | 577 ns (ss_hot) | at most 600 ns (the sequencer's bias wait) |
| raikol_sink | 13.0 x 18.71 | 243 | output compliance (reset switch open, as in a signal sample) | 0.227 V (ff_hot) | at most 0.3 V |
| raikol_sh | 13.0 x 114.82 | 1,493 | held reset sample droop with COL at VSS, 2 us | 0.40 mV (ff_hot) | at most 1 mV |
| raikol_buffers | 13.0 x 43.15 | 561 | ADC kick-back settled to 1 mV | 57.5 ns (ss_hot) | at most 80 ns |
| raikol_group | 104.0 x 213.69 | 22,224 | crosstalk, one column lit, its dark neighbours' CDS (tt, ss_cold, ff_hot) | 0.024 mV (ff_hot) | at most 0.5 mV |

The width rows hold each per-column leaf at exactly 13.0 um and the group at 104.0 um; the
height rows hold the sink, sample-and-hold and buffers within 30, 130 and 45 um (a strip of at
most 205 um; it is 176.7) and the group within 240 um. Layout plots: `doc/layout_raikol_group.png`,
`doc/layout_strip.png`, `doc/layout_raikol_bias.png`, `doc/layout_raikol_sink.png`,
`doc/layout_raikol_sh.png`, `doc/layout_raikol_buffers.png` (made by `layout/plot_core.py`).

The sequencer, in the same run (commit aad9ff6): the `sequencer` bench reports 0 failures and
0 unknown outputs after reset; the stock OpenROAD flow on sky130hd (`flow/`, CORNERS = slow
fast, a 5 % derate, 20 MHz with the I/O budgets in `flow/raikol_sequencer.sdc`) reports
23.25 ns of setup slack, 0.151 ns of hold slack and no routing violation. wake and rst_n are
asynchronous inputs, a false path in the SDC: each reaches only its synchroniser's first flops
(design review R20); the SDC states a clock uncertainty of 0.3 ns for setup (0.1 ns of the
sensor clock's jitter and 0.2 ns of skew to the row logic) and 0.2 ns for hold. The kit's fast
library for this flow is sky130_fd_sc_hd__ff_n40C_1v95, at 1.95 V, while vddd reaches 1.98 V:
the fast corner's hold figure is read 30 mV below the supply's top, where cells are a little
slower, so the real hold margin at 1.98 V is slightly smaller than the one reported; no kit
library at 1.98 V exists to close that gap.

## Use

The project needs `signoff`, the sign-off command installed on the design machines, together
with ngspice, Icarus Verilog, Magic, Netgen, KLayout and the sky130A kit under `PDK_ROOT`. Only
a run whose last line is SIGNOFF PASS is signed off. The Makefile builds its own pinned Python
environment (`build/venv`, from `requirements.txt`), the core layout and the sequencer before
anything that needs them.

Main bench, the readout at the typical corner (about 40 s on one core, without the mismatch
set):

    make readout

The readout's 40-run mismatch set at ss_cold, which CI runs for the settling and offset rows,
is `make readout-mismatch`. The group's lit row at the typical corner (eight columns, about 3
minutes on one core) is `make array`, and the group's own configuration (DRC, LVS, extraction
and the crosstalk row on the extracted group) `make group`.

Tests (the Python tests, then `signoff run` on every configuration in `signoff/`):

    make test

Other targets: `make layout` (the core GDS under `build/gds`), `make layout-plots`, `make
estimate`, `make sequencer` (the sequencer's Icarus benches, under `build/sequencer`), `make flow`
(the stock OpenROAD flow, under `build/flow`), `make datasheet` (the datasheet's plots and table
from the last whole run), `make crossings` (each block's shortest bench at the crossings of the
supply, temperature and
passive ranges, outside CI; its record is `doc/crossings.md`, failures too), `make
blacksun-mismatch` (the black-sun frame with a 100 nA sun over a 40-run mismatch set at ss_hot,
`mismatch/raikol_blacksun.toml`, outside CI), `make offset-split` (each device group's share of
the offset sigma over the 40-run set) and `make powerdown-split` (the power-down current device
by device at ff_hot).
`.ci/run` installs the system packages it uses and calls `make test`; on a clean clone with an
empty HOME on 8 cores it took 15.6 minutes and 91.0 CPU-minutes (bash's `time`: 934 s wall,
5,368 s user, 92 s system) at commit 2bdee2e, and 16.0 minutes and 92.9 CPU-minutes at aad9ff6
(whose figures the docs quote; 2bdee2e's are the same), each ending SIGNOFF PASS for all six
configurations; at aad9ff6 the main configuration's rows took 678 s of it, its faults 89 s, the group's
run 103 s. On a machine of 2 cores the same CPU time is about 46 to 47 minutes, inside CI's 120.
The two runs before the group (commits 075b372 and e7ff2e6) took 69 and 78 CPU-minutes; the
group's benches and configurations add 15 to 24.

| folder | contents |
|---|---|
| `spice/` | one leaf subcircuit a file, the channel top and the group of eight |
| `benches/` | ngspice decks: readout, linearity, channel, the group's array, array_wake, column_spread and crosstalk, the bias's bias, supplies, unpowered, unpowered_row, supply_step, power_order, blacksun, noise, column, drivers, the block benches sink, sh and buffers, and the review benches pixel_transfer and overrange; `common/` holds the bench drivers, reference, photodiode model and the sequenced channel; `model/` the model bench's block decks |
| `rtl/`, `tb/` | the sequencer, its d_cosim wrapper, its self-checking bench around the model, its reset test and their script |
| `model/` | the real-number model of the channel and its benches on the transistor decks' timing |
| `flow/` | the sequencer's stock OpenROAD flow: configuration, SDC, script and report reader |
| `layout/` | the drawing script of the leaves, a strip and the group, and its plot generator |
| `raikol/` | settling estimator, settling and linearity measurements, gm/ID generator, the model and model-bias benches and their fits, the offset and power-down splits |
| `signoff/` | the configurations, the locked limits and the pending list |
| `crossings/` | the crossings configuration and its record generator |
| `mismatch/` | the black-sun mismatch set's configuration, outside CI |
| `tests/` | Python tests; `cases/` holds the generated test inputs and their generators; `faults/` the planted faults |
| `doc/` | datasheet and its plot generator, gm/ID table, design review table, failure notes, crossings record, layout plots |

## Departure from the specification

The pixel follower is a regular-Vt nfet_01v8 (W 1.6, L 0.25) where the specification names an
nfet_01v8_lvt. Under the lvt row select, an lvt follower at W/L 8 leaves the row select at the
edge of triode near the reset level, so dCOL/dFD sags 18 to 24 % and INL reaches 6.3 mV at
ff_hot, against 1.35 % and 1.3 mV here. An lvt follower at W/L 1 still sags 2.3 to 4.0 %, and
in strong inversion it gives the column a 101 to 132 ns time constant against the 80 ns budget.
The regular follower costs about 45 mV of column level at reset (0.695 against 0.738 V at
ss_cold), which still leaves 0.31 V for the sink (compliance 0.17 V there) at the bottom of a
400 mV step. The figures are from `signoff sim` runs of pixel_transfer, linearity, readout and
column at the four corners (schematic), recorded in `doc/failures.md`.

## Changes from the plan

- The pixel sits on a 6.5 um pitch with a 63 % fill factor; its area sum is in
  `spice/raikol_pixel.sp`. The floating-diffusion MIM (2.6 x 1.5 um, about 9 fF) sits over the
  reset well and the readout strip, clear of the photodiode.
- The column is 7,020 um of 0.5 um met2 (the kit's res_generic_m2, 1.76 kohm) with 0.785 pF of
  estimated wire load. The deselected rows' junctions are most of the 3.9 to 4.4 pF at the sink,
  well above the 0.5 pF first budgeted for them.
- Every control line, not only RST_N, reaches the channel at VDD. With SEL at vddd = 1.62 V
  and VDD = 1.98 V the row select capped the column and cds_gain fell to 0.497.
- The row has a HOLD cycle after the signal sample (45 cycles, 2.25 us): SEL falls one cycle
  after SHS and READY waits for it, because the sample lines' slow edges at the far column
  close the signal switch some 15 to 30 ns after the clock edge.
- The sample lines' final stages run from VDD_PIX as SEL's and RST_N's do, and the output
  followers' drains sit under a drain cascode whose gates are on VDD_PIX: with either on VDD,
  a VDD step between the hold edges moved the CDS output more than 0.1 mV.
- The anti-eclipse clamp sits in `raikol_sink` and its floor reference in `raikol_bias`, one a
  group of eight, with the reference and cascode bias. The single channel has a bias of its
  own.
- The hold capacitors are one column of eight 10.4 x 11.64 um units a channel (the plan's 11 x
  11 um), so that a unit's via3 rows fall on the 5 nm grid; the output followers' drain cascode
  is two fingers of W 10, one at the end of each follower row, where the plan had four of W 5.
- Each T-switch is two natives of W 2 / L 0.9; a hold-side native of W 4 leaked enough into a
  held level of 0.3 V at fast, 85 C and 1.62 V to move it 1.7 mV in the ADC window.
- Each T-switch's pull-up has its own gate circuit instead of sharing the natives' gate, and
  both sit on VDD_PIX, the sample lines' own supply. SHR and SHS reach the far column with 21
  to 32 ns edges, and a pull-up on the line itself pushed current through natives that still
  conducted. The pull-up now turns on only after the line has been low for a delay (40 to 90 ns
  after its 90 % point) and turns off as the line rises past 0.53 to 0.60 V; `benches/sh.sp`
  measures the margin on both hold edges and the pull-up's turn-off on the rising edge.
- The output followers are W 40 / L 0.9, four fingers of W 10 a side in two rows, twice the planned width:
  their threshold mismatch is nearly all of the CDS offset.
- The anti-eclipse floor reference draws from VDD_PIX through an hvt switch that BIAS_EN
  closes, through an enable complement on VDD_PIX, and its tail is held at VSS in power-down.
- Each buffer sink is four mirror units (10 uA), so a switched 1 pF ADC capacitor that starts
  from the far extreme settles within 20 % of the 400 ns READY window.
- A seventh leaf, `raikol_rowdrv`, is the VDD_PIX-powered final stage of RST_N, one at each end
  of a row. It is outside `raikol_channel`; the bench drivers give it its half row's line.
- The sequencer empties the photodiode (reset and transfer together for 4 cycles) during the
  bias wait, so the first row starts from the same photodiode state as one after a dark row.
- The photodiode is a bench charge model (`benches/common/photodiode.sp`): a small kit
  junction on PD and a bench current that hands the signal charge over through TX. It lags by a
  few mV from frame to frame, so the channel bench judges each row against a reference frame
  scaled to that row's own FD signal. Where the photodiode fills and spills (the black-sun
  bench) or TX falls with VDD_PIX at 0 V (`unpowered_row`), it carries the pixel's own 27.75 um2
  junction instead, as the kit's native-region junction: the p-well junction model of that area
  stalls the transient near 0 V.
