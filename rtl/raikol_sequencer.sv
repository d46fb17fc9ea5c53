// Readout sequencer for one Raikol column.
// While wake is high it powers the channel up, waits for the bias to settle (with a precharge
// pulse on the column and a photodiode reset), then reads rows: pixel reset, reset sample,
// charge transfer and signal sample, followed by a ready window in which the ADC samples the
// held output. wake passes a two-flop synchroniser and reset is released in step with the
// clock; every output is registered and low in reset and while asleep.

`timescale 1ns / 1ps

module raikol_sequencer #(
    parameter int PRE_CYCLES      = 3,
    parameter int SHUTTER_CYCLES  = 4,
    parameter int BIAS_CYCLES     = 12,
    parameter int RESET_CYCLES    = 4,
    parameter int SAMPLE_R_CYCLES = 10,
    parameter int TRANSFER_CYCLES = 4,
    parameter int SAMPLE_S_CYCLES = 16,
    parameter int READY_CYCLES    = 8
) (
    input  logic clk,
    input  logic rst_n,
    input  logic wake,
    output logic bias_en,
    output logic pre,
    output logic rst_pix,
    output logic tx,
    output logic sel,
    output logic shr,
    output logic shs,
    output logic en,
    output logic ready
);

    typedef enum logic [3:0] {
        OFF,
        WAKE,
        BIAS_WAIT,
        RESET,
        SAMPLE_R,
        GAP,
        TRANSFER,
        SAMPLE_S,
        HOLD,
        READY,
        IDLE
    } state_t;

    localparam int COUNT_WIDTH = 6;

    // reset: asserted at once, released on the clock
    logic reset_meta, reset_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta   <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta   <= 1'b1;
            reset_sync_n <= reset_meta;
        end
    end

    // wake synchroniser
    logic wake_meta, wake_sync;

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            wake_meta <= 1'b0;
            wake_sync <= 1'b0;
        end else begin
            wake_meta <= wake;
            wake_sync <= wake_meta;
        end
    end

    state_t state, state_next;
    logic [COUNT_WIDTH-1:0] count, count_next;

    function automatic logic [COUNT_WIDTH-1:0] cycles(input int value);
        return COUNT_WIDTH'(value - 1);
    endfunction

    // state and dwell counter
    always_comb begin
        state_next = state;
        count_next = count - 1'b1;
        if (!wake_sync) begin
            state_next = OFF;
            count_next = '0;
        end else if (state == OFF) begin
            state_next = WAKE;
            count_next = cycles(PRE_CYCLES);
        end else if (count == '0) begin
            case (state)
                WAKE: begin
                    state_next = BIAS_WAIT;
                    count_next = cycles(BIAS_CYCLES - PRE_CYCLES);
                end
                BIAS_WAIT, IDLE: begin
                    state_next = RESET;
                    count_next = cycles(RESET_CYCLES);
                end
                RESET: begin
                    state_next = SAMPLE_R;
                    count_next = cycles(SAMPLE_R_CYCLES);
                end
                SAMPLE_R: begin
                    state_next = GAP;
                    count_next = '0;
                end
                GAP: begin
                    state_next = TRANSFER;
                    count_next = cycles(TRANSFER_CYCLES);
                end
                TRANSFER: begin
                    state_next = SAMPLE_S;
                    count_next = cycles(SAMPLE_S_CYCLES);
                end
                SAMPLE_S: begin
                    state_next = HOLD;
                    count_next = '0;
                end
                HOLD: begin
                    state_next = READY;
                    count_next = cycles(READY_CYCLES);
                end
                READY: begin
                    state_next = IDLE;
                    count_next = '0;
                end
                default: begin
                    state_next = OFF;
                    count_next = '0;
                end
            endcase
        end
    end

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            state <= OFF;
            count <= '0;
        end else begin
            state <= state_next;
            count <= count_next;
        end
    end

    // registered outputs from the next state
    logic shutter;
    assign shutter = (state_next == BIAS_WAIT) &&
                     (count_next > cycles(BIAS_CYCLES - PRE_CYCLES - SHUTTER_CYCLES));

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            {bias_en, pre, rst_pix, tx, sel, shr, shs, en, ready} <= '0;
        end else begin
            bias_en <= state_next != OFF;
            en      <= state_next != OFF;
            pre     <= state_next == WAKE;
            rst_pix <= shutter || state_next == RESET;
            tx      <= shutter || state_next == TRANSFER;
            // HOLD, one cycle after SHS falls: SEL stays high while the slow SHS edge at the far
            // column closes the signal switch, and READY waits, so the ADC's kick-back reaches
            // the buffers only once both samples hold (design review R15)
            sel     <= state_next == RESET || state_next == SAMPLE_R || state_next == GAP ||
                       state_next == TRANSFER || state_next == SAMPLE_S || state_next == HOLD;
            shr     <= state_next == RESET || state_next == SAMPLE_R;
            shs     <= state_next == TRANSFER || state_next == SAMPLE_S;
            ready   <= state_next == READY;
        end
    end

endmodule
