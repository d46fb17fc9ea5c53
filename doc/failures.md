# Design failures

Each note gives what failed, its cause and the fix.

## Pixel and column
- dCOL/dFD sagged 18.5 % over the top of the floating-diffusion range with the planned lvt
  follower and lvt row select. Both run near weak inversion at 5 uA with the same threshold,
  so with FD at VDD the row select sits at the edge of triode. A row select four times wider
  still gave 5.5 %. Fix: a regular-Vt follower (W 2, L 0.25) under the lvt row select, 1.1 %.
- A row select at L 0.15 gave 4 to 5 %: the short-channel halo raises its threshold. Fix: L 0.25.
- At ss_hot the regular follower (W 2, L 0.25) under the 6 / 0.25 row select sagged 2.06 %.
  Hot, the row select's triode resistance rises while its overdrive stays small, and its
  drop grows from 3 to 6 mV over the top 200 mV of FD. Fix: a follower of W/L 6.4 (W 1.6,
  L 0.25) under a row select of L 0.3, 1.35 % at ss_hot. The column level at reset at ss_cold
  falls from 0.709 to 0.695 V, and the bottom of a 400 mV step stays at 0.31 V.
- The column assumed a 3 um pitch, which a pixel with a 6 um row select cannot have, and took
  the coupling to its neighbours at 50 aF/um where the kit's rule gives 83 aF/um at 0.3 um.
  Fix: a 6.5 um pitch whose area sum stands in the pixel file, and a column rescaled to it
  (1.76 kohm and 0.785 pF of wire, the load from the kit's Magic rules on one row of the
  pixel's wiring). The FD MIM moved over the reset well and the readout strip.
- A row select split into two fingers of 3 um, to shrink the pitch, sagged 2.38 % at ss_hot
  against 2.06 % for one finger of 6 um (pixel_transfer, old sizes). Fix: one finger across
  the pixel.
- The two lvt followers of the plan, each under a row select of at least three times its
  W/L, against the chosen one, on the rescaled column (schematic, ranges over tt, ss_cold,
  ss_hot and ff_hot):

  | follower (row select) | slope deviation (%) | column at reset, ss_cold (V) | INL (mV) | settling (us) | column tau (ns) |
  |---|---|---|---|---|---|
  | lvt 2 / 0.25, W/L 8 (lvt 6 / 0.25) | 18.0 to 23.9 | 0.818 | 2.85 to 6.29 | 0.617 to 0.722 | 50 to 62 |
  | lvt 0.5 / 0.5, W/L 1 (lvt 6 / 0.3) | 2.31 to 3.97 | 0.738 | 0.40 to 1.16 | 0.848 to 1.071 | 101 to 132 |
  | nfet_01v8 1.6 / 0.25, W/L 6.4 (lvt 6 / 0.3), chosen | 0.85 to 1.35 | 0.695 | 0.65 to 1.61 | 0.630 to 0.737 | 54 to 64 |

  The lvt follower at W/L 8 misses the 2 % row by ten times. The one at W/L 1 runs in strong
  inversion, so it misses the 2 % row and the 80 ns column time constant, and settles in
  1.07 us at ss_hot. Fix: the regular-Vt follower, which meets every row.
- The reset release kicked FD about 0.1 V above VDD, with C_FD only 2.3 fF from the devices.
  Fix: a 2 x 2 um MIM on FD; the kick now leaves FD 23 to 30 mV above VDD, about one thermal
  voltage, where it stays through both samples and cancels in CDS.
- A photodiode modelled as a plain junction crept up through TX's subthreshold tail after each
  transfer, giving a dark frame about 30 mV of false signal. Fix: the bench hands the signal
  charge over through TX while it is open, and the PD junction is small.
- The first transfer after power-down emptied FD to 0.03 V, because PD starts at 0 V. Fix: the
  sequencer empties the photodiode during the bias wait.
- With a 1 x 1 um PD junction the first row at ff_hot read 1.1 mV off the steady rows (wake-up
  4.05 us): at 1.98 V TX stays in triode at the signal level, so PD shares charge with FD and
  its state depends on the frame before. Fix: a 0.5 x 0.5 um junction, 0.72 mV.

## Sink
- The IREF input switch, an nfet_01v8 W 2 / L 0.15 with its source at NB (0.72 V at ss_cold),
  was pushed to the edge of saturation by body effect; across mismatch its drop ranged 0.05 to
  0.37 V and ate the bench mirror's headroom. Fix: nfet_01v8_lvt W 4 / L 0.5, about 10 mV.
- The buffer sinks first used a W 2 / L 4 placeholder that did not track the sink's mirror.
  Fix: two W 3 / L 2 units, the sink's own mirror unit.

## Anti-eclipse clamp (design review R13, R25)
- A clamp with its gate on VDD_PIX and its floor set by a narrow device (W 0.42, L 1.2 to 2)
  tracked the follower over corners, but at its floor it ran in strong inversion: at the
  nominal reset level, 0.17 to 0.26 V above the floor, it still sourced 0.6 to 1.0 uA (DC
  probe, ss_cold). Fix: the clamp is wide, four
  pixel followers in weak inversion at I_B, and its gate sits a margin below VDD_PIX.
- The first floor reference, W 0.42 / L 3 in strong inversion against a diode of W 4 / L 3,
  put the floor 0.232 V under the reset level at ss_cold, 0.276 V at ss_hot and 0.235 V at
  ff_hot: the overdrive shrinks at ff (mobility), and the two widths' thresholds differ with
  the corner. At ss_cold the black-sun frame with 100 nA read 1.5 mV under the frame without
  overflow (against a 400 mV column step). Fix: the diode in fingers of the reference's own
  W 0.42 / L 1, and most of the margin from a weak-inversion density ratio of ~600: 0.201,
  0.261 and 0.273 V.
- A regular nfet of W 0.42 / L 0.15 as the clamp's switch left the clamp 0.1 V of drain-source
  voltage while it held I_B at ss_cold (the switch's threshold with its source at 0.6 V). Fix:
  an lvt switch of the same size, 0.22 V.
- With the bench's full frame a 400 mV column step (334 mV at the output), the black-sun frame
  at ss_hot read 38.6 mV under it (floor 0.264 V under the reset level, before the lvt
  switch): a column at VSS brings the signal output only to 0.15 V by the ADC's read, where
  the buffer's sink leaves saturation, so a reset sample clamped that far down cannot make it
  up. Against the full frame of design review R13 and of
  the over-range bench, 400 mV on FD (280 mV at the output), it reads 19 mV above. Open: a
  margin below 0.23 V at 85 C would meet the stricter frame, but a pixel 5 sigma low would
  then draw more than 35 nA from the clamp.
- The black-sun bench first ran under the sequencer (d_cosim): the co-simulator does not come
  back after ngspice's reset, so every pass after the first ran without controls. Fix: the
  bench drives the sequencer's order from PWL sources, as the readout bench does.
- An ideal overflow source of 100 nA pulled FD below VSS until the transfer gate's junction
  conducted, and the transient stopped (time step too small at the photodiode). Fix: the
  overflow stops as FD nears a full photodiode's level, 0.1 V.
- The clamp's current read from the VDD supply between the dark frame's reset and signal
  samples came out 0.43 uA: the signal hold node started from the operating point near VSS,
  and one output buffer's sink stood out of saturation through the reset sample. Fix: the
  measured frame's reset sample against the dark frame's signal sample, each with both hold
  nodes at dark levels; in schematic runs this read 0.6 to 2.2 nA above the clamp's own drain
  current (3.8 to 5.5 nA).
- The pixel transfer and sink benches held SHR high, so the clamp held the column at its floor
  under the top of the signal range and sourced current into the sink's sweep. Fix: SHR low,
  as while a signal is read. With SHR low the sink's compliance at ff_hot reads 0.227 V
  instead of 0.210 V: the reset T-switch's pull-up feeds the column through its open native as
  the column nears VSS, as it does in every signal sample.

## Sample-and-hold
- An L 0.5 native leaks about 24 nA/um at ff_hot with its source at 0.5 V (about 100 mV/us on
  1 pF) and conducts 50 uA/um at Vgs = 0. Fix: L 0.9 on both natives of each T-switch.
- Without the middle-node pull-up, VR drooped 415 mV in 2 us at tt with COL at VSS. Fix: the
  pfet pull-up while the switch is open.
- At fast, 85 C and 1.62 V (`make crossings`, buffers bench, schematic) the held signal sample
  at 0.30 V rose 1.74 mV over the 400 ns ADC window, so OUTS came within 1 mV of its value at
  the window's end only 116 ns after the sampling switch closed, against 80 ns. The buffer
  itself follows its input to 1 mV in about 60 ns. The cause is subthreshold leakage of the
  hold-side native of the signal T-switch, with its gate at 0 V and its middle node pulled to
  VDD, about 4.5 nA at that level. It falls about tenfold for each 70 mV of held level. Fix:
  hold-side natives of W 2 instead of W 4 on both switches, 55 ns at that crossing; the track
  time constant at ss_hot grows from 6.7 to 9.0 ns and settling is unchanged (0.753 us).
- With each pull-up's gate on the sample line, a slow line edge turned the pull-up on while
  the natives still conducted: with a 20 ns edge (ff, 85 C, 1.98 V, held level 0.3 V,
  schematic) the held sample jumped 26 mV at the hold edge. Fix: the pull-up's gate comes from
  a local circuit on VDD that turns it on only after the line has been low for a delay (break
  before make), -4.9 mV in the same case.
- A first delay of an L 8 limiter into the next gate alone (about 15 fF) turned the pull-up
  on 4.3 ns before the natives were off at ff, 85 C, 1.98 V, with a held level of 0.3 V and a
  20 ns edge: there the natives conduct until the line is within 0.1 V of VSS. Fix: an L 6
  limiter into 0.1 pF of MOS gate, 13 ns to spare in that case and 43 to 68 ns in the sh bench.
- With the delay node driving the pull-up's gate through an inverter, the opening edge had to
  discharge the 0.1 pF first, so the pull-up still turned off only near VDD - |Vtp| and pushed
  45 to 83 fC into the opening natives (held level 0.3 V, 20 ns edge). Fix: the gate is the
  NAND of the delay node and a fast lvt line detector, which turns the pull-up off at 0.50 to
  0.62 V on the line: 17 to 34 fC.

## Control and benches
- The RST_N final stage with a pfet of L 6 released in 200 to 350 ns. Fix: L 2, 45 to 115 ns.
- The sequencer ran about 1.5 times fast in the channel bench: the clock's adc_bridge had a gap
  between its thresholds, and Icarus counted 0 to X and X to 1 as two rising edges. Fix: equal
  thresholds.
- The channel bench read the CDS output 50 ns after the hold edge, on the next row's
  reset-sample edge, and saw up to 2.3 mV of error. Fix: read at 45 ns, at the end of the
  ready cycle.
- A fixed light gave a 343 mV column step at ss_cold and 495 mV at ff_hot. Fix: the readout and
  linearity benches run once with a trial light and again with it scaled to the target step.
- Handing the charge over for 100 ns inside TX added 0.1 us to the falling step. Fix: 20 ns.
- The column bench read a negative capacitance below 100 kHz, where the resistor holding FD
  stops it following the column. Fix: read g and C at 1 MHz.
- With SEL, TX, SHR, SHS and the bias lines driven from vddd, VDD at 1.98 V and vddd at
  1.62 V (ff_hot, `supplies` bench) gave cds_gain 0.497 and OUTR 0.92 V instead of 1.05 V: the
  row select's gate at 1.62 V capped the column. Fix: every line reaches the channel through a
  kit buffer powered from VDD (0.735 with the same supplies). Its hvt input stage stays off at
  a 0.36 V supply difference, and with vddd at 0 V every line sits low (5.1 nA at ff_hot).
- The RST_N release edge took 119.97 ns at ss_hot against the 120 ns row, once ss_hot became a
  sign-off corner. Fix: the final pfet at W 0.45 instead of 0.42, 42.6 to 110 ns.
- With TX rising on the reset sample's hold edge the dark offset at ss_cold moved 0.3 mV with
  the time step. Fix: one idle cycle between SHR falling and TX rising; the offset then moved
  0.012 mV between 2, 1, 0.5 and 0.2 ns steps (0.993 to 1.005 mV).
- The bench photodiode lags: at tt a lit row after a dark one carried 2.5 mV less FD signal
  than one after the wake-up shutter, which read as 1.7 mV of CDS error against the reference
  frame. Fix: the channel bench scales the reference's CDS to each row's own FD signal.
- The sequencer bench's first wake-phase sweep reported a late start for the wake edge at
  25 ns, on the falling clock edge where the checker samples: the checker read the new wake
  level before the process that records the edge's time had run. Fix: the checker keeps the
  wake level together with the edge's time.

## Supplies
- With VDD_PIX quiet, a 20 mV VDD step between the two hold edges moved the CDS output by
  0.19 mV in a dark frame and 0.35 mV in a lit one at tt (0.41 mV at ff_hot), against 0.1 mV
  (supply_step). Taking one part at a time onto a quiet copy of VDD in the bench's deck (tt,
  dark / lit): the output followers' drains 0.12 / 0.25 mV, the SHR and SHS final stages
  0.06 / 0.09 mV, the bench reference's mirror 0.01 mV; the sink and the sample-and-hold's
  own VDD nothing. The followers' gate-drain overlap carries the step into VR, which is held,
  while VS still tracks (0.12 mV on 1.05 pF is about 6 fF); a lit frame adds the followers'
  drain conductance at two output levels, which a step after both holds also showed
  (0.14 mV). The SHS line's high level sets the hold-side native's channel charge at the
  hold edge. Fix: a drain cascode over both followers in raikol_buffers, with its gates on
  VDD_PIX: 0.11 to 0.14 mV, worse of dark and lit, at the four corners. With the SHR and SHS
  final stages on VDD_PIX as well, in a copy of the deck, 0.026 to 0.031 mV; that change to
  the bench drivers is still to be made.
- The first drain cascode, lvt W 20 / L 0.5, left the followers' drains one body-affected lvt
  Vgs below VDD_PIX: 0.90 V at ss_cold and 1.32 V at ff_hot, leaving the followers 0.38 and
  0.30 V of Vds at the reset level, and the outputs 28 to 30 mV lower. A native at L 0.5 sat in triode at
  ff_hot (drains within 16 mV of VDD, 0.91 V/V of VDD through). Fix: natives W 20 / L 0.9, the
  followers' own device: drains 1.30 V (ss_cold) to 1.74 V (ff_hot), VDD through at
  0.056 to 0.067 V/V in a DC probe.
- With either supply at 0 V, a power-down window of 100 to 200 us, while the column line was
  still falling from VDD, read 1.1 nA on VDD (VDD_PIX at 0 V, ff_hot) against 6.5 nA once the
  column had settled. Fix: each pass runs 100 ms and averages the last 50 ms (the hot corners
  settle; cold, the currents stay below 0.2 nA).

## Model
- The first model settled 17 % faster than the transistors at tt (0.543 against 0.656 us). Its
  column capacitance came from the 1 MHz admittance at the column bottom with the follower on:
  the line's 1.76 kohm in series with the follower's conductance hid about a quarter of the
  capacitance at the far end, 3.1 pF where the transistors' slew shows 3.9 pF besides the hold
  capacitor. Fix: the capacitance is read with the follower off and the bottom fed through
  10 H.
- The floating diffusion is left floating after the transfer and follows the column through
  the follower's gate-source capacitance, 12 % of the column's swing at tt. The model without
  it had too much conductance in the tail. Fix: the share is read at 1 MHz in the same block
  run and the model moves the diffusion with the column.
- An EKV law with a constant slope factor makes the follower's transfer a straight line: the
  model's INL was 0.014 mV against the transistors' 0.88 mV. Fix: the EKV pinch-off voltage
  with the body effect (gamma, phi), which gives 0.81 mV.
- The first kick run had no photodiode reset, so the transfer gate opened onto an empty
  photodiode and read a -31 mV step as a kick. Fix: the run opens the transfer gate with the
  reset first, as the wake-up does.
- The exponential-law variant ran to not-a-number at power-up, where the law gives amperes.
  Fix: it is capped at ten times the sink current, above anything the falling edge needs.
- A fixed 0.1 ns step took four minutes for the 64-level ramp. Fix: steps that adapt between
  0.1 and 1 ns so that no node moves more than 0.5 mV in one: 20 s.

## Layout
- Gate contacts 0.19 um from the diffusion broke Magic's rule of 0.235 um from a poly contact to
  p+ diffusion on the pfets. Fix: every gate contact 0.32 um from its diffusion.
- NPC drawn only over the centres of the gate contacts left the outer contacts of long gates
  without it, and LVS read them as open. Fix: NPC over the contacts' full extent.
- With met4 over the whole of each MIM unit, Magic counted its overlap with the met3 plate
  under the MIM: 61 fF on each hold node and 7.4 fF from VR to VS. Fix: each top plate reached
  through a met4 cross of single via3 rows, and tracks only as long as their straps need.
- Each hold node's met5 bridge over the other node's line added 0.6 fF from VR to VS, and each
  strap beside a unit of the other node 0.2 fF. With 2.5 fF in all, the readout bench at tt
  read 2.4 mV of CDS offset on the extracted core against 1.1 mV on the schematic. Fix: straps
  with no crossing, VSS met4 shields where a strap passes the other node's units, and the
  buffers' VSS gate track between their VR and VS tracks: 0.57 fF in all, 1.5 mV.
- Once the pull-up turned on after the hold edge, its 1 V step on MIDR reached VR through
  0.39 fF of wiring: the readout bench's dark drift rose from 0.33 to 0.72 mV at ff_hot (limit
  1 mV). The MIDR track ran above VR's contact column and via stack. Fix: VR's track nearest
  the natives, then VSS, COL and MIDR: 0.21 fF and 0.54 mV.
