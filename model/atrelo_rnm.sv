// atrelo_rnm: real-number model of atrelo's gain chain and RSSI, for the chip's top-level
// simulations. Pins as the block's: inp/inn and outp/outn as real voltages, rssi as a real,
// en, slow and clk as logic, rssi_valid from the block's own sequencer (rtl/wake_seq.sv,
// instantiated here). No transistor is inside.
//
// Every circuit figure comes from a parameter file ("name value" a line) that the model
// bench writes from block benches at the corner (scripts/model_bench.py); its path is the
// plusarg +atrelo_par=FILE. An unknown name, an unreadable line or a count of names other
// than NPAR stops the simulation.
//
// Time step: fixed, DT_NS = 1 ns. The fastest state is a stage's output pole (3.7 to 6.9 ns,
// 23 to 43 MHz, in the model bench's runs at the four corners); each pole, the I-V node and
// the filters are updated exactly for an input held over the step (y += (x - y)(1 -
// exp(-dt/tau))), so the step is stable at any tau and sets only the sampling: 500 samples a
// 2 MHz tone period (its fifth harmonic gets 50) and 125 a sequencer clock period; both
// periods are whole numbers of steps, so level steps and clock edges fall on steps. At 1 ns
// Icarus 13 runs about 20 us of block time a second.
//
// Not modelled: the offset loop (the model's chain has no offset; its high-pass, at most
// 200 kHz, is a first-order loss of at most 0.05 dB at 2 MHz before limiting), noise,
// mismatch, the rectifiers' own dynamics (a lim_rect driven at 2 MHz with a limited
// waveform gave 3 nA more than its DC transfer, ss_hot), and the supply. In power-down (en low) the
// stages, rectifiers, floor and follower are off and the states decay with their own time
// constants; the pin reads 0 V.

