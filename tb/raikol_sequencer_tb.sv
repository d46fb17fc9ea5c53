// Self-checking bench of the readout sequencer, with the channel's real-number model on its
// lines. Icarus (iverilog -g2012). It counts failed checks and ends with "failures = N"; each
// failure is printed as a line "FAIL at <time> ns, <instance> sequencer: <reason>".
//
// Two sequencers run side by side on the same clock, reset and wake: "main" with its default
// parameters, which must equal the counts in the README, and "alt" with other counts, so the
// durations are seen to follow the parameters. One checker watches each. The bench runs:
//   1. six rows after a wake-up, with the model: dark and lit CDS;
//   2. wake dropped in every state, at the first, middle and last cycle of each;
//   3. a wake edge, rising and falling, at every phase of the clock in 0.5 ns steps, each
//      followed by a sequence that must be whole and exact.

`timescale 1ns / 1ps

// Watches one sequencer's nine outputs at each falling clock edge, half a cycle after the
// rising edge on which they change, and decodes them into the state that they show.
module raikol_sequencer_check #(
    parameter NAME                = "main",
    parameter int PRE_CYCLES      = 3,
    parameter int SHUTTER_CYCLES  = 4,
    parameter int BIAS_CYCLES     = 12,
    parameter int RESET_CYCLES    = 4,
    parameter int SAMPLE_R_CYCLES = 10,
    parameter int TRANSFER_CYCLES = 4,
    parameter int SAMPLE_S_CYCLES = 16,
    parameter int READY_CYCLES    = 8,
    parameter real CLK_PERIOD     = 50.0,
    parameter int LATENCY_CYCLES  = 3
) (
    input logic clk,
    input logic enable,
    input logic wake,
    input logic bias_en,
    input logic pre,
    input logic rst_pix,
    input logic tx,
    input logic sel,
    input logic shr,
    input logic shs,
    input logic en,
    input logic ready
);

    // States as the outputs show them. The wake-up's bias wait is two: SHUTTER (RST_PIX and TX
    // together, SEL low) and BIAS (only BIAS_EN and EN).
    localparam int S_OFF      = 0;
    localparam int S_WAKE     = 1;
    localparam int S_SHUTTER  = 2;
    localparam int S_BIAS     = 3;
    localparam int S_RESET    = 4;
    localparam int S_SAMPLE_R = 5;
    localparam int S_GAP      = 6;
    localparam int S_TRANSFER = 7;
    localparam int S_SAMPLE_S = 8;
    localparam int S_HOLD     = 9;
    localparam int S_READY    = 10;
    localparam int S_IDLE     = 11;
    localparam int S_ILLEGAL  = 12;
    localparam int S_UNKNOWN  = 13;
    localparam int STATES     = 12;

    localparam real EPS = 0.001;  // 1 ps, the time precision

    int failures = 0;

    task automatic fail(input string reason);
        failures++;
        $display("FAIL at %0.1f ns, %0s sequencer: %0s", $realtime, NAME, reason);
    endtask

    function automatic string state_name(input int s);
        case (s)
            S_OFF:      return "OFF";
            S_WAKE:     return "WAKE";
            S_SHUTTER:  return "BIAS_WAIT (shutter)";
            S_BIAS:     return "BIAS_WAIT";
            S_RESET:    return "RESET";
            S_SAMPLE_R: return "SAMPLE_R";
            S_GAP:      return "GAP";
            S_TRANSFER: return "TRANSFER";
            S_SAMPLE_S: return "SAMPLE_S";
            S_HOLD:     return "HOLD";
            S_READY:    return "READY";
            S_IDLE:     return "IDLE";
            S_ILLEGAL:  return "no state";
            default:    return "unknown";
        endcase
    endfunction

    // cycles that each state lasts, from the parameters
    function automatic int expected_cycles(input int s);
        case (s)
            S_WAKE:     return PRE_CYCLES;
            S_SHUTTER:  return SHUTTER_CYCLES;
            S_BIAS:     return BIAS_CYCLES - PRE_CYCLES - SHUTTER_CYCLES;
            S_RESET:    return RESET_CYCLES;
            S_SAMPLE_R: return SAMPLE_R_CYCLES;
            S_GAP:      return 1;
            S_TRANSFER: return TRANSFER_CYCLES;
            S_SAMPLE_S: return SAMPLE_S_CYCLES;
            S_HOLD:     return 1;
            S_READY:    return READY_CYCLES;
            S_IDLE:     return 1;
            default:    return 0;
        endcase
    endfunction

    // the state that follows each one while wake stays high
    function automatic int successor(input int s);
        case (s)
            S_OFF:      return S_WAKE;
            S_WAKE:     return S_SHUTTER;
            S_SHUTTER:  return S_BIAS;
            S_BIAS:     return S_RESET;
            S_RESET:    return S_SAMPLE_R;
            S_SAMPLE_R: return S_GAP;
            S_GAP:      return S_TRANSFER;
            S_TRANSFER: return S_SAMPLE_S;
            S_SAMPLE_S: return S_HOLD;
            S_HOLD:     return S_READY;
            S_READY:    return S_IDLE;
            S_IDLE:     return S_RESET;
            default:    return S_ILLEGAL;
        endcase
    endfunction

    // The outputs of each state, in the order {bias_en, pre, rst_pix, tx, sel, shr, shs, en,
    // ready}. Only BIAS_EN and EN high is BIAS after the wake-up and IDLE after READY.
    function automatic int decode(input logic [8:0] o, input int previous);
        if ($isunknown(o)) return S_UNKNOWN;
        case (o)
            9'b0_0_0_0_0_0_0_0_0: return S_OFF;
            9'b1_1_0_0_0_0_0_1_0: return S_WAKE;
            9'b1_0_1_1_0_0_0_1_0: return S_SHUTTER;
            9'b1_0_1_0_1_1_0_1_0: return S_RESET;
            9'b1_0_0_0_1_1_0_1_0: return S_SAMPLE_R;
            9'b1_0_0_0_1_0_0_1_0: return previous == S_SAMPLE_S || previous == S_HOLD ? S_HOLD : S_GAP;
            9'b1_0_0_1_1_0_1_1_0: return S_TRANSFER;
            9'b1_0_0_0_1_0_1_1_0: return S_SAMPLE_S;
            9'b1_0_0_0_0_0_0_1_1: return S_READY;
            9'b1_0_0_0_0_0_0_1_0: begin
                if (previous == S_WAKE || previous == S_SHUTTER || previous == S_BIAS)
                    return S_BIAS;
                if (previous == S_READY || previous == S_IDLE) return S_IDLE;
                return S_ILLEGAL;
            end
            default: return S_ILLEGAL;
        endcase
    endfunction

    // times of the last wake edges, the level that they left, and the last rising clock edge;
    // the samples read wake_level, not wake, so that a wake edge on the falling clock edge
    // counts with its time or not at all
    logic    wake_level = 1'b0;
    realtime t_rise = -1.0e9;
    realtime t_fall = -1.0e9;
    realtime t_edge = 0.0;

    always @(posedge clk) t_edge = $realtime;

    // bits of the output vector
    localparam int B_BIAS = 8, B_PRE = 7, B_RST = 6, B_TX = 5, B_SEL = 4, B_SHR = 3, B_SHS = 2,
                   B_EN = 1, B_READY = 0;

    logic [8:0] outputs, previous_outputs = '0;
    assign outputs = {bias_en, pre, rst_pix, tx, sel, shr, shs, en, ready};

    int  state = S_OFF;          // state shown at the last sample
    int  run = 0;                // samples in that state so far
    int  since_bias = 0;         // cycles since BIAS_EN rose (0: its first cycle)
    bit  row_begun = 0;          // a row's SHR has risen since BIAS_EN rose
    int  rows_done = 0;          // rows ended (READY to IDLE) since BIAS_EN rose
    int  starts = 0;             // wake-ups seen
    bit  late_start_told = 0;
    bit  late_drop_told = 0;
    realtime latency_min = 1.0e9, latency_max = -1.0e9;

    // wake drops: how many in each state, and at which cycles of it (bit n: its cycle n + 1)
    int          drops [STATES];
    bit [63:0]   drop_cycles [STATES];

    initial begin
        for (int s = 0; s < STATES; s++) begin
            drops[s] = 0;
            drop_cycles[s] = '0;
        end
        if (SHUTTER_CYCLES < 1 || BIAS_CYCLES - PRE_CYCLES - SHUTTER_CYCLES < 1)
            fail("this checker needs a shutter and a bias wait after it of a cycle or more");
    end

    always @(posedge wake) begin
        t_rise = $realtime;
        wake_level = 1'b1;
        late_start_told = 0;
    end

    // A drop while the outputs are still all low (a wake pulse that ends before the sequencer
    // has started) counts against OFF; any other counts against the last state shown before
    // the outputs fall, the state that the drop reaches through the synchroniser.
    always @(negedge wake) begin
        t_fall = $realtime;
        wake_level = 1'b0;
        late_drop_told = 0;
        if (enable && state == S_OFF && outputs === 9'b0) begin
            drops[S_OFF]++;
            drop_cycles[S_OFF][0] = 1'b1;
        end
    end

    // A wake edge reaches the outputs on the third rising clock edge at most, never before the
    // second: two synchroniser flops, then the registered outputs (LATENCY_CYCLES).
    task automatic check_latency(input string what, input realtime since);
        realtime latency;
        latency = t_edge - since;
        if (latency < (LATENCY_CYCLES - 1) * CLK_PERIOD - EPS ||
            latency > LATENCY_CYCLES * CLK_PERIOD + EPS)
            fail($sformatf("%0s %0.1f ns after the wake edge, outside %0d to %0d cycles",
                           what, latency, LATENCY_CYCLES - 1, LATENCY_CYCLES));
        if (latency < latency_min) latency_min = latency;
        if (latency > latency_max) latency_max = latency;
    endtask

    always @(negedge clk) begin
        int next;
        if (enable) begin
            next = decode(outputs, state);
            if (next == S_UNKNOWN)
                fail($sformatf("an output is unknown: %b (bias_en pre rst_pix tx sel shr shs en ready)",
                               outputs));
            else if (next == S_ILLEGAL)
                fail($sformatf("outputs %b are no state after %0s (bias_en pre rst_pix tx sel shr shs en ready)",
                               outputs, state_name(state)));

            // durations and order of the states
            if (next == state) begin
                run++;
                if (state != S_OFF && state < S_ILLEGAL && run == expected_cycles(state) + 1)
                    fail($sformatf("%0s has lasted more than %0d cycles", state_name(state),
                                   expected_cycles(state)));
            end else begin
                if (next == S_OFF) begin
                    // wake dropped
                    check_latency("outputs fell", t_fall);
                    if (state < S_ILLEGAL) begin
                        drops[state]++;
                        drop_cycles[state][run > 64 ? 63 : run - 1] = 1'b1;
                    end
                end else if (state == S_OFF) begin
                    if (next != S_WAKE)
                        fail($sformatf("the sequencer woke into %0s, not WAKE", state_name(next)));
                    check_latency("BIAS_EN rose", t_rise);
                    starts++;
                    since_bias = -1;
                    row_begun = 0;
                    rows_done = 0;
                end else if (state < S_ILLEGAL && next < S_ILLEGAL) begin
                    if (next != successor(state))
                        fail($sformatf("%0s followed %0s; expected %0s", state_name(next),
                                       state_name(state), state_name(successor(state))));
                    if (run != expected_cycles(state))
                        fail($sformatf("%0s lasted %0d cycles; expected %0d", state_name(state),
                                       run, expected_cycles(state)));
                    if (state == S_BIAS && next == S_RESET && since_bias + 1 != BIAS_CYCLES)
                        fail($sformatf("bias wait of %0d cycles from BIAS_EN to SHR; expected %0d",
                                       since_bias + 1, BIAS_CYCLES));
                    if (state == S_READY && next == S_IDLE) rows_done++;
                end
                state = next;
                run = 1;
            end
            if (state != S_OFF) since_bias++;

            // a wake edge that has not reached the outputs in time
            if (wake_level && state == S_OFF && !late_start_told &&
                t_edge - t_rise >= LATENCY_CYCLES * CLK_PERIOD - EPS) begin
                fail($sformatf("wake has been high %0.1f ns and the outputs are still low",
                               $realtime - t_rise));
                late_start_told = 1;
            end
            if (!wake_level && state != S_OFF && !late_drop_told &&
                t_edge - t_fall >= LATENCY_CYCLES * CLK_PERIOD - EPS) begin
                fail($sformatf("wake has been low %0.1f ns and the outputs are not all low",
                               $realtime - t_fall));
                late_drop_told = 1;
            end

            if (!$isunknown(outputs)) check_order();
            if (shr === 1'b1) row_begun = 1;
            previous_outputs = outputs;
        end
    end

    // The control order, checked at every sample:
    // - SHR and SHS are never high together.
    // - TX rule, exactly as checked: whenever TX is high, SEL is high; or else it is the
    //   wake-up shutter: RST_PIX is high with TX, SEL, SHR and SHS are low, and no row's SHR
    //   has risen since BIAS_EN rose. A TX that rises with SEL high finds SEL already high in
    //   the cycle before.
    // - PRE is high only in the first PRE_CYCLES cycles after BIAS_EN rose, before any row,
    //   and with no other control than BIAS_EN and EN.
    // - An idle cycle before each SHR and each TX: the cycle before SHR or TX rises has SHR,
    //   SHS, TX and READY all low (READY too: the ADC samples in READY, and its switch must
    //   have opened before SHR closes, design review R7).
    // - SEL falls exactly one cycle after SHS: it is high in HOLD and in no READY cycle. A
    //   wake drop ends the row at once and takes SEL down with SHS.
    // - BIAS_EN and EN are high whenever PRE, RST_PIX, TX, SEL, SHR, SHS or READY is.
    task automatic check_order();
        logic  tx_rose, shr_rose;
        string which;
        tx_rose = tx && !previous_outputs[B_TX];
        shr_rose = shr && !previous_outputs[B_SHR];
        which = "TX";
        if (shr_rose) which = "SHR";
        if (shr && shs) fail("SHR and SHS high together");
        if (tx && !sel && !(rst_pix && !shr && !shs && !row_begun))
            fail("TX high outside SEL, and not the wake-up shutter");
        if (tx_rose && sel && !previous_outputs[B_SEL])
            fail("TX rose inside SEL in the cycle that SEL rose");
        if (pre && (since_bias >= PRE_CYCLES || row_begun))
            fail($sformatf("PRE high in cycle %0d after BIAS_EN rose, after the wake-up",
                           since_bias + 1));
        if (pre && (rst_pix || tx || sel || shr || shs || ready))
            fail("PRE high with a row control or READY");
        if ((shr_rose || tx_rose) && (previous_outputs[B_SHR] || previous_outputs[B_SHS] ||
                                      previous_outputs[B_TX] || previous_outputs[B_READY]))
            fail($sformatf("%0s rose with no idle cycle before it (SHR, SHS, TX, READY were %b%b%b%b)",
                           which, previous_outputs[B_SHR],
                           previous_outputs[B_SHS], previous_outputs[B_TX],
                           previous_outputs[B_READY]));
        if (previous_outputs[B_SHS] && !shs && !sel && bias_en)
            fail("SEL fell with SHS, not one cycle after it");
        if (ready && sel)
            fail("SEL high in READY");
        if ((pre || rst_pix || tx || sel || shr || shs || ready) && !(bias_en && en))
            fail("a control high while BIAS_EN or EN is low");
    endtask

    // Every state must have seen a wake drop; a state of three cycles or more at its first,
    // its last and at least one other cycle.
    task automatic report_drops(input bit required);
        for (int s = 0; s < STATES; s++) begin
            string at;
            int    n;
            int    length;
            at = "";
            n = 0;
            length = s == S_OFF ? 1 : expected_cycles(s);
            for (int c = 0; c < 64; c++)
                if (drop_cycles[s][c]) begin
                    at = $sformatf("%0s %0d", at, c + 1);
                    n++;
                end
            if (n == 0) at = " none";
            $display("%0s sequencer: wake dropped in %0s %0d times, at its cycles%0s (of %0d)",
                     NAME, state_name(s), drops[s], at, length);
            if (required) begin
                if (drops[s] == 0)
                    fail($sformatf("no wake drop in %0s", state_name(s)));
                else if (length >= 3 && (!drop_cycles[s][0] || !drop_cycles[s][length - 1] || n < 3))
                    fail($sformatf("wake drops in %0s reach fewer than its first, a middle and its last cycle",
                                   state_name(s)));
            end
        end
        $display("%0s sequencer: %0d wake-ups; wake edge to outputs %0.1f to %0.1f ns",
                 NAME, starts, latency_min, latency_max);
    endtask

endmodule

module raikol_sequencer_tb;

    localparam real CLK_PERIOD = 50.0;  // 20 MHz

    // The counts that the README gives for the sequencer; main's defaults must equal them.
    localparam int PRE_CYCLES      = 3;
    localparam int SHUTTER_CYCLES  = 4;
    localparam int BIAS_CYCLES     = 12;
    localparam int RESET_CYCLES    = 4;
    localparam int SAMPLE_R_CYCLES = 10;
    localparam int TRANSFER_CYCLES = 4;
    localparam int SAMPLE_S_CYCLES = 16;
    localparam int READY_CYCLES    = 8;
    localparam int ROW_CYCLES      = RESET_CYCLES + SAMPLE_R_CYCLES + 1 + TRANSFER_CYCLES +
                                     SAMPLE_S_CYCLES + 1 + READY_CYCLES + 1;

    // Other counts for the second sequencer.
    localparam int ALT_PRE      = 2;
    localparam int ALT_SHUTTER  = 3;
    localparam int ALT_BIAS     = 8;
    localparam int ALT_RESET    = 2;
    localparam int ALT_SAMPLE_R = 5;
    localparam int ALT_TRANSFER = 2;
    localparam int ALT_SAMPLE_S = 6;
    localparam int ALT_READY    = 3;

    // A wake edge, rising or falling, reaches the outputs within 3 clock cycles: one each for
    // the two synchroniser flops and one for the registered outputs.
    localparam int WAKE_LATENCY_CYCLES = 3;

    // CDS bounds: a dark row within 2 mV of zero; a lit row's CDS per volt of floating-diffusion
    // signal within the specification's CDS gain range.
    localparam real DARK_CDS_MAX = 2.0e-3;
    localparam real CDS_GAIN_MIN = 0.5;
    localparam real CDS_GAIN_MAX = 1.0;
    localparam int  CDS_ROWS = 6;

    // The wake-edge sweep: 0.5 ns steps over the clock period; wake stays high through the
    // wake-up, two whole rows and half a third.
    localparam real SWEEP_STEP   = 0.5;
    localparam int  SWEEP_STEPS  = 100;  // CLK_PERIOD / SWEEP_STEP
    localparam int  SWEEP_CYCLES = BIAS_CYCLES + 2 * ROW_CYCLES + ROW_CYCLES / 2;
    localparam int  SWEEP_ROWS   = 2;

    // cycles to rest with wake low between runs: the latency and a margin
    localparam int REST_CYCLES = WAKE_LATENCY_CYCLES + 5;

    // Bound on the whole run, in clock cycles, above what the steps below take (about 17,000).
    localparam int MAX_CYCLES = 40000;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic wake = 1'b0;
    logic checking = 1'b0;
    int   failures = 0;

    always #(CLK_PERIOD / 2) clk = ~clk;

    task automatic fail(input string reason);
        failures++;
        $display("FAIL at %0.1f ns, bench: %0s", $realtime, reason);
    endtask

    // main sequencer, at its default parameters, and the channel model on its lines
    logic bias_en, pre, rst_pix, tx, sel, shr, shs, en, ready;

    raikol_sequencer dut (
        .clk, .rst_n, .wake, .bias_en, .pre, .rst_pix, .tx, .sel, .shr, .shs, .en, .ready
    );

    raikol_sequencer_check #(
        .NAME("main"), .PRE_CYCLES(PRE_CYCLES), .SHUTTER_CYCLES(SHUTTER_CYCLES),
        .BIAS_CYCLES(BIAS_CYCLES), .RESET_CYCLES(RESET_CYCLES), .SAMPLE_R_CYCLES(SAMPLE_R_CYCLES),
        .TRANSFER_CYCLES(TRANSFER_CYCLES), .SAMPLE_S_CYCLES(SAMPLE_S_CYCLES),
        .READY_CYCLES(READY_CYCLES), .CLK_PERIOD(CLK_PERIOD),
        .LATENCY_CYCLES(WAKE_LATENCY_CYCLES)
    ) main_check (
        .clk, .enable(checking), .wake, .bias_en, .pre, .rst_pix, .tx, .sel, .shr, .shs, .en,
        .ready
    );

    real signal_v = 0.0;
    real out_r, out_s;

    raikol_model model (
        .bias_en, .pre, .rst_pix, .tx, .sel, .shr, .shs, .en, .signal_v, .out_r, .out_s
    );

    // second sequencer, other counts
    logic alt_bias_en, alt_pre, alt_rst_pix, alt_tx, alt_sel, alt_shr, alt_shs, alt_en, alt_ready;

    raikol_sequencer #(
        .PRE_CYCLES(ALT_PRE), .SHUTTER_CYCLES(ALT_SHUTTER), .BIAS_CYCLES(ALT_BIAS),
        .RESET_CYCLES(ALT_RESET), .SAMPLE_R_CYCLES(ALT_SAMPLE_R),
        .TRANSFER_CYCLES(ALT_TRANSFER), .SAMPLE_S_CYCLES(ALT_SAMPLE_S), .READY_CYCLES(ALT_READY)
    ) dut_alt (
        .clk, .rst_n, .wake, .bias_en(alt_bias_en), .pre(alt_pre), .rst_pix(alt_rst_pix),
        .tx(alt_tx), .sel(alt_sel), .shr(alt_shr), .shs(alt_shs), .en(alt_en), .ready(alt_ready)
    );

    raikol_sequencer_check #(
        .NAME("alt"), .PRE_CYCLES(ALT_PRE), .SHUTTER_CYCLES(ALT_SHUTTER), .BIAS_CYCLES(ALT_BIAS),
        .RESET_CYCLES(ALT_RESET), .SAMPLE_R_CYCLES(ALT_SAMPLE_R),
        .TRANSFER_CYCLES(ALT_TRANSFER), .SAMPLE_S_CYCLES(ALT_SAMPLE_S),
        .READY_CYCLES(ALT_READY), .CLK_PERIOD(CLK_PERIOD), .LATENCY_CYCLES(WAKE_LATENCY_CYCLES)
    ) alt_check (
        .clk, .enable(checking), .wake, .bias_en(alt_bias_en), .pre(alt_pre),
        .rst_pix(alt_rst_pix), .tx(alt_tx), .sel(alt_sel), .shr(alt_shr), .shs(alt_shs),
        .en(alt_en), .ready(alt_ready)
    );

    task automatic check_parameter(input string name, input int value, input int documented);
        if (value != documented)
            fail($sformatf("main sequencer's %0s is %0d; the README gives %0d", name, value,
                           documented));
    endtask

    task automatic rest();
        repeat (REST_CYCLES) @(posedge clk);
    endtask

    // floating-diffusion signal of each CDS row, V (0: dark)
    function automatic real row_signal(input int row);
        case (row)
            1:       return 0.4;
            2:       return 0.2;
            4:       return 0.1;
            default: return 0.0;
        endcase
    endfunction

    // Reads the CDS (out_r - out_s) at two points of the READY window: its middle cycle and
    // its last.
    task automatic read_cds(input int row, input int cycle);
        real cds, gain, v;
        v = row_signal(row);
        cds = out_r - out_s;
        if (ready !== 1'b1) begin
            fail($sformatf("row %0d: READY low where the CDS is read", row));
        end else if (cds != cds) begin
            fail($sformatf("row %0d: the model's CDS is not a number", row));
        end else if (v == 0.0) begin
            $display("CDS row %0d, dark: %0.3f mV in READY cycle %0d of %0d", row, cds * 1e3,
                     cycle, READY_CYCLES);
            if (cds > DARK_CDS_MAX || cds < -DARK_CDS_MAX)
                fail($sformatf("dark row %0d: CDS %0.3f mV, bound %0.1f mV", row, cds * 1e3,
                               DARK_CDS_MAX * 1e3));
        end else begin
            gain = cds / v;
            $display("CDS row %0d, %0.0f mV signal: %0.3f mV, %0.4f V/V in READY cycle %0d of %0d",
                     row, v * 1e3, cds * 1e3, gain, cycle, READY_CYCLES);
            if (gain < CDS_GAIN_MIN || gain > CDS_GAIN_MAX)
                fail($sformatf("row %0d: CDS gain %0.4f V/V outside %0.1f to %0.1f", row, gain,
                               CDS_GAIN_MIN, CDS_GAIN_MAX));
        end
    endtask

    // 1. One wake-up and CDS_ROWS rows; each row's signal is set when its RESET begins, before
    //    its transfer, and read in its READY window.
    task automatic cds_rows();
        int waited;
        signal_v = 0.0;
        @(posedge clk);
        #10 wake = 1'b1;
        for (int row = 0; row < CDS_ROWS; row++) begin
            waited = 0;
            do begin
                @(negedge clk);
                waited++;
            end while (!(rst_pix && sel) && waited <= BIAS_CYCLES + ROW_CYCLES + WAKE_LATENCY_CYCLES);
            if (!(rst_pix && sel)) begin
                fail($sformatf("row %0d never began", row));
                break;
            end
            signal_v = row_signal(row);
            waited = 0;
            do begin
                @(negedge clk);
                waited++;
            end while (!ready && waited <= ROW_CYCLES);
            if (!ready) begin
                fail($sformatf("row %0d never reached READY", row));
                break;
            end
            // READY's first cycle is sampled here
            for (int cycle = 1; cycle <= READY_CYCLES; cycle++) begin
                if (cycle > 1) @(negedge clk);
                if (cycle == READY_CYCLES / 2 || cycle == READY_CYCLES) read_cds(row, cycle);
            end
        end
        @(posedge clk);
        #10 wake = 1'b0;
        signal_v = 0.0;
        rest();
    endtask

    // 2. wake high, then dropped so that cycle `cycle` (0: BIAS_EN's first) is the last one
    //    shown before the outputs fall: wake rises 10 ns after a clock edge E, the outputs
    //    rise at E + 3 cycles, and wake falls at E + 10 ns + (cycle + 1) cycles.
    task automatic drop_at(input int cycle);
        @(posedge clk);
        #10 wake = 1'b1;
        #((cycle + 1) * CLK_PERIOD) wake = 1'b0;
        rest();
    endtask

    // a state that starts at cycle `first` and lasts `length`: its first, middle and last cycle
    task automatic drop_in(input int first, input int length);
        drop_at(first);
        if (length > 2) drop_at(first + length / 2);
        if (length > 1) drop_at(first + length - 1);
    endtask

    task automatic drop_tests();
        int first;
        // OFF: wake pulses of 20 ns, one between clock edges and one across an edge
        @(posedge clk);
        #10 wake = 1'b1;
        #20 wake = 1'b0;
        rest();
        @(posedge clk);
        #40 wake = 1'b1;
        #20 wake = 1'b0;
        rest();
        // the wake-up
        drop_in(0, PRE_CYCLES);
        drop_in(PRE_CYCLES, SHUTTER_CYCLES);
        drop_in(PRE_CYCLES + SHUTTER_CYCLES, BIAS_CYCLES - PRE_CYCLES - SHUTTER_CYCLES);
        // the first two rows
        for (int row = 0; row < 2; row++) begin
            first = BIAS_CYCLES + row * ROW_CYCLES;
            drop_in(first, RESET_CYCLES);
            first += RESET_CYCLES;
            drop_in(first, SAMPLE_R_CYCLES);
            first += SAMPLE_R_CYCLES;
            drop_in(first, 1);
            first += 1;
            drop_in(first, TRANSFER_CYCLES);
            first += TRANSFER_CYCLES;
            drop_in(first, SAMPLE_S_CYCLES);
            first += SAMPLE_S_CYCLES;
            drop_in(first, 1);
            first += 1;
            drop_in(first, READY_CYCLES);
            first += READY_CYCLES;
            drop_in(first, 1);
        end
    endtask

    // 3. wake rises at `phase` after a clock edge, stays high SWEEP_CYCLES cycles and falls at
    //    the same phase; the sequence in between must be whole: one wake-up and SWEEP_ROWS
    //    rows ended (main), at least SWEEP_ROWS (alt).
    task automatic phase_sweep();
        real phase;
        int  main_starts, alt_starts;
        for (int step = 0; step < SWEEP_STEPS; step++) begin
            phase = step * SWEEP_STEP;
            main_starts = main_check.starts;
            alt_starts = alt_check.starts;
            @(posedge clk);
            if (step > 0) #(phase);
            wake = 1'b1;
            repeat (SWEEP_CYCLES) @(posedge clk);
            if (step > 0) #(phase);
            wake = 1'b0;
            rest();
            if (main_check.starts != main_starts + 1 || alt_check.starts != alt_starts + 1)
                fail($sformatf("wake edges at %0.1f ns after the clock: %0d and %0d wake-ups (main, alt), expected 1",
                               phase, main_check.starts - main_starts,
                               alt_check.starts - alt_starts));
            if (main_check.rows_done != SWEEP_ROWS || alt_check.rows_done < SWEEP_ROWS)
                fail($sformatf("wake edges at %0.1f ns after the clock: %0d and %0d rows ended (main, alt), expected %0d and %0d or more",
                               phase, main_check.rows_done, alt_check.rows_done, SWEEP_ROWS,
                               SWEEP_ROWS));
        end
    endtask

    initial begin
        #(MAX_CYCLES * CLK_PERIOD);
        $display("FAIL at %0.1f ns, bench: ran past %0d clock cycles", $realtime, MAX_CYCLES);
        $fatal(1, "sequencer bench overran");
    end

    initial begin
        check_parameter("PRE_CYCLES", dut.PRE_CYCLES, PRE_CYCLES);
        check_parameter("SHUTTER_CYCLES", dut.SHUTTER_CYCLES, SHUTTER_CYCLES);
        check_parameter("BIAS_CYCLES", dut.BIAS_CYCLES, BIAS_CYCLES);
        check_parameter("RESET_CYCLES", dut.RESET_CYCLES, RESET_CYCLES);
        check_parameter("SAMPLE_R_CYCLES", dut.SAMPLE_R_CYCLES, SAMPLE_R_CYCLES);
        check_parameter("TRANSFER_CYCLES", dut.TRANSFER_CYCLES, TRANSFER_CYCLES);
        check_parameter("SAMPLE_S_CYCLES", dut.SAMPLE_S_CYCLES, SAMPLE_S_CYCLES);
        check_parameter("READY_CYCLES", dut.READY_CYCLES, READY_CYCLES);

        // reset with wake low, released off the clock edge
        #5 rst_n = 1'b0;
        #1 checking = 1'b1;
        repeat (3) @(posedge clk);
        #7 rst_n = 1'b1;
        rest();

        cds_rows();
        drop_tests();
        phase_sweep();

        main_check.report_drops(1'b1);
        alt_check.report_drops(1'b0);
        $display("failures = %0d", failures + main_check.failures + alt_check.failures);
        $finish;
    end

endmodule