- The delay node's MOS capacitor as two L 4 fingers made the switch's nfet row 15 um wide,
  more than the 13 um column pitch. Fix: fingers of W 3, L 2.
- With the VS half drawn as the VR half turned about the centre, a slip in the strapping
  appeared in both halves at once and left four units on each node, so LVS could not see it.
  Fix: the units come from an explicit pattern, and each node is strapped from it by the same
  code on its own, turned, canvas.

## Control lines (second review)
- With the benches' lines given the RC of a real row (SEL, RST_N, TX) and sample line (SHR,
  SHS), the channel bench at tt stopped with "timestep too small" at the photodiode node. The
  bench's light packet starts 5 ns after the sequencer's TX edge, and at the far column TX
  was still low: the photodiode model drew its current out of a closed node and forward-biased
  its junction. Fix: the packet starts 60 ns after TX rises, where the slowest TX edge (50 ns,
  ss_hot) has opened the transfer gate, in every bench.
- The same run read 145 uW (tt) of active power against 70: the bench's line drivers charge a
  whole half row's and sample line's capacitance, which 960 columns share. Fix: the lines'
  final stages draw through their own 0 V sources in the bench drivers, and the channel bench
  counts 1/960 of them.
- The first rowdrv for the half row (pfet W 7 L 1) released RST_N in 41.7 ns at ff_hot, at
  the edge of review_reset_release's 40 ns. Fix: W 4, 63 to 106 ns over the corners.