`timescale 1ns / 1ps

module atrelo_rnm #(
    parameter real DT_NS = 1.0          // the fixed step (see above)
) (
    input  real  inp,
    input  real  inn,
    input  logic en,
    input  logic slow,
    input  logic clk,
    output real  outp,
    output real  outn,
    output real  rssi,
    output logic rssi_valid
);
    // ---- parameters, from the bench's file -----------------------------------------
    real a_st [1:5];     // stage small-signal gain, V/V
    real tau_st [1:5];   // stage output pole, ns
    real vlim;           // stage limited differential swing (the law's asymptote), V
    real st_p;           // stage law's knee: 2.5 is near tanh, larger is harder
    real vcm;            // stage output common mode, V
    real r_i0;           // rectifier: a pair's full-drive current (the current at the limited
                         // swing), A
    real r_k;            // rectifier: the pair's ratio K (2 r_i0 / K+1 is the zero-input current)
    real r_vs;           // rectifier: input where the small device takes the whole tail, V
    real iv_r;           // R_iv as seen from isum (the isum mirror's ratio folded in), Ohm
    real iv_r2, iv_r3;   // the ends' bends (the floor loop's droop near zero current, the isum
                         // mirror's output conductance at the top), V/A^2 and V/A^3
    real iped0;          // the pedestal: the replica rectifier's zero-input current, A
    real iv_gped;        // pedestal gain: current taken from niv per A of the replica's output
    real iv_floor;       // the floor node: niv at zero net current, V
    real tau_niv;        // R_iv with C_niv, ns
    real tau_fast;       // R_f with C_fast (slow_q = 0), ns
    real tau_slow;       // R_f with C_fast + C_slow (slow_q = 1), ns
    real tau_sh_fast;    // the R_f short with C_fast (rf_short = 1, slow_q = 0), ns
    real tau_sh_slow;    // the R_f short with C_fast + C_slow, ns
    real f_v0, f_g1, f_g2, f_g3, f_ref;  // follower: rssi = f_v0 + f_g1 x + f_g2 x^2 + f_g3 x^3,
                                         // x = vfil - f_ref (its body effect and density)
    real det_win;        // lim_det: st4's differential output beyond which far is high, V

    localparam int NPAR = 33;   // the names above

    task automatic read_params;
        string path, line;
        reg [8*24-1:0] name;    // a name of up to 24 characters, compared as a vector
        int fd, n, seen;
        real val;
        if (!$value$plusargs("atrelo_par=%s", path)) path = "atrelo_rnm.par";
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "atrelo_rnm: cannot open the parameter file %s", path);
        seen = 0;
        // one "name value" a line; lines starting with # are comments
        while ($fgets(line, fd) > 0) begin
            if (line.len() > 1 && line.substr(0, 0) != "#") begin
                n = $sscanf(line, "%s %f", name, val);
                if (n != 2) $fatal(1, "atrelo_rnm: unreadable line in %s: %s", path, line);
                seen = seen + 1;
                case (name)
                    "a1": a_st[1] = val;  "a2": a_st[2] = val;  "a3": a_st[3] = val;
                    "a4": a_st[4] = val;  "a5": a_st[5] = val;
                    "tau1_ns": tau_st[1] = val;  "tau2_ns": tau_st[2] = val;
                    "tau3_ns": tau_st[3] = val;  "tau4_ns": tau_st[4] = val;
                    "tau5_ns": tau_st[5] = val;
                    "vlim": vlim = val;  "st_p": st_p = val;  "vcm": vcm = val;
                    "rect_i0": r_i0 = val;  "rect_k": r_k = val;  "rect_vs": r_vs = val;
                    "iv_r": iv_r = val;  "iv_r2": iv_r2 = val;  "iv_r3": iv_r3 = val;  "iped0": iped0 = val;  "iv_gped": iv_gped = val;  "iv_floor": iv_floor = val;
                    "tau_niv_ns": tau_niv = val;  "tau_fast_ns": tau_fast = val;
                    "tau_slow_ns": tau_slow = val;  "tau_short_fast_ns": tau_sh_fast = val;
                    "tau_short_slow_ns": tau_sh_slow = val;
                    "fol_v0": f_v0 = val;  "fol_g1": f_g1 = val;  "fol_g2": f_g2 = val;  "fol_g3": f_g3 = val;
                    "fol_ref": f_ref = val;  "det_win": det_win = val;
                    default: $fatal(1, "atrelo_rnm: unknown parameter %0s in %s", name, path);
                endcase
            end
        end
        $fclose(fd);
        if (seen != NPAR)
            $fatal(1, "atrelo_rnm: %0d parameters in %s, %0d expected", seen, path, NPAR);
    endtask

    // ---- the equations ---------------------------------------------------------------
    // one pole, exact for an input held over the step
    function automatic real pole(input real y, input real x, input real tau_ns);
        return y + (x - y) * (1.0 - $exp(-DT_NS / tau_ns));
    endfunction

    // a limiting stage's static law, tanh-like: small-signal gain a, limited swing vlim,
    // knee st_p: y = vlim z / (1 + |z|^p)^(1/p), z = a x / vlim
    function automatic real stage(input real x, input real a);
        real z;
        z = a * x / vlim;
        return vlim * z / ((1.0 + (z < 0.0 ? -z : z) ** st_p) ** (1.0 / st_p));
    endfunction

    // one unbalanced pair (square law, the reference's equations 2 and 3): the small
    // device's share of the tail r_i0 for a gate difference v (small minus large), with
    // u = v / r_vs: w = (sqrt((K+1) - K u^2) - u)/(K+1), I_small = r_i0 (u + w)^2 for
    // -1/sqrt(K) < u < 1; 0 below, r_i0 above; r_i0/(K+1) with no input
    function automatic real pair_small(input real v);
        real u, w;
        u = v / r_vs;
        if (u >= 1.0) return r_i0;
        if (u < 0.0 && r_k * u * u >= 1.0) return 0.0;
        w = ($sqrt((r_k + 1.0) - r_k * u * u) - u) / (r_k + 1.0);
        return r_i0 * (u + w) * (u + w);
    endfunction

    // the full-wave rectifier: two pairs with their inputs crossed, small drains joined
    function automatic real rect(input real v);
        return pair_small(v) + pair_small(-v);
    endfunction

    // the follower, fitted over the RSSI stage's range
    function automatic real follower(input real v);
        real x;
        x = v - f_ref;
        return f_v0 + x * (f_g1 + x * (f_g2 + x * f_g3));
    endfunction

    // ---- the sequencer and st4's detector -------------------------------------------
    logic lim, far, os_fast, rf_short, slow_q;
    wake_seq u_seq (
        .clk(clk), .en(en), .slow(slow), .lim(lim), .far(far),
        .os_fast(os_fast), .rf_short(rf_short), .slow_q(slow_q), .rssi_valid(rssi_valid)
    );

    // ---- states ------------------------------------------------------------------------
    real o [0:5];        // o[0]: the input, o[k]: stage k's differential output
    real isum, i_iv, v_flr, niv, vfil, v_cs, tau_f;
    logic slow_q_last;
    bit   ready = 1'b0;

    initial begin
        read_params();
        for (int k = 0; k <= 5; k++) o[k] = 0.0;
        niv = 0.0; vfil = 0.0; v_cs = 0.0; slow_q_last = 1'b0;
        rssi = 0.0; outp = vcm; outn = vcm; lim = 1'b0; far = 1'b0;
        ready = 1'b1;
    end

    always begin
        #(DT_NS);
        if (ready) begin
            // the chain: five stages, each its law then its pole; off, the outputs decay to 0
            o[0] = inp - inn;
            for (int k = 1; k <= 5; k++)
                o[k] = pole(o[k], en ? stage(o[k-1], a_st[k]) : 0.0, tau_st[k]);
            outp = vcm + 0.5 * o[5];
            outn = vcm - 0.5 * o[5];
            // st4's polarity and window, as lim_det gives them to the sequencer
            lim = (o[4] > 0.0);
            far = (o[4] > det_win) || (o[4] < -det_win);

            // successive detection: six rectifiers summed, less the pedestal (the replica
            // rectifier's zero-input current, times the pedestal mirror's gain)
            isum = 0.0;
            for (int k = 0; k <= 5; k++) isum = isum + rect(o[k]);
            i_iv = en ? (isum - iv_gped * iped0) : 0.0;
            v_flr = en ? iv_floor : 0.0;

            // R_iv on its floor, with C_niv
            niv = pole(niv, v_flr + i_iv * (iv_r + i_iv * (iv_r2 + i_iv * iv_r3)), tau_niv);

            // C_slow: joined to vfil while slow_q = 1 (charge shared as it joins), else
            // parked on the floor node
            if (slow_q && !slow_q_last)
                vfil = vfil + (v_cs - vfil) * (1.0 - tau_fast / tau_slow);
            slow_q_last = slow_q;
            // R_f (or its short, while rf_short) into C_fast, with C_slow while slow_q
            if (rf_short) tau_f = slow_q ? tau_sh_slow : tau_sh_fast;
            else          tau_f = slow_q ? tau_slow : tau_fast;
            vfil = pole(vfil, niv, tau_f);
            v_cs = slow_q ? vfil : v_flr;

            // the follower to the pin; pulled to vss in power-down
            rssi = en ? follower(vfil) : 0.0;
        end
    end

endmodule
