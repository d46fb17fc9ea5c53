// Benches of the real-number model, on the same timing as the transistor decks.
//
// +mode=step  benches/readout.sp's controls: a dark frame, then a frame whose transfer lowers
//             the floating diffusion by +signal=V; writes +out=FILE from 3.0 us as a table
//             'time outs tx rst_n col' (s, V) for raikol.settling, the markers only inside
//             the measured frame as the deck writes them.
// +mode=ramp  benches/linearity.sp's 2.25 us frames: a settling frame, a trial frame at
//             +signal=V that scales the charge so that the last frame's floating-diffusion drop
//             is 405 mV, a settling frame, then 64 frames whose charge steps evenly from 0 to
//             that full scale; writes +out=FILE as 'frame signal output' rows (the floating diffusion's drop between the two samples, and the
//             CDS output), for raikol.linearity.
// +model_params=FILE is read by the model.

`timescale 1ns / 1ps

module raikol_model_tb;

    logic bias_en = 0, pre = 0, rst_pix = 0, tx = 0, sel = 0, shr = 0, shs = 0, en = 0;
    real signal_v = 0.0;
    real out_r, out_s;

    raikol_model dut (.*);

    string mode, file;
    real signal, vdd;
    integer handle;

    // controls of benches/readout.sp, each at the middle of its 2 ns source edge (ns)
    task automatic readout_frame();
        fork
            begin #21 bias_en = 1; en = 1; end
            begin #51 rst_pix = 1; #200 rst_pix = 0; #50 rst_pix = 1; #200 rst_pix = 0;
                  #2000 rst_pix = 1; #200 rst_pix = 0; #3500 rst_pix = 1; #200 rst_pix = 0; end
            begin #301 sel = 1; end
            begin #51 tx = 1; #200 tx = 0; #800 tx = 1; #200 tx = 0; #2000 tx = 1; #200 tx = 0; end
            begin #301 shr = 1; #700 shr = 0; #1500 shr = 1; #700 shr = 0; end
            begin #1051 shs = 1; #1000 shs = 0; #1200 shs = 1; end
            begin #3240 signal_v = signal; end
        join
    endtask

    // one 2.25 us frame of benches/linearity.sp, from its start: the sequencer's order, with
    // the idle cycle before TX and SHS and the HOLD cycle before SEL falls; the outputs read
    // at 90 % of READY
    task automatic linearity_frame(input real level, output real fd_drop, output real cds);
        real fd_reset_sample, fd_signal_sample;
        signal_v = level;
        fork
            begin #1 rst_pix = 1; #200 rst_pix = 0; end
            begin #1 sel = 1; #1800 sel = 0; end
            begin #1 shr = 1; #700 shr = 0; end
            begin #751 tx = 1; #200 tx = 0; end
            begin #751 shs = 1; #1000 shs = 0; end
            begin #680 fd_reset_sample = dut.v_fd; #1050 fd_signal_sample = dut.v_fd;
                  #430 cds = out_r - out_s; end
        join
        #90;
        fd_drop = fd_reset_sample - fd_signal_sample;
    endtask

    initial begin
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "raikol_model_tb: no +mode");
        if (!$value$plusargs("out=%s", file)) $fatal(1, "raikol_model_tb: no +out");
        if (!$value$plusargs("signal=%f", signal)) $fatal(1, "raikol_model_tb: no +signal");
        handle = $fopen(file, "w");
        if (handle == 0) $fatal(1, "raikol_model_tb: cannot write %s", file);
        #0 vdd = dut.vdd;
        if (mode == "step") begin
            fork
                readout_frame();
                begin
                    #3000;
                    $fdisplay(handle, "time outs tx rst_n col");
                    repeat (12400) begin
                        $fdisplay(handle, "%.6e %.9f %.3f %.3f %.9f", $realtime * 1e-9, out_s,
                                  tx ? vdd : 0.0, rst_pix ? 0.0 : vdd, dut.v_col);
                        #0.5;
                    end
                end
            join
        end else if (mode == "ramp") begin
            real drop, cds, full;
            bias_en = 1;
            en = 1;
            sel = 1;
            #99;
            // a trial frame at +signal, then the charge scaled so that the last frame's
            // floating-diffusion drop is 405 mV, as the linearity deck scales its light
            linearity_frame(0.0, drop, cds);
            linearity_frame(signal, drop, cds);
            full = signal * 0.405 / drop;
            linearity_frame(0.0, drop, cds);
            $fdisplay(handle, "frame signal output");
            for (int k = 0; k < 64; k++) begin
                linearity_frame(full * k / 63.0, drop, cds);
                $fdisplay(handle, "%0d %.9f %.9f", k + 2, drop, cds);
            end
        end else begin
            $fatal(1, "raikol_model_tb: unknown mode %s", mode);
        end
        $fclose(handle);
        $finish;
    end

endmodule