- With the slow sample-line edges, review_adc_settled read 1.19 mV at ss_cold and 1.59 mV at
  tt, and review_first_row -1.08 mV at tt (limits 1 mV). A copy of the bench with the sample
  lines driven straight by their buffers, and the row lines still slow, read 0.20 and -0.30
  mV: the sample lines' edges cause it. The break-before-make pull-up alone did not mend it
  (1.25 mV at ss_hot on a copy). READY rose on the clock edge that starts SHS's fall, so the
  ADC's 1 pF connected to OUTS while the far column's signal switch was still closing, and the
  buffer's kick-back through its gate capacitance reached VS before it held. Fix: a HOLD
  cycle after SAMPLE_S with SEL high and READY low; the channel bench then reads 0.32 / 0.26 /
  0.65 / 0.39 mV (tt / ss_cold / ss_hot / ff_hot, signoff sim, extracted core).
- The supply bench's VDD step read -0.12 mV at ss_hot with the slow sample lines (limit 0.1).
  Moving parts of the channel onto a quiet copy of VDD in copies of the deck showed the path:
  the sample-and-hold's VDD (-0.12 to 0.03 mV), not the sink or the drivers. The pull-up's
  gate followed SHS, so a VDD step moved the moment it turned on against the natives' close.
  With the break-before-make gate circuit the same run reads 0.031 mV.
