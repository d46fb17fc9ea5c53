Design review
=============

The plan was reviewed before design work began (R1 to R6), again against the first whole
channel (R7 to R12), and a second reading of the plan added three cases (P1 to P3). A second
review with probe runs added R13 to R16 and R19 to R21, the review of the array plan R22
to R26, and a third review of the repaired channel R27 to R32; R17, R18, R23 and R26 came with
the group of eight at the 13 um pitch. Each row
gives the failing case, its severity, the fix or the reason for none, and the bench or test
that covers it with its result at the four sign-off corners (tt, ss_cold, ss_hot, ff_hot).
Results come from ``signoff run signoff/raikol.toml`` unless another command is named: for R1
to R12 and P1 to P3 the run of commit b66af40, before the second review's repairs (CI reruns
their rows on every landing; the README's key-parameter table has their current figures),
for R13 to R25 the run of 3dcefb8, for R27 onwards the run of 075b372 in ``.ci/run`` on a
clean clone, and for R17, R18, R23 and R26 the signoff runs of ``.ci/run`` on a clean clone at
aad9ff6 (the crosstalk row's three figures are tt / ss_cold / ff_hot, the corners of
``signoff/raikol_group.toml``). They are on schematics with estimated wire loads for the pixel,
column and drivers and on the extracted layout for the drawn leaves (the sink, sample-and-hold
and buffers; the bias too from aad9ff6), or on the group extracted as one layout where the row
says so. Four figures separated by slashes are tt / ss_cold / ss_hot / ff_hot. Rows named in
the bench column are rows of ``signoff/raikol.toml`` or of the block and group configurations,
and they gate CI.

