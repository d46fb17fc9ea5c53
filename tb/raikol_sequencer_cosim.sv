// Vector ports for ngspice d_cosim: one input vector, one output vector.

`timescale 1ns / 1ps

module raikol_sequencer_cosim (
    input  logic [2:0] controls,
    output logic [8:0] drives
);

    raikol_sequencer sequencer (
        .clk    (controls[0]),
        .rst_n  (controls[1]),
        .wake   (controls[2]),
        .bias_en(drives[0]),
        .pre    (drives[1]),
        .rst_pix(drives[2]),
        .tx     (drives[3]),
        .sel    (drives[4]),
        .shr    (drives[5]),
        .shs    (drives[6]),
        .en     (drives[7]),
        .ready  (drives[8])
    );

endmodule