- The sequencer's bench flagged SEL falling with SHS on every wake drop in SAMPLE_S. A wake
  drop ends the row at once; the check now applies while BIAS_EN stays high.

## Model (second review)
- With the linearity bench in the sequencer's order (R14) the transistors' INL fell to 0.21 to
  0.57 mV (0.26 at ss_hot, 0.72 before), and model_linearity missed at ss_hot: 0.727 mV
  against 0.5 (signoff run of commit 09ce67d). The model's INL stayed near 1.0 mV: its CDS
  slope falls from 0.706 to 0.680 over the swing, the transistors' only from 0.698 to 0.690.
  Three attempts, each a `signoff sim signoff/raikol.toml model --corner ss_hot` run:
  1. the model's ramp frames in the sequencer's order (idle cycle, HOLD, read in READY) and
     its transfer 60 ns after TX, as the benches' light packet: 0.743 mV, and the settling
     agreement fell to 8.5 % (the model's TX marker has no line delay);
  2. the transfer delay taken from the transistor deck, the light's start less TX's
     mid-level crossing at the channel: 0.737 mV, agreement 5.9 %; kept;
  3. the follower's EKV law fitted over 0.1 to 3 I_B instead of 0.01 to 5 I_B (rms 2.5 %
     against 8.1 %): 0.779 mV, so the law's fit is not the cause; not kept.
  The row stays in `signoff/pending` with its best figure, 0.737 mV.