.. list-table::
   :header-rows: 1
   :widths: 8 22 6 26 18 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Bench or test
     - Result
   * - R1. The row select loses a threshold and clamps the column
     - ss_cold at reset: an nfet_01v8 row select stops COL near 0.56 V, a dead zone at the top of
       the floating-diffusion range
     - high
     - lvt row select at three times the follower's W/L, in triode, under a regular-Vt follower
       (the lvt follower sagged 18 % at the top, see the README)
     - ``pixel_transfer`` (row review_dead_zone, at most 2 %); ``linearity`` with frames at 0,
       25 and 50 mV; ``channel`` cds_gain
     - slope deviation 0.85 / 1.16 / 1.35 / 1.03 %; INL 0.88 / 1.29 / 0.72 / 0.42 mV; cds_gain 0.719 / 0.705 / 0.700 / 0.729
   * - R2. A grounded column in power-down draws the deselected rows' leakage
     - ff_hot with PRE holding COL at 0 V: about 0.65 uA through 1,079 row selects
     - high
     - COL floats in power-down and PRE is a pulse at wake only; ``raikol_column`` carries the
       deselected rows as one lumped follower and row-select pair
     - ``channel`` pd_current_na at ff_hot from a transient; wake_us starting with COL at VDD
     - 4.99 nA at ff_hot; wake-up 2.48 us at every corner, starting with COL at VDD
   * - R3. An open native hold switch conducts when COL nears VSS
     - ff_hot and tt, over-range pixel: the open reset switch conducts at Vgs = 0 and VR droops
     - high
     - T-switches: two natives (L 0.9) in series, the middle node pulled to VDD by a pfet while
       open
     - ``overrange`` (rows review_overrange_droop and review_overrange_order); ``sh`` on the
       block alone (row sh_hold_droop); planted fault sh_bypassed_tswitch
     - droop 0.37 / 0.24 / 0.23 / 0.51 mV on the extracted core (0.002 to 0.003 mV on the schematic); order met at every corner; block row 0.27 / 0.18 / 0.20 / 0.41 mV, and 0.89 mV at the crossing ss, 1.98 V, -20 C (``make crossings``), where the tracking VS falls 1.08 V beside the held VR; the fault's droop reaches 213 mV at tt
   * - R4. The floating diffusion moves during the sample windows
     - ff_hot: reset-pfet leakage and the reset-release kick move FD
     - medium
     - reset pfet L 1 um; RST_N release slowed by ``raikol_rowdrv``; a 2 x 2 um MIM on FD
     - ``readout`` with 3 us waits (rows review_fd_hold, review_output_hold,
       review_dark_drift); ``drivers`` (row review_reset_release, 40 to 120 ns)
     - FD slope -0.08 / -0.05 / -0.05 / -0.12 mV/us; output slope at most -0.085 mV/us; dark drift 0.25 / 0.18 / 0.12 / 0.33 mV; release 63 / 109 / 110 / 43 ns
   * - R5. Unequal supplies, and a power-down that is not fail-safe
     - VDD 1.98 V with vddd 1.62 V, or vddd off
     - medium
     - every control active high but RST_N; every line reaches the channel through a
       VDD-powered kit buffer, RST_N through the kit level shifter and ``raikol_rowdrv``
     - ``supplies``, vddd at the other end of its range (row review_unequal_supplies);
       ``linearity`` at vddd 1.62 and 1.98 V (row review_unequal_linearity); ``unpowered``,
       vddd at 0 V (row review_unpowered)
     - cds_gain 0.719 / 0.705 / 0.700 / 0.729 with vddd at the other end; INL at most 1.38 mV over both vddd values; 0.17 / 0.09 / 3.5 / 6.2 nA with vddd at 0 V
   * - R6. The model and the transistors time different falling steps
     - ss_cold: a model fed the follower's gm alone misses the row select and ladder in series
     - medium
     - g and C are taken at the column bottom with the pixel at the signal level; the
       estimator integrates C de/dt = -I_B + I_SF(e). The model integrates the same equation
       with the follower's EKV law and its series resistance fitted from the block runs, the
       column's C read with the follower off, the diffusion following the column, then the
       switch-hold and buffer nodes; both steps are timed from TX rising with the whole step
       still to come (the case of the second plan reading)
     - ``column`` (row budget_column_tau); ``tests/test_estimator.py``; ``model`` (rows
       model_agreement and model_linearity)
     - column tau 55.4 / 55.0 / 65.2 / 56.7 ns (at most 80); estimator tests pass;
       settle_error_pct 3.2 / 4.0 / 5.9 / 1.8 % (at most 10); INL difference 0.13 / 0.37 /
       0.10 / 0.24 mV (at most 0.5)
   * - R7. The CDS output is valid for about 30 ns a row
     - ss_cold: the next row's SHR edge pulls OUTR 20 mV some 55 ns after the hold; an ADC that
       samples on READY's falling edge races it
     - high
     - the sequencer holds READY for 8 cycles (READY_CYCLES) and adds one idle cycle before
       SHR; the bench's ADC is a kit transmission gate onto a 1 pF MIM that keeps the previous
       row's value, and rows alternate lit and dark so each sample starts from the far extreme;
       four mirror units (10 uA) in each buffer sink for that kick-back
     - ``channel`` (rows review_adc_spread and review_adc_settled); ``buffers`` on the block
       alone (row buffers_adc_settle, at most 80 ns)
     - read spread 0.002 / 0.002 / 0.014 / 0.002 mV; reads against the reference at most 0.15 / 0.09 / 0.14 / 0.25 mV; block row 49 / 53 / 59 / 46 ns (extracted)
   * - R8. Slow, low supply and hot is the slowest corner and misses the row-select row
     - ss_hot: settling 0.755 us and dCOL/dFD sagging 2.06 % against 2 %
     - medium
     - ss_hot is a sign-off corner; the pixel is resized for margin there
     - every row at ss_hot
     - every row met at ss_hot: settling 0.749 us, slope deviation 1.35 %, column tau 65.2 ns
   * - R9. The pixel does not fit the pitch that the column assumes
     - a 3 um pitch cannot hold the pixel's devices, and the column's length and junction load
       follow from the pitch
     - medium
     - a 6.5 um pitch with a 63 % fill factor, its area sum in the pixel file; the FD MIM over the reset well and readout strip; the column scaled to 7,020 um of 0.5 um met2 and to the resized rows
     - ``readout``, ``linearity``, ``column`` and ``channel`` with the rescaled column
     - column 3.9 to 4.4 pF and 67 to 81 uS at the sink (``column``); settling and INL as in R1 and R8
   * - R10. Wake-up is timed from BIAS_EN and judged on the bench photodiode's memory
     - ff_hot: row 0 sat 0.72 mV from row 3 because the bench photodiode's state carried over
     - medium
     - wake_us runs from the wake input; the first row is judged against a reference frame of
       a second channel in the same bench, with the same shutter and light and three times
       longer sample windows, scaled to the row's own FD signal
     - ``channel`` (rows wakeup and review_first_row, within 1 mV)
     - wake_us 2.477 / 2.478 / 2.478 / 2.477 us; first-row error -0.29 / -0.24 / -0.19 / -0.36 mV
   * - R11. wake and rst_n reach the sequencer unsynchronised
     - a wake edge near a clock edge splits the state, counter and outputs for a cycle
     - medium
     - a two-flop synchroniser on wake; reset asserted at once and released on the clock
     - ``sequencer`` (rows sequencer_bench and sequencer_reset): wake edges, rising and falling,
       at every 0.5 ns of the 50 ns clock, wake dropped in every state, and the reset test;
       ``channel`` and ``supplies`` run the synchronised sequencer at every corner
     - sequencer_bench 0 failures, sequencer_reset 0 unknown outputs; a wake edge reaches the
       outputs 100.5 to 150.0 ns after it (two to three cycles) at every phase; the model's
       dark CDS 0.3 mV and lit CDS 0.81 to 0.82 of the charge's drop (``make sequencer``)
   * - R12. TX rises on the reset sample's hold edge
     - ss_cold: TX 1 to 5 ns ahead of SHR falling moves the dark offset 0.2 to 0.3 mV, and the
       offset moved 0.3 mV with the time step
     - low
     - one idle cycle between SHR falling and TX rising; the readout bench's measured pass runs
       at a fixed 0.5 ns maximum step
     - ``readout`` offset at ss_cold with the gap at 2, 1, 0.5 and 0.2 ns steps (a scratch run
       of the bench)
     - offset at ss_cold 0.994 / 1.005 / 0.993 / 1.002 mV at 2, 1, 0.5 and 0.2 ns, where the review saw 0.55 to 0.87 mV without the gap
   * - P1. SEL driven from vddd clamps the column when vddd is below VDD
     - VDD 1.98 V, vddd 1.62 V: the row select's gate at 1.62 V caps the column, and dim pixels
       read black
     - high
     - as R5: every control reaches the channel through a VDD-powered stage
     - ``supplies`` and ``linearity`` at unequal supplies (rows review_unequal_supplies and
       review_unequal_linearity)
     - confirmed first: with SEL from vddd the ``supplies`` bench gave cds_gain 0.497 at ff_hot (vddd 1.62 V); now 0.700 to 0.729, and INL at most 1.38 mV
   * - P2. Falling settling timed from the end of the TX pulse
     - a step timed from TX falling has done most of its slewing before timing starts
     - high for the model; none for the transistors
     - the readout bench already times the falling step from TX rising, with the whole
       400 mV to come; the model's bench must time it the same way (its pending row says so)
     - ``readout`` (rows settle and settle_mismatch); ``tests/test_settling.py``
     - settle 0.656 / 0.682 / 0.749 / 0.642 us from TX rising; the 40-run set 0.643 to 0.738 us
   * - P3. The wake-up row accepts an unsettled sample whose reference has the same error
     - a window too short for the slowest corner leaves the first row and the steady rows
       short by the same amount, so wake_us still passes
     - high
     - the first row and the steady lit rows are judged against the long-window reference
       frame of R10
     - ``channel`` (rows wakeup, review_first_row and review_adc_settled)
     - first-row error within 0.36 mV and the steady rows within 0.25 mV of the reference at every corner
   * - R13. Black sun: a pixel in very strong light reads mid-grey or dark
     - ss_cold: an overflow of 10 nA to 1 uA off FD from the end of reset left the reset sample
       on a falling column; CDS 129 to 343 mV against 282 mV for a 400 mV pixel
     - high
     - an anti-eclipse clamp in ``raikol_sink``: four copies of the pixel follower from VDD
       through an lvt switch that SHR closes, their gate a margin below VDD_PIX from a floor
       reference on VDD_PIX biased from the sink's mirror; off during the signal sample and in
       power-down
     - ``blacksun`` (rows review_black_sun, review_clamp_reset): a saturated frame, 400 mV on FD,
       with 0, 1 nA, 10 nA, 100 nA and 1 uA off FD from the end of reset, in the sequencer's
       order with the row-line edges; every other row with the clamp in, the 40-run set of
       ``readout`` included
     - CDS without overflow 285.8 / 279.3 / 277.2 / 290.9 mV; with 1 nA to 1 uA at least 65.0 / 53.0 / 23.2 / 79.0 mV more (review_black_sun), the lowest at 100 nA to 1 uA at ss_hot; above 10 nA the CDS falls again by up to 61 mV (ss_hot) but stays above the frame without overflow, so the review's "never falls" is not met and is not a row; floor 236 / 202 / 266 / 270 mV below the reset level; clamp current in a normal reset sample 6.6 / 7.5 / 20.4 / 7.8 nA, its share of the held reset output -0.028 / -0.037 / -0.13 / -0.010 mV (review_clamp_reset); the 40-run set: settle 0.678 to 0.785 us, offset sigma 3.06 mV
   * - R14. The linearity bench races TX and SHS against the reset sample's hold edge
     - ss_cold: INL 1.29 mV from the held reset output falling 12.6 mV over the frames
     - medium
     - the linearity frames in the sequencer's order and counts: RESET 4, SAMPLE_R 10, the idle
       GAP cycle, TRANSFER 4, SAMPLE_S 16, HOLD 1, READY 8, IDLE 1; the outputs read at 90 % of
       READY
     - ``linearity`` (rows linearity, review_unequal_linearity; the held reset output's spread
       printed as reset_spread_mv); ``model`` (row model_linearity)
     - INL 0.30 / 0.57 / 0.26 / 0.21 mV, gain 0.715 / 0.699 / 0.695 / 0.727; held reset output spread over the frames 0.066 / 0.057 / 0.057 / 0.046 mV; model_linearity: see R14's note in ``signoff/pending``
   * - R15. CDS accuracy depends on the sample lines' edges
     - ss_hot, SHR and SHS slowed to tau 10 ns: the ADC-settled row 1.73 mV; SEL fell with SHS,
       and each pull-up shared its gate with the natives
     - high
     - SEL falls one cycle after SHS (a HOLD cycle, in which READY also waits, so the ADC's
       kick-back reaches the buffers only once both samples hold); each T-switch's pull-up has
       its own gate circuit (a NAND of a fast lvt detector of the line and a slow delay node)
       and turns on only after the natives are off
     - ``channel`` with every line through its row-line load (rows review_adc_spread,
       review_adc_settled, review_first_row, wakeup); ``sh`` (row review_break_before_make);
       ``sequencer`` (SEL falls exactly one cycle after SHS)
     - ADC-settled 0.32 / 0.26 / 0.65 / 0.39 mV, first row -0.09 / -0.09 / -0.53 / -0.07 mV, spread in the window 0.002 / 0.001 / 0.017 / 0.001 mV, wake-up 2.485 / 2.486 / 2.488 / 2.484 us; break before make 47.7 / 68.7 / 68.5 / 42.9 ns on the extracted sample-and-hold; sequencer_bench 0 failures
   * - R16. A supply step between the two samples moves the CDS output
     - ss_cold, dark frame, +20 mV on VDD between the hold edges: -1.21 mV
     - high
     - VDD_PIX for the pixel's drains, the deselected rows and the reset pfet's n-well; the
       final stages of SEL, RST_N, SHR and SHS on VDD_PIX; a drain cascode on VDD_PIX over the
       output followers; the pull-up's own gate circuit (R15)
     - ``supply_step`` (row review_vdd_step, VDD_PIX's rejection printed)
     - VDD step 0.029 / 0.029 / 0.031 / 0.031 mV (at most 0.1); VDD_PIX rejection -0.070 / -0.059 / -0.068 / -0.083 V/V (dark frame, the worse), its ripple budget in ``doc/datasheet.md``; the same VDD step after both holds 0.009 / 0.007 / 0.005 / 0.009 mV
   * - R17. The core fits no column pitch, and the wires between its blocks are ideal
     - raikol_sink 27.4 x 35.7 um, raikol_sh 56.8 x 51.0 um, raikol_buffers 33.8 x 25.7 um
       against the 13 um that a column has; COL, VR, VS and NB between the blocks were bare
       nodes in the channel netlist
     - high
     - the bias moved to ``raikol_bias``, one a group; each per-column leaf drawn exactly 13.0 um
       wide with its tracks on its top and bottom edges, so a strip abuts with no wire between
       its leaves; the group of eight (``raikol_group``) drawn, checked and extracted as one
       layout; array benches on a group
     - ``signoff/raikol_group.toml`` (DRC in KLayout and Magic, LVS, extraction; rows
       review_crosstalk, review_group_width, review_group_height); the leaves' configurations
       (rows review_pitch_width, review_pitch_height); ``array`` (row review_array_settle),
       ``array_wake`` (rows review_array_wake, review_array_power, review_array_powerdown) in
       ``signoff/raikol.toml``; ``signoff/raikol_bias.toml`` (row bias_wake)
     - sink 13.0 x 18.71, sh 13.0 x 114.82, buffers 13.0 x 43.15 um (strip 176.7 um), bias
       89.1 x 28.5 um, group 104.0 x 213.69 um; DRC and LVS clean; crosstalk 0.0098 / 0.0079
       / 0.024 mV at tt / ss_cold / ff_hot; whole lit row settles in 0.711 / 0.734 / 0.795 /
       0.700 us; group wake-up 2.485 / 2.485 / 2.488 / 2.484 us; 52.3 uW a column at tt; 4.62
       nA a column at ff_hot; NB and NC settled 532 / 536 / 577 / 532 ns after BIAS_EN
   * - R18. Dummies stand apart, and COL crosses the bias lines
     - end dummies as separate islands 0.4 um away; extracted raikol_sink: COL coupled 2.53 fF to
       the reference tail, 1.94 fF to NC, 0.58 fF to NB
     - medium
     - dummies drawn as end fingers of the diffusion they protect, every terminal on one net
       (the bias's nine dummies gated from VSS listed as devices); the reference stack in the
       bias, away from COL; COL at the strip's centre beside a VSS shield and over a VSS met2
       plate
     - ``signoff/raikol_group.toml`` (row review_crosstalk); ``signoff extract
       signoff/raikol_group.toml raikol_group`` for the couplings
     - column 5 couples 0.04 fF to NB, 0.40 fF to NC (0.36 fF of it COL's contacts beside the
       cascode gates, inside the device) and 0.33 fF to FLOOR; crosstalk as in R17
   * - R19. The circuit fault meant to move the model is caught on a transistor figure
     - the mirror-unit fault halves I_B, but only the column bench's tau names it
     - medium
     - row review_model_bias on the model's fitted I_B (at least 4 uA) and a second fault entry,
       fault_circuit_model_bias, for the same patch
     - ``model`` (row review_model_bias); faults fault_circuit_model and fault_circuit_model_bias
     - fitted I_B 4.98 / 4.96 / 4.97 / 5.00 uA (at least 4); both faults caught in the signoff run's fault check (4 of 4 faults of ``signoff/raikol.toml``)
   * - R20. The synchronised inputs are timed as synchronous
     - the flow padded wake's first synchroniser flop to 0.107 ns of hold slack
     - low
     - wake and rst_n a false path in ``flow/raikol_sequencer.sdc``; clock uncertainty 0.3 ns
       setup, 0.2 ns hold; the README states that the kit's fast library is at 1.95 V while
       vddd reaches 1.98 V
     - ``flow`` (rows setup and hold slack, route violations)
     - setup slack 23.25 ns, hold slack 0.151 ns (0.107 before), no routing violation
   * - R21. The settling reader reports an edge that never settles as nearly settled
     - a 400 mV rise with tau 1 us in a 1.5 us window read as settled in 1.478 us
     - low
     - a step whose output moves by more than the tolerance over the last tenth of its window
       fails with a message
     - ``tests/test_settling.py`` with ``tests/cases/settling/still_moving.txt`` (that case);
       ``readout`` at every corner through the same reader
     - the case fails: "still moves 14.00 mV over the last 150 ns of its 1.500 us window, more
       than the 1 mV tolerance: not settled before the next edge"; settle through the same reader 0.711 / 0.733 / 0.796 / 0.700 us
   * - R22. A pixel supply alone leaves the row select on VDD
     - +20 mV on VDD with a quiet VDD_PIX moved COL 0.41 mV through SEL's high level
     - high
     - SEL's and RST_N's final stages on VDD_PIX (and SHR's and SHS's, R16); power-down and
       power-up checked with either supply off
     - ``supply_step`` (row review_vdd_step); ``unpowered`` (rows review_unpowered,
       review_unpowered_vdd, review_unpowered_vdd_pix); ``power_order`` (row
       review_power_up_order)
     - VDD step as R16; power-down with VDD at 0 V, VDD_PIX draws 0.28 / 0.16 / 4.4 / 9.3 nA, with VDD_PIX at 0 V VDD draws 0.18 / 0.08 / 4.5 / 22.4 nA (at most 100); the largest forward bias between the domains in either power-up order 0.028 / 0.023 / 0.025 / 0.042 V (at most 0.3); ramped down, nodes in one domain discharge through their own well's junction up to 0.58 V (no row)
   * - R23. Hold-node straps face the neighbour's other hold node
     - identical strips would put column k's VS strap beside column k+1's held VR for about 100
       um: 5-9 fF, 1.4-2.5 mV at the neighbour's output for a 0.34 V fall of VS
     - high
     - VR strapped along one side of the strip and VS along the other, each behind a VSS met4
       shield where it passes the other node's units; every second strip mirrored, so across a
       boundary like nodes face each other; VSS along both sides of every strip
     - ``signoff/raikol_group.toml`` (row review_crosstalk, at most 0.5 mV); its planted fault
       layout_unmirrored_strip (column 6's strip left unmirrored, a deliberate test bug)
     - across boundaries 10.9 fF VS to VS, 10.2 fF VR to VR, nothing VR to VS; crosstalk 0.0098
       / 0.0079 / 0.024 mV; with the fault 10.35 fF VR6 to VS5 and 3.26 / 2.88 / 3.69 mV, caught
   * - R24. SEL and RST_N are pixel row lines, far slower than the sample lines
     - SEL ~0.33 us from one end of a 12.5 mm met1 row, ~80 ns from both
     - high
     - each line's maximum edge in the interface table, from its row line and driver (README,
       "Control-line edges"); SEL, RST_N and TX driven from both ends; the bench drivers build
       each line from the kit's metal resistor and the gates it crosses, the channel at the far
       end
     - ``drivers`` (rows review_edge_sel, review_edge_rst_n, review_edge_tx, review_edge_shr,
       review_edge_shs, review_reset_release); readout, linearity, channel, supplies,
       supply_step, blacksun and the block and model decks all drive their lines through it
     - far-end 10-90 % edges: SEL 145 / 186 / 248 / 119 ns (at most 260), RST_N 74 / 106 / 106 / 63 ns (release 40 to 120), TX 29 / 37 / 50 / 23 ns (at most 55), SHR and SHS 24 / 31 / 32 / 21 ns (at most 35); every channel row holds with them (R15)
   * - R25. The clamp's floor sits too close to the reset level and on the wrong supply
     - a floor 40 mV under the nominal reset level draws ~0.85 uA from a nominal pixel at ss_cold
     - high
     - the floor referred to VDD_PIX, its margin growing with temperature: about 0.2 V below the
       reset level cold, 0.27 V hot
     - ``blacksun`` (row review_clamp_reset, the clamp's share of a normal reset sample at most
       0.5 mV; its current printed as clamp_na); ``readout`` offset with the 40-run set
     - floor 236 / 202 / 266 / 270 mV below the normal reset level (about 0.17 V cold and 0.25 V hot asked); the clamp's share of a normal reset sample -0.028 / -0.037 / -0.13 / -0.010 mV; CDS offset sigma 3.06 mV over the 40-run set at ss_cold
   * - R26. A "within 2 %" row on eight schematic columns tests nothing
     - without mismatch eight identical columns agree exactly; with it, two W 3 / L 2 units
       against the shared reference give about 1.45 % a column
     - medium
     - the spread is a sigma over a fixed-seed mismatch set, from a DC bench of the bias and
       eight sinks: column 4's current against the mean of the other seven, scaled by sqrt(7/8)
       to one column's sigma, so the shared reference's own error, common to all eight, stays
       out
     - ``column_spread`` (row review_column_spread, 40 runs at each corner, at most 2 %)
     - 1.18 / 1.30 / 1.05 / 1.05 %; without mismatch the columns agree to 1e-9 %. The
       systematic spread from the group's VSS and NB wiring is estimated on paper (README, "The
       group at the pitch"), not simulated, since the group's extraction is capacitance only:
       about 0.06 % common to the eight columns, well under 0.01 % between them
   * - R27. With VDD off and the sequencer awake, VDD_PIX back-drives the VDD rail
     - VDD at 0 V, a row on VDD_PIX: each T-switch pull-up's p+ drain, in VDD's n-well, sits
       0.8 V forward of it once the open natives carry the selected column to MIDR: 9.0 uA a
       column at tt, 33.2 uA at ff_hot
     - high
     - the pull-ups and their gate circuits on VDD_PIX, the sample lines' own supply; the
       anti-eclipse floor reference fed from VDD_PIX through an hvt switch that only BIAS_EN
       closes (an enable complement on VDD_PIX), its tail held at VSS otherwise, since with VDD
       off its fingers leaked into the clamp's gate against the feed's drain in VDD's n-well
     - ``unpowered_row``: a wake-up and a row through the bench drivers with VDD at 0 V, then
       VDD_PIX at 0 V, vddd on (rows review_row_vdd_off_pixel, review_row_vdd_off_forward,
       review_row_pixel_off_forward); ``power_order`` with the clamp's gate watched (row
       review_power_up_order); ``unpowered``
     - VDD_PIX 4.2 / 3.9 / 9.3 / 15.8 nA a column in the worst state, RESET (at most 100);
       largest forward bias with VDD off 0.076 / 0.063 / 0.063 / 0.091 V, with VDD_PIX off
       0.226 / 0.228 / 0.193 / 0.205 V (at most 0.3); either power-up order 0.167 / 0.147 /
       0.150 / 0.182 V (0.315 V at ff_hot before the floor reference's switch); 9 uA a column
       at tt before the fix
   * - R28. The black-sun bench aborts between its decade currents
     - 30 nA of overflow: "timestep too small" at node PD at tt, ss_cold and ss_hot; the bench
       photodiode is a 0.25 fF node and TX's fall drives it below VSS
     - medium
     - the bench photodiode carries the pixel's own 27.75 um2 junction (the kit's
       native-region junction: the p-well one of that area still stalled); a sun fills it after
       the dark frame and spills onto FD from the end of reset; two currents a decade
     - ``blacksun`` at 0 and 1, 3, 10, 30, 100, 300 nA and 1 uA (rows review_black_sun,
       review_clamp_reset); ``make blacksun-mismatch``, a 100 nA sun over a 40-run mismatch set
       at ss_hot, outside CI
     - every current runs to the end at every corner; each frame at least 189.5 / 81.5 / 20.2 /
       268.9 mV above the frame without the sun; the clamp's share of a normal reset sample
       -0.029 / -0.036 / -0.132 / -0.010 mV; mismatch set (commit ea070fe): mean margin
       19.2 mV, sigma 10.8 mV, least -2.27 mV in one run of 40, listed in ``signoff/pending``
   * - R29. The model overstates the channel's nonlinearity three- to fourfold
     - model INL 0.66 to 1.00 mV against the transistors' 0.21 to 0.57 mV; model_linearity
       0.737 mV at ss_hot (at most 0.5)
     - medium
     - the follower's series resistance is the row select in triode and the line,
       R_0 + 1/(G_sel (V_on - v)), fitted in volts to the swept drop; the follower and buffer
       laws fitted to their DC transfers at their sinks' currents; the buffer's transfer swept
       with both outputs free; a second-order sink law; the static CDS transfer compared
       before the ramp
     - ``model`` (rows model_linearity, model_agreement; static_difference_mv printed)
     - INL difference 0.18 / 0.16 / 0.23 / 0.05 mV (at most 0.5); static transfer within
       0.023 / 0.038 / 0.042 / 0.025 mV of the transistors'; settle_error_pct 2.5 / 3.1 / 5.7
       / 1.4 %
   * - R30. CI has grown fourfold, and the array comes next
     - a clean clone's ``.ci/run``: 25.1 min and 126 CPU-minutes; the model-bias fault reran
       the whole model bench at four corners (537 s)
     - medium
     - the fault aimed at ``model_bias``, a command bench of the block decks and the fit of
       I_B alone; the readout's trial pass and rising window, the linearity's trial pass and
       the black-sun and supply-step steps trimmed where no figure moves; ``make readout``
       without the mismatch set, ``make readout-mismatch`` for it
     - ``.ci/run`` on a clean clone with an empty HOME (bash's ``time``); fault
       fault_circuit_model_bias
     - 10.8 min and 69.1 CPU-minutes at 075b372, 12.0 min and 78.1 at e7ff2e6 (aim 60
       CPU-minutes, missed by 9 to 18; the readout's 44 runs
       take about 16); model_bias 23 s a corner; the fault reads 2.53 uA at tt and is caught
       (4 of 4 faults of ``signoff/raikol.toml``)
   * - R31. The repairs cost a tenth of the offset margin
     - CDS offset sigma 3.06 mV against 2.74 mV before the second review's repairs
     - low
     - a split of the 40-run set by device group named the output followers (3.0 mV) and
       cleared the repairs (each under 0.04 mV): the rise came from the draws moving to other
       devices (2.63 mV over 200 seeds); the followers widened to W 40
     - ``make offset-split`` (extracted core, ss_cold, seeds 1 to 40); ``readout`` 40-run set
       (row offset_sigma)
     - offset sigma 1.69 mV at ss_cold (2.05 mV on the followers' branch before other devices
       moved the draws); settling over the set 0.696 to 0.772 us
   * - R32. Power-down current rose fivefold
     - 24.6 nA at ff_hot against 4.99 nA before the second review's repairs
     - medium
     - ``make powerdown-split`` named the pull-ups' four NAND pfets (14.7 nA) and cleared the
       floor reference (0.18 nA); the NAND pfets hvt (W 1), the line detectors at L 0.25; the
       floor reference switched off in power-down (R27)
     - ``channel`` (rows powerdown_current and review_powerdown_budget, at most 10 nA);
       ``unpowered``; ``sh`` (row review_break_before_make, the pull-up's turn-off printed)
     - 9.07 nA at ff_hot (10.8 nA with vddd at 0 V), of which the bench's line drivers 6.07 nA
       and the deselected rows 3.34 nA; the sample-and-hold 1.25 nA (16.8 nA before); break
       before make 46.2 / 69.4 / 65.8 / 43.2 ns
