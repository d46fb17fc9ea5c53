// Raikol column readout channel: real-number model for Icarus.
//
// Nodes and their equations (SI units; midpoint rule):
//
//   floating diffusion  v_fd = vdd in reset, fd_reset after it; + kick_up when TX rises,
//                       + kick_dn when TX falls; the transfer lowers it by signal_v,
//                       spread over transfer_ramp from transfer_delay after TX rises;
//                       while it floats, it follows the column by fd_alpha (the follower's
//                       gate-source capacitance over the diffusion's)
//   pixel follower      I_SF = 2 n beta U_T^2 ln^2(1 + exp((V_P(v_fd) - v_x) / 2 U_T)),
//                       v_x = v_col + I_SF R_s(v_col)   (EKV law)
//                       R_s(v) = R_0 + 1 / (G_sel (V_on - v))   (the line, and the row
//                       select in triode, whose conductance falls as the column rises)
//                       V_P(v_g) = v_g - V_T0 - gamma (sqrt(v_g - V_T0 + r^2) - r),
//                       r = sqrt(phi) + gamma / 2, n = 1 + gamma / (2 sqrt(V_P + phi))
//   column sink         I_B(v) = I_B0 (1 + lambda x + lambda2 x^2) (1 - exp(-v / v_knee)),
//                       x = v - v_ref
//   column              C_col(v) dv_col/dt = I_SF - I_B - I_pre - I_sw,s - I_sw,r
//                       C_col(v) = c0 + c1 (v - v_ref)
//   sample switches     I_sw = G_sw(v_lo) (v_col - v_hold),  G_sw(v) = g0 + g1 (v - v_ref),
//                       v_lo the lower of its two ends
//   hold nodes          C_h dv_hold/dt = I_sw; on opening,
//                       v_hold += p0 + p1 (v_hold - v_ref) + p2 (v_hold - v_ref)^2
//   output followers    C_out dv_out/dt = I_F(v_hold, v_out) - I_BUF(v_out), I_F the same
//                       law with its own fit and no series resistance, I_BUF the sink's form
//
// Time steps adapt between 0.1 and 1 ns so that no node moves more than 0.5 mV in one.
//
// Every parameter comes from the model bench's block runs at one corner (raikol/model_bench.py
// writes them as 'name value' lines; +model_params=FILE reads them, and a file must set every
// one). Without a file the model keeps the defaults below: the block runs at the typical
// corner (tt, 1.8 V, 27 C) on the extracted sink, sample-and-hold and buffers.
// law = 1 swaps the follower law for the exponential law of the settling estimator,
// I_SF = I_SE exp((a v_fd - v_col) / U_E), with the slope a and the conductance I_B / U_E of
// the EKV law at the signal level, which the model bench uses to split
// the estimator's gap to the transistors; kick_scale = 0 removes the transfer-gate kicks.