## Supplies and benches (third review)
- With VDD at 0 V and a row running on VDD_PIX, each T-switch pull-up's p+ drain, in VDD's
  n-well, sat 0.8 V forward of it once the open natives carried the selected pixel's column
  to MIDR: 8.9 to 9.9 uA a column at tt (`unpowered_row` before the fix). The power-down
  benches had held every line low, so no row saw it. Fix: the pull-ups and their gate
  circuits on VDD_PIX, the sample lines' own supply.
- Watching the clamp gate against VDD in the power-order bench showed XMfloor_feed's p+ drain,
  in VDD's n-well, 0.30 V forward with VDD_PIX up first (0.315 V after the move above, at
  ff_hot), which the bench had not listed. Moving the feed's source and n-well to VDD_PIX
  coupled cascode_feed 0.39 V above VDD through the feed's gate as VDD_PIX rose, so that was
  reverted.
- The black-sun bench stopped ("timestep too small", node PD) between its decade currents:
  the bench photodiode is a 0.25 fF node, and TX's fall drove it below VSS. A photodiode with
  the pixel's own 27.75 um2 junction (the kit's p-well junction model) and the sun drawn out
  of it still stalled at 3, 10 and 100 nA once PD and FD neared 0 V; the same deck ran with a
  plain 20 fF capacitor, with a 5 um2 junction and with the kit's native-region junction of
  the full area. Fix: the native-region junction of the pixel's area, and a sun that fills the
  photodiode to its full level (0.1 V) and then spills onto FD. With VDD_PIX at 0 V, TX's fall
  stopped the `unpowered_row` transient at PD the same way, with the same fix.

