// Reset test of the readout sequencer. Icarus (iverilog -g2012).
//
// Five sequencers, each in its own case, have rst_n asserted at the same moment, between
// clock edges, and released HOLD_CYCLES later, also between edges:
//   0. from power-up (every flop unknown), wake low, the clock stopped until two cycles into
//      the reset;
//   1. from power-up, wake high, the clock running;
//   2. from power-up, wake high, the clock stopped until two cycles into the reset;
//   3. running a row, wake held high through the reset and after it;
//   4. running a row, wake dropped with the reset and held low.
// All nine outputs are read 1 ns after the assertion (before any clock edge), at each falling
// clock edge in the reset, 1 ns after the release, and at each falling edge for AFTER_CYCLES
// after it. Each output found X or Z at a read counts once, and is printed as a line
// "UNKNOWN at <time> ns, case <n>: <output> is <value>". The count ends the run as
// "unknown_outputs = N".

`timescale 1ns / 1ps

module raikol_sequencer_reset_tb;

    localparam real CLK_PERIOD  = 50.0;  // 20 MHz
    localparam int  CASES       = 5;
    localparam int  HOLD_CYCLES = 4;
    // the release takes two clock edges and a start three more; then a row's first states
    localparam int  AFTER_CYCLES = 24;
    // the reset is asserted this long after time 0: 40 cycles and a fraction, so the running
    // cases are inside a row (row 0 begins 12 cycles after BIAS_EN rises)
    localparam real ASSERT_AT = 40 * CLK_PERIOD + 13.7;
    localparam real RELEASE_AT = ASSERT_AT + HOLD_CYCLES * CLK_PERIOD + 21.9;

    logic clk = 1'b0;
    always #(CLK_PERIOD / 2) clk = ~clk;

    logic [CASES-1:0] rst_n = '1;
    logic [CASES-1:0] wake = '0;
    logic [CASES-1:0] clock_on = '1;
    wire  [9*CASES-1:0] outputs;

    for (genvar i = 0; i < CASES; i++) begin : seq
        wire gated_clk = clk & clock_on[i];
        raikol_sequencer dut (
            .clk    (gated_clk),
            .rst_n  (rst_n[i]),
            .wake   (wake[i]),
            .bias_en(outputs[9*i+8]),
            .pre    (outputs[9*i+7]),
            .rst_pix(outputs[9*i+6]),
            .tx     (outputs[9*i+5]),
            .sel    (outputs[9*i+4]),
            .shr    (outputs[9*i+3]),
            .shs    (outputs[9*i+2]),
            .en     (outputs[9*i+1]),
            .ready  (outputs[9*i+0])
        );
    end

    int unknown_outputs = 0;

    function automatic string output_name(input int bit_index);
        case (bit_index)
            8:       return "bias_en";
            7:       return "pre";
            6:       return "rst_pix";
            5:       return "tx";
            4:       return "sel";
            3:       return "shr";
            2:       return "shs";
            1:       return "en";
            default: return "ready";
        endcase
    endfunction

    task automatic read_outputs();
        logic value;
        for (int c = 0; c < CASES; c++)
            for (int b = 8; b >= 0; b--) begin
                value = outputs[9*c+b];
                if (value === 1'bx || value === 1'bz) begin
                    unknown_outputs++;
                    $display("UNKNOWN at %0.1f ns, case %0d: %0s is %b", $realtime, c,
                             output_name(b), value);
                end
            end
    endtask

    initial begin
        // cases 0 and 2: no clock from power-up until two cycles into the reset
        clock_on[0] = 1'b0;
        clock_on[2] = 1'b0;
        // cases 1 and 2: wake high from power-up
        wake[1] = 1'b1;
        wake[2] = 1'b1;
        // cases 3 and 4: a proper reset first, then wake high, so they run a row
        #5 rst_n[3] = 1'b0;
        rst_n[4] = 1'b0;
        #(3 * CLK_PERIOD) rst_n[3] = 1'b1;
        rst_n[4] = 1'b1;
        #(2 * CLK_PERIOD) wake[3] = 1'b1;
        wake[4] = 1'b1;

        // the reset, between clock edges
        #(ASSERT_AT - $realtime);
        rst_n = '0;
        wake[4] = 1'b0;
        #1 read_outputs();
        for (int cycle = 0; cycle < HOLD_CYCLES; cycle++) begin
            @(negedge clk);
            if (cycle == 1) begin
                clock_on[0] = 1'b1;
                clock_on[2] = 1'b1;
            end
            if ($realtime < RELEASE_AT) read_outputs();
        end
        #(RELEASE_AT - $realtime);
        rst_n = '1;
        #1 read_outputs();
        repeat (AFTER_CYCLES) begin
            @(negedge clk);
            read_outputs();
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
