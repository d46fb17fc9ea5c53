Design review
=============

The plan was reviewed before design work began (R1 to R6), again against the first whole
channel (R7 to R12), and a second reading of the plan added three cases (P1 to P3). Each row
gives the failing case, its severity, the fix or the reason for none, and the bench or test
that covers it with its result at the four sign-off corners (tt, ss_cold, ss_hot, ff_hot).
Results come from ``signoff run signoff/raikol.toml`` unless another command is named, on
schematics with estimated wire loads for the pixel, column and drivers and on the extracted
layout for the sink, sample-and-hold and buffers. Four figures separated by slashes are tt /
ss_cold / ss_hot / ff_hot. Rows named in the bench column are rows of ``signoff/raikol.toml``
or of the block configurations, and they gate CI.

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