## Offset, standby and the black sun (third review)
- The CDS offset sigma of the 40-run set rose from 2.74 to 3.06 mV with the second review's
  repairs, and none of them caused it: a split of the same seeds with one device group's
  mismatch at a time gave the output followers 3.0 mV and every repaired group under 0.04 mV.
  The repairs added devices ahead of the followers in the netlist, so each seed drew on other
  devices; over 200 seeds the old channel's sigma is 2.63 mV, and blocks of 40 seeds range from
  2.15 to 3.06 mV. Fix: followers of W 40, for 2.05 mV.
- The W 40 followers drawn as eight fingers of W 5 a side doubled VR's coupling to VS in the
  extracted layout (0.46 to 0.94 fF), because each VS gate contact's met1 jog crosses the VR
  track: the dark drift rose from 0.30 to 0.45 mV at ss_cold (0.77 mV at ff_hot) and the
  ADC-settled row to 0.76 mV at ss_hot. Fix: four fingers of W 10 a side, 0.48 fF.
- The power-down current at ff_hot had risen from 5 to 24.6 nA. A device-by-device split
  (`make powerdown-split`) put 14.7 nA in the four minimum-length NAND pfets of the pull-ups'
  gate circuits, off with the whole supply across them, and 0.18 nA in the floor reference,
  which the review had suspected. Fix: those pfets hvt (W 1), and the line detector at L 0.25;
  the sample-and-hold alone went from 16.8 to 1.44 nA.