`timescale 1ns / 1ps

module raikol_model (
    input  logic bias_en,
    input  logic pre,
    input  logic rst_pix,
    input  logic tx,
    input  logic sel,
    input  logic shr,
    input  logic shs,
    input  logic en,
    input  real  signal_v,   // floating-diffusion drop that the next transfer makes, V
    output real  out_r,      // held reset output at the ADC load, V
    output real  out_s       // held signal output at the ADC load, V
);

    localparam real DT_MIN = 0.1;        // ns
    localparam real DT_MAX = 1.0;        // ns
    localparam real DV_STEP = 0.5e-3;    // V: the most a node moves in one step
    localparam real HEADROOM = 0.05;     // V: R_s is held at its value this far below V_on
    localparam int  PARAMETER_COUNT = 53;

    // parameters: defaults from the model bench at tt
    real vdd            = 1.8;
    real ut             = 0.0258649;  // kT/q at the corner's temperature
    real pix_beta       = 0.000995313;
    real pix_vt0        = 0.607223;
    real pix_gamma      = 0.355868;
    real pix_phi        = 0.362959;
    real pix_r0         = 681.418;
    real pix_gsel       = 0.00702981;
    real pix_von        = 1.06652;
    real law            = 0;
    real pix_ise        = 1.74606e-10;
    real pix_a          = 0.839668;
    real pix_ue         = 0.0598563;
    real sink_ib        = 4.98739e-06;
    real sink_lambda    = 0.00368749;
    real sink_lambda2   = -0.000740602;
    real sink_knee      = 0.0439947;
    real pre_g          = 2.59321e-05;
    real v_ref          = 0.7;
    real col_c0         = 4.02819e-12;
    real col_c1         = -7.83125e-13;
    real fd_alpha       = 0.121102;
    real sw_g0_s        = 0.000198506;
    real sw_g1_s        = -0.00019124;
    real sw_g0_r        = 0.000198506;
    real sw_g1_r        = -0.00019124;
    real hold_c_s       = 1.04812e-12;
    real hold_c_r       = 1.04803e-12;
    real ped_p0_s       = -0.00510669;
    real ped_p1_s       = 0.0023388;
    real ped_p2_s       = 0.00393571;
    real ped_p0_r       = -0.00510692;
    real ped_p1_r       = 0.0023385;
    real ped_p2_r       = 0.003935;
    real buf_beta       = 0.0047801;
    real buf_vt0        = -0.0717122;
    real buf_gamma      = 0.898123;
    real buf_phi        = 4.95242;
    real buf_ib         = 1.07647e-05;
    real buf_lambda     = 0.0695294;
    real buf_lambda2    = -0.0582003;
    real buf_knee       = 0.0424661;
    real out_c          = 1.07583e-12;
    real fd_reset       = 1.79135;
    real kick_up        = 0.01351;
    real kick_dn        = -0.01578;
    real kick_scale     = 1;
    real transfer_delay = 60.0;  // ns: the bench's charge pulse (photodiode model), 60 ns after TX
    real transfer_ramp  = 22.0;  // ns
    real col_init       = 0.0;
    real hold_init      = 0.0;
    real out_init       = 0.0;
    real fd_init        = 1.79135;

    // state
    real v_fd, v_col, v_r, v_s, v_outr, v_outs;
    real i_sf;                           // last follower current, the solver's start
    real transfer_left, transfer_rate, transfer_start;
    logic transferring;

    assign out_r = v_outr;
    assign out_s = v_outs;

    // ---- parameter file ---------------------------------------------------------------------

    function automatic bit set_parameter(input string name, input real value);
        set_parameter = 1'b1;
        if      (name == "vdd")             vdd = value;
        else if (name == "ut")              ut = value;
        else if (name == "pix_beta")        pix_beta = value;
        else if (name == "pix_vt0")         pix_vt0 = value;
        else if (name == "pix_gamma")       pix_gamma = value;
        else if (name == "pix_phi")         pix_phi = value;
        else if (name == "pix_r0")          pix_r0 = value;
        else if (name == "pix_gsel")        pix_gsel = value;
        else if (name == "pix_von")         pix_von = value;
        else if (name == "law")             law = value;
        else if (name == "pix_ise")         pix_ise = value;
        else if (name == "pix_a")           pix_a = value;
        else if (name == "pix_ue")          pix_ue = value;
        else if (name == "sink_ib")         sink_ib = value;
        else if (name == "sink_lambda")     sink_lambda = value;
        else if (name == "sink_lambda2")    sink_lambda2 = value;
        else if (name == "sink_knee")       sink_knee = value;
        else if (name == "pre_g")           pre_g = value;
        else if (name == "v_ref")           v_ref = value;
        else if (name == "col_c0")          col_c0 = value;
        else if (name == "col_c1")          col_c1 = value;
        else if (name == "fd_alpha")        fd_alpha = value;
        else if (name == "sw_g0_s")         sw_g0_s = value;
        else if (name == "sw_g1_s")         sw_g1_s = value;
        else if (name == "sw_g0_r")         sw_g0_r = value;
        else if (name == "sw_g1_r")         sw_g1_r = value;
        else if (name == "hold_c_s")        hold_c_s = value;
        else if (name == "hold_c_r")        hold_c_r = value;
        else if (name == "ped_p0_s")        ped_p0_s = value;
        else if (name == "ped_p1_s")        ped_p1_s = value;
        else if (name == "ped_p2_s")        ped_p2_s = value;
        else if (name == "ped_p0_r")        ped_p0_r = value;
        else if (name == "ped_p1_r")        ped_p1_r = value;
        else if (name == "ped_p2_r")        ped_p2_r = value;
        else if (name == "buf_beta")        buf_beta = value;
        else if (name == "buf_vt0")         buf_vt0 = value;
        else if (name == "buf_gamma")       buf_gamma = value;
        else if (name == "buf_phi")         buf_phi = value;
        else if (name == "buf_ib")          buf_ib = value;
        else if (name == "buf_lambda")      buf_lambda = value;
        else if (name == "buf_lambda2")     buf_lambda2 = value;
        else if (name == "buf_knee")        buf_knee = value;
        else if (name == "out_c")           out_c = value;
        else if (name == "fd_reset")        fd_reset = value;
        else if (name == "kick_up")         kick_up = value;
        else if (name == "kick_dn")         kick_dn = value;
        else if (name == "kick_scale")      kick_scale = value;
        else if (name == "transfer_delay")  transfer_delay = value;
        else if (name == "transfer_ramp")   transfer_ramp = value;
        else if (name == "col_init")        col_init = value;
        else if (name == "hold_init")       hold_init = value;
        else if (name == "out_init")        out_init = value;
        else if (name == "fd_init")         fd_init = value;
        else set_parameter = 1'b0;
    endfunction

    task automatic read_parameters(input string file);
        integer handle, fields, count;
        string line, name;
        real value;
        handle = $fopen(file, "r");
        if (handle == 0) $fatal(1, "raikol_model: cannot open %s", file);
        count = 0;
        while ($fgets(line, handle)) begin
            fields = $sscanf(line, "%s %f", name, value);
            if (fields <= 0 || name.substr(0, 0) == "#") continue;
            if (fields != 2) $fatal(1, "raikol_model: %s: unreadable line '%s'", file, line);
            if (!set_parameter(name, value))
                $fatal(1, "raikol_model: %s: unknown parameter %s", file, name);
            count++;
        end
        $fclose(handle);
        if (count != PARAMETER_COUNT)
            $fatal(1, "raikol_model: %s sets %0d parameters, expected %0d", file, count,
                   PARAMETER_COUNT);
    endtask

    // ---- laws -------------------------------------------------------------------------------

    function real softplus(input real y);   // ln(1 + e^y)
        softplus = (y > 30.0) ? y + $ln(1.0 + $exp(-y)) : $ln(1.0 + $exp(y));
    endfunction

    function real logistic(input real y);
        logistic = (y > 30.0) ? 1.0 : $exp(y) / (1.0 + $exp(y));
    endfunction

    // EKV forward current with the body effect, and its slope against the source voltage
    task ekv(input real beta, input real vt0, input real gamma, input real phi,
                       input real vg, input real vs, output real current, output real slope);
        real root, radicand, vp, n, half, spread;
        root = $sqrt(phi) + gamma / 2.0;
        radicand = vg - vt0 + root * root;
        vp = vg - vt0 - gamma * ($sqrt(radicand > 1.0e-12 ? radicand : 1.0e-12) - root);
        radicand = vp + phi;
        n = 1.0 + gamma / (2.0 * $sqrt(radicand > 1.0e-6 ? radicand : 1.0e-6));
        half = (vp - vs) / (2.0 * ut);
        spread = softplus(half);
        current = 2.0 * n * beta * ut * ut * spread * spread;
        slope = -2.0 * n * beta * ut * spread * logistic(half);
    endtask

    // row select and line
    function real series(input real v);
        real headroom;
        headroom = pix_von - v;
        if (headroom < HEADROOM) headroom = HEADROOM;
        series = pix_r0 + 1.0 / (pix_gsel * headroom);
    endfunction

    // pixel follower into the column, solved with its series resistance (Newton)
    task follower(input real vg, input real v, input real start, output real current);
        real residual, slope, law_current, rs;
        if (law != 0) begin
            // capped at ten times the sink current, far above the falling edge it describes
            current = (pix_a * vg - v) / pix_ue;
            current = pix_ise * $exp(current > 50.0 ? 50.0 : current);
            if (current > 10.0 * sink_ib) current = 10.0 * sink_ib;
        end else begin
            rs = series(v);
            current = start > 0.0 ? start : 0.0;
            for (int k = 0; k < 6; k++) begin
                ekv(pix_beta, pix_vt0, pix_gamma, pix_phi, vg, v + current * rs, law_current,
                    slope);
                residual = current - law_current;
                current = current - residual / (1.0 - rs * slope);
                if (current < 0.0) current = 0.0;
                if (residual < 1.0e-12 && residual > -1.0e-12) break;
            end
        end
    endtask

    function real sink(input real ib, input real lambda, input real lambda2, input real knee,
                       input real v);
        real x;
        x = v - v_ref;
        sink = (v <= 0.0) ? 0.0
                          : ib * (1.0 + lambda * x + lambda2 * x * x) * (1.0 - $exp(-v / knee));
    endfunction

    function real switch_g(input real g0, input real g1, input real a, input real b);
        real low;
        low = (a < b) ? a : b;
        switch_g = g0 + g1 * (low - v_ref);
        if (switch_g < 1.0e-9) switch_g = 1.0e-9;
    endfunction

    // ---- derivatives of the node voltages (V/s) ---------------------------------------------

    task derivatives(input real col, input real r, input real s, input real outr,
                               input real outs, output real d_col, output real d_r,
                               output real d_s, output real d_outr, output real d_outs);
        real i_col, i_r, i_s, c_col, slope;
        i_col = 0.0;
        if (sel) begin
            follower(v_fd, col, i_sf, i_sf);
            i_col = i_sf;
        end
        if (bias_en) i_col = i_col - sink(sink_ib, sink_lambda, sink_lambda2, sink_knee, col);
        if (pre) i_col = i_col - pre_g * (col > 0.0 ? col : 0.0);
        i_r = shr ? switch_g(sw_g0_r, sw_g1_r, col, r) * (col - r) : 0.0;
        i_s = shs ? switch_g(sw_g0_s, sw_g1_s, col, s) * (col - s) : 0.0;
        c_col = col_c0 + col_c1 * (col - v_ref);
        d_col = (i_col - i_r - i_s) / c_col;
        d_r = i_r / hold_c_r;
        d_s = i_s / hold_c_s;
        ekv(buf_beta, buf_vt0, buf_gamma, buf_phi, r, outr, d_outr, slope);
        ekv(buf_beta, buf_vt0, buf_gamma, buf_phi, s, outs, d_outs, slope);
        if (en) begin
            d_outr = d_outr - sink(buf_ib, buf_lambda, buf_lambda2, buf_knee, outr);
            d_outs = d_outs - sink(buf_ib, buf_lambda, buf_lambda2, buf_knee, outs);
        end
        d_outr = d_outr / out_c;
        d_outs = d_outs / out_c;
    endtask

    // ---- time steps -------------------------------------------------------------------------

    initial begin
        string file;
        real step_ns;
        if ($value$plusargs("model_params=%s", file)) read_parameters(file);
        v_fd = fd_init;
        v_col = col_init;
        v_r = hold_init;
        v_s = hold_init;
        v_outr = out_init;
        v_outs = out_init;
        i_sf = 0.0;
        transferring = 1'b0;
        transfer_left = 0.0;
        step_ns = DT_MIN;
        forever begin
            #(step_ns);
            step(step_ns, step_ns);
        end
    end

    // one step of h ns; returns the length of the next
    task step(input real h_ns, output real next_ns);
        real h, k_col, k_r, k_s, k_outr, k_outs, m_col, m_r, m_s, m_outr, m_outs, dv, fastest;
        h = h_ns * 1.0e-9;
        // floating diffusion: reset, then the transfer's charge
        if (rst_pix) v_fd = vdd;
        if (transferring && $realtime >= transfer_start) begin
            dv = transfer_rate * h_ns;
            if (dv > transfer_left) dv = transfer_left;
            v_fd = v_fd - dv;
            transfer_left = transfer_left - dv;
            if (transfer_left <= 0.0) transferring = 1'b0;
        end
        // midpoint rule
        derivatives(v_col, v_r, v_s, v_outr, v_outs, k_col, k_r, k_s, k_outr, k_outs);
        derivatives(v_col + 0.5 * h * k_col, v_r + 0.5 * h * k_r, v_s + 0.5 * h * k_s,
                    v_outr + 0.5 * h * k_outr, v_outs + 0.5 * h * k_outs,
                    m_col, m_r, m_s, m_outr, m_outs);
        dv = h * m_col;
        if (v_col + dv < 0.0) dv = -v_col;
        v_col = v_col + dv;
        if (!rst_pix) v_fd = v_fd + fd_alpha * dv;
        v_r = v_r + h * m_r;
        v_s = v_s + h * m_s;
        v_outr = v_outr + h * m_outr;
        v_outs = v_outs + h * m_outs;
        // next step: no node moves more than DV_STEP
        fastest = abs_max(abs_max(abs_max(m_col, m_r), abs_max(m_s, m_outr)), m_outs);
        next_ns = (fastest > 0.0) ? DV_STEP / fastest * 1.0e9 : DT_MAX;
        if (next_ns > DT_MAX) next_ns = DT_MAX;
        if (next_ns < DT_MIN) next_ns = DT_MIN;
        if (transferring) next_ns = DT_MIN;
    endtask

    function real abs_max(input real a, input real b);
        real x, y;
        x = a < 0.0 ? -a : a;
        y = b < 0.0 ? -b : b;
        abs_max = x > y ? x : y;
    endfunction

    // ---- control edges ----------------------------------------------------------------------

    always @(negedge rst_pix) v_fd = fd_reset;

    always @(posedge tx) begin
        v_fd = v_fd + kick_scale * kick_up;
        transferring = signal_v > 0.0;
        transfer_left = signal_v;
        transfer_rate = signal_v / transfer_ramp;
        transfer_start = $realtime + transfer_delay;
    end

    always @(negedge tx) v_fd = v_fd + kick_scale * kick_dn;

    always @(negedge shs)
        v_s = v_s + ped_p0_s + ped_p1_s * (v_s - v_ref) + ped_p2_s * (v_s - v_ref) ** 2;

    always @(negedge shr)
        v_r = v_r + ped_p0_r + ped_p1_r * (v_r - v_ref) + ped_p2_r * (v_r - v_ref) ** 2;

endmodule