- The black-sun frame with a 100 nA sun at ss_hot, over a 40-run mismatch set, read 2.27 mV
  below a full 400 mV frame in one run (mean margin 19.2 mV, sigma 10.8 mV; make
  blacksun-mismatch at commit ea070fe), while each sign-off corner holds 17.7 mV or more.
  Not yet mended: which devices set the spread is not split; it stays in `signoff/pending`.

## Model (third review)
- The model's INL bowed three to four times the transistors' (model_linearity 0.737 mV at
  ss_hot). The follower law was not the cause: its own source transfer matched the
  transistors within 0.08 mV once offset and gain were removed. The series resistance was: the
  row select in triode and the line drop 19.6 mV at the top of the swing and 15.8 mV at the
  bottom (3.9 to 3.2 kohm, ss_hot), which flattens the column's transfer, while the model held
  one constant R_s. Fix: R_s(v) = R_0 + 1/(G_sel (V_on - v)), fitted in volts to the swept drop.
- The buffer's transfer, swept with OUTS held by a source, flattened OUTR at 0.50 V at ss_hot
  (fit rms 426 %): both followers share the drain cascode, and the held one starved the other.
  Fix: the transfer swept in its own run with both outputs free.
- The buffer sink's law, a line times an exponential knee, was 12 to 150 nA off the swept sink
  between 0.29 and 0.66 V (ss_hot), and the transfer fit bent the follower's law to absorb it
  (static difference 0.12 mV). Fix: a second-order term in the sink law, fitted from 0.2 V
  (about 10 nA, 0.043 mV).
- The fit's bound of 2 on phi held the native buffer's curvature at 2.4 % against the
  transistors' 1.1 %. Fix: the bound raised to 20.
- With the planted half-bias fault the first cut of the short bias bench stopped ("the law's
  own conductance is below the swept") instead of reading a figure, because R_0 was matched to
  the swept conductance inside the bias fit. Fix: I_B from the swept drop; the matching is done
  only for the falling step's tail, in the model bench.

## The group at the 13 um pitch (design review R17, R18, R23, R26)
- The sample-and-hold's first cut at the pitch coupled VR to VS 0.32 fF, VS to its pull-up
  gate 0.38 fF and VR to SHS 0.19 fF, three times the old drawing's: Magic's side halo reaches
  8 um, and the hold nodes' met4 drops ran 1.4 um apart, the natives' end contacts beside the
  pull-up rail and the SHS line, and the units' via3 crosses faced each other across the gaps.
  Fix: short drops with VSS met3 and met4 between them, VSS met1 beside the end contacts, one
  via3 bar a unit and a VSS met4 bar between the two drops; VR to VS 0.094 fF.
- A hold unit 11.635 um long put its via3 rows off the 5 nm grid (cuts of 0.195 and 0.205 um).
  Fix: 10.4 x 11.64 um units, 250.5 fF each.
- The wide met3 hold plate needs 0.4 um to the tracks below it and to the VR stack, and a VSS
  shield joined to the plate sat within 0.4 um of the hold nodes' pads. Fix: the plate moved,
  the shield a piece of its own.
- COL coupled 0.27 fF to FLOOR in met3 just below the sink's edge. Fix: COL's VSS shield runs
  beside it down to where FLOOR leaves met3 (0.024 fF).
- The sample-and-hold's hold-unit arms ended in a 0.5 um pad centred on the strap, 0.2 um from
  the abutted strip's strap: 134 KLayout and 274 Magic met4 spacing errors at the group's seven
  strip boundaries, though each leaf alone was clean. Fix: each arm stops at its strap's outer
  edge.
- End dummies with their gates on VSS and their diffusion on another net (a tail, NB) stayed in
  LVS: signoff drops a device only when drain, gate and source share one net, and kept them as
  MOS capacitors (5 nfets drawn against 4 in the sink's cascodes). Fix: in the sink and the
  buffers each dummy's gate is tied to its own diffusion's net; in the bias the nine dummies
  gated from VSS are listed as devices in `spice/raikol_bias.sp`.
- VR ran down 14 um of met3 in the buffers, 2.4 um from VS and 0.3 um from VDD: 0.98 fF to VS
  and 1.0 fF to VDD. Fix: VR reaches the lower follower row on met4 over VSS met3, its one
  crossing of VS is shielded, and VD's met3 stands between VS and VR's gates: 0.405 fF.
- The buffers' met3 via pads (0.5 um) were wider than the 0.4 um tracks: 24 KLayout and 142
  Magic spacing errors. Fix: pads as wide as the track, lone pads sized for met3's minimum area.
- COL's met3 over the sink's mirror gates coupled 0.11 fF to NB. Fix: a VSS met2 plate under
  COL (0.035 fF); VSS met2 over the cascode gates took COL to NC from 0.48 to 0.40 fF, of which
  0.36 fF is COL's own contacts beside the cascode gates, inside the device.
- The bias's floor_tail was open between two of its stacks: it had one track in the reference
  stack and got no strap there. Fix: every net that another stack uses gets a strap.
- The group's first LVS found the sink's SHR and the sample-and-hold's SHR as two nets: each
  leaf has its own SHR line across the strip, and nothing joined the two. Fix: a met1 join at
  the group's west edge.
- Port labels on the leaves' shapes, seen from the group, were refused ("no label on a drawn
  shape of the top cell"). Fix: a small pad of the same metal in the group's top cell under
  each label.
- The pass-through tracks of NC and FLOOR in the buffers float in the leaf's own extraction, and
  OUTS couples 1.8 fF to the FLOOR track: in the single-channel readout at tt the dark drift
  rose from 0.39 to 0.44 mV (row review_dark_drift, at most 1 mV). In the group the track is the
  driven FLOOR net. Left as it is; the group's crosstalk row watches the driven net.

## Tools
- The gm/ID generator stopped interpolating because gm/ID ripples in the last digit in deep
  subthreshold. Fix: keep only the points where gm/ID strictly falls.
- The stock OpenROAD flow's default Verilog reader stopped at the sequencer's typed function
  (syntax error, unexpected TOK_ID) before synthesis. Fix: its SystemVerilog front end,
  SYNTH_HDL_FRONTEND = slang, in `flow/config.mk`.
- Icarus Verilog 13 compiled a `case` on strings and failed at run time (operand width
  mismatch); `inside` and `soft` are keywords of SystemVerilog; functions take no output
  arguments. Fix: an if-chain on strings, other names, and tasks for the laws.
