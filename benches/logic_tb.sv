`timescale 1ns / 1ps
// logic_tb: self-checking bench of the logic

module logic_tb;
    localparam real TCK = 10.0;                       // 100 MHz
    logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, trim = 1'b0, lng = 1'b0, cmp = 1'b0;
    logic [1:0] gain = 2'b00;
    wire [23:0] dout;
    serlume_logic dut (.DIN({gain, cmp, lng, trim, start, rst_n, clk}), .DOUT(dout));

    always #(TCK / 2) clk = ~clk;                    // rising edges at 5, 15, 25 ... ns

    // ------------------------------------------------------------------ reference model
    int  m_r1, m_r2;                                  // reset release synchroniser
    int  m_s1, m_s2, m_s3;                            // START synchroniser + edge
    int  m_c1, m_c2;                                  // CMP synchroniser
    int  m_busy, m_t, m_trim, m_long, m_gain, m_done;
    int  m_hist [0:2047];                             // synchronised CMP in each cycle t
    int  m_valid, m_code, m_neg, m_ovf;               // a result (or the reset value) is held
    int  m_open;                                      // the signal ramp ended without a crossing

    task automatic model_reset();
        m_r1 = 0; m_r2 = 0; m_s1 = 0; m_s2 = 0; m_s3 = 0; m_c1 = 0; m_c2 = 0;
        m_busy = 0; m_t = 0; m_trim = 0; m_long = 0; m_gain = 0; m_done = 0;
        m_valid = 1; m_code = 0; m_neg = 0; m_ovf = 0; m_open = 0;
    endtask

    // x2..x8: AZ's end and every event after it 30 counts later (T_HGA), the signal ramp's release
    // 40 more (T_HG)
    function automatic int pre(input int g);
        return g != 0 ? 30 : 0;
    endfunction

    function automatic int t_sig(input int g);
        return g != 0 ? 340 : 270;
    endfunction

    function automatic int sig_len(input int lg);
        return lg ? 1088 : 320;
    endfunction

    // the count of one ramp: first k >= 10 with synchronised CMP high, else the ramp length
    function automatic int ramp_count(input int t_rel, input int len);
        for (int k = 10; k < len; k++)
            if (m_hist[t_rel + k]) return k;
        return len;
    endfunction

    always @(negedge rst_n) model_reset();

    always @(posedge clk) begin
        int in_rst, go, c2_new;
        if (!rst_n) model_reset();
        else begin
            in_rst = (m_r2 == 0);                     // the DUT's flops still see reset at this edge
            m_r2 = m_r1; m_r1 = 1;
            if (!in_rst) begin
                go = !m_busy && m_s2 && !m_s3;
                m_s3 = m_s2; m_s2 = m_s1; m_s1 = start;
                c2_new = m_c1; m_c2 = m_c1; m_c1 = cmp;
                if (go) begin
                    m_busy = 1; m_t = 0; m_trim = trim; m_long = lng; m_gain = gain; m_done = 0;
                    m_valid = 0;
                end else if (m_busy) begin
                    m_t = m_t + 1;
                    if (m_t == t_sig(m_gain) + sig_len(m_long)) begin
                        int nr, ns, d;
                        m_busy = 0; m_done = 1;
                        nr = ramp_count(98 + pre(m_gain), 64);
                        ns = ramp_count(t_sig(m_gain), sig_len(m_long));
                        d  = ns - nr;
                        m_open = (ns == sig_len(m_long));
                        // a signal ramp without a crossing is an overload at either length
                        if (m_open) d = 1024;
                        m_neg = d < 0; m_ovf = d > 1023;
                        m_code = d < 0 ? 0 : (d > 1023 ? 1023 : d);
                        m_valid = 1;
                    end
                end
                if (m_busy) m_hist[m_t] = c2_new;
            end
        end
    end

    // expected control outputs in the current cycle:
    // {SC SB BYP AMP_RST VRD_SEL STEP RAMP_RST AZ SEL TX RG_N DONE}
    function automatic logic [11:0] exp_ctl();
        logic rg_n_e, tx_e, sel_e, az_e, rr_e, step_e, vrd_e, amp_e, byp_e, sb_e, sc_e;
        int   t, tend, p;
        t = m_t; tend = t_sig(m_gain) + sig_len(m_long); p = pre(m_gain);
        rg_n_e = 1; tx_e = 0; sel_e = 0; az_e = 1; rr_e = 1; step_e = 0; vrd_e = 0;  // idle: AZ held
        amp_e = 1;                                                    // idle: amplifier reset
        byp_e = (m_gain == 0);                                        // x1: bypassed
        sb_e = (m_gain != 3);                                         // open at x8
        sc_e = (m_gain < 2);                                          // open at x4 and x8
        if (m_busy) begin
            az_e = 0;
            amp_e = 0;
            sel_e = 1;
            if (t < 40) rg_n_e = 0;                                   // reset pulse
            if (t < 60 || m_gain == 0) amp_e = 1;                     // amplifier reset (x1: parked)
            if (t < 90 + p) az_e = 1;                                 // auto-zero
            if ((t >= 93 + p && t < 162 + p) || t >= t_sig(m_gain) - 5) step_e = 1; // STEP before both ramps
            if ((t >= 98 + p && t < 162 + p) || (t >= t_sig(m_gain) && t < tend)) rr_e = 0; // ramps
            if (t >= 172 + p && t < 202 + p) begin
                if (m_trim) rg_n_e = 0; else tx_e = 1;                // TX slot
            end
            if (m_trim && t >= 162 + p) vrd_e = 1;                        // tester's second level
        end
        return {sc_e, sb_e, byp_e, amp_e, vrd_e, step_e, rr_e, az_e, sel_e, tx_e, rg_n_e, m_done[0]};
    endfunction

    // ------------------------------------------------------------------ checker
    int failures = 0, checked = 0, code_checked = 0, shown = 0;
    always @(negedge clk) begin
        logic [11:0] e, g;
        logic [11:0] ec, gc;
        e = exp_ctl();
        g = {dout[23:13], dout[12]};
        ec = {m_ovf[0], m_neg[0], m_code[9:0]};
        gc = dout[11:0];
        checked++;
        if (g !== e || (m_valid && gc !== ec)) begin
            failures++;
            if (shown < 20) begin
                shown++;
                $display("FAIL at %0t ps: count %0d busy %0d; controls got %b expected %b; code got %b expected %b (valid %0d)",
                         $time, m_t, m_busy, g, e, gc, ec, m_valid);
            end
        end
        if (m_valid) code_checked++;
    end

    // R1: the STEP/RAMP_RST pattern around each ramp, measured on the DUT's own outputs
    int step_rise [2], rr_fall [2], rr_rise [2], step_fall [2], nramp = 0, r1_checks = 0;
    int cyc = 0;
    always @(posedge clk) cyc++;
    always @(posedge dout[18]) if (rst_n) step_rise[nramp % 2] = cyc;
    always @(negedge dout[17]) if (rst_n) rr_fall[nramp % 2] = cyc;
    always @(negedge dout[18]) if (rst_n) step_fall[nramp % 2] = cyc;
    always @(posedge dout[17]) if (rst_n) begin                // a ramp ends
        rr_rise[nramp % 2] = cyc;
        if (nramp % 2 == 1) begin
            r1_checks++;
            if (rr_fall[0] - step_rise[0] != rr_fall[1] - step_rise[1] ||
                rr_fall[0] - step_rise[0] != 5 ||
                step_fall[0] != rr_rise[0] || step_fall[1] != rr_rise[1]) begin
                failures++;
                $display("FAIL R1 pattern: ramp1 step %0d rr %0d..%0d step off %0d; ramp2 step %0d rr %0d..%0d step off %0d",
                         step_rise[0], rr_fall[0], rr_rise[0], step_fall[0],
                         step_rise[1], rr_fall[1], rr_rise[1], step_fall[1]);
            end
        end
        nramp++;
    end
    always @(negedge rst_n) nramp = 0;

    // ------------------------------------------------------------------ stimulus
    integer seed = 20261225;
    function automatic real urand(input real lo, input real hi);
        return lo + (hi - lo) * ($unsigned($random(seed)) % 1000000) / 1000000.0;
    endfunction
    function automatic int irand(input int lo, input int hi);   // lo..hi inclusive
        return lo + ($unsigned($random(seed)) % (hi - lo + 1));
    endfunction
    // a crossing at x counts into a ramp, kept away from the clock edge (fraction 0.1..0.9)
    function automatic real off_edge(input real x);
        real f;
        f = x - $floor(x);
        if (f < 0.1) return $floor(x) + 0.1 + f;
        if (f > 0.9) return $floor(x) + 0.9 - (f - 0.9);
        return x;
    endfunction

    // CMP events of one conversion, applied in time order
    real ev_t [0:15];
    int  ev_v [0:15];
    int  nev;
    task automatic add_ev(input real t, input int v);
        ev_t[nev] = t; ev_v[nev] = v; nev++;
    endtask
    task automatic sort_ev();
        for (int i = 1; i < nev; i++)
            for (int j = i; j > 0 && ev_t[j] < ev_t[j-1]; j--) begin
                real tt; int vv;
                tt = ev_t[j]; ev_t[j] = ev_t[j-1]; ev_t[j-1] = tt;
                vv = ev_v[j]; ev_v[j] = ev_v[j-1]; ev_v[j-1] = vv;
            end
    endtask

    int n_conv = 0, n_trim = 0, n_long = 0, n_neg = 0, n_ovf = 0, n_lowlight = 0,
        n_reset_mid = 0, n_start_mid = 0, n_never = 0;
    int n_gain [0:3] = '{0, 0, 0, 0};
    int n_gain_new = 0, n_gain_mid = 0, n_gain_carried = 0, n_open_short = 0, n_open_long = 0;
    int last_gain = 0, last_mid = 0;

    task automatic wait_until(input real t);
        if (t > $realtime) #(t - $realtime);
    endtask

    task automatic conversion(input int k);
        real ts, e1, t0, tr1, tr2, tend, xr, xs, rec, t_rst, t_st, t_gain;
        int  lg, tm, len, kind_r, kind_s, hi_before, left_high, do_rst, do_st;
        int  new_gain, do_gain, gain_mid;
        lg  = (irand(0, 99) < 40);
        tm  = (irand(0, 99) < 25);
        len = lg ? 1088 : 320;
        trim = tm; lng = lg;
        // GAIN: a new code before half of the conversions, else the one that the last left
        new_gain = irand(0, 1);
        if (new_gain) gain = 2'(irand(0, 3));
        n_gain[gain]++;
        if (n_conv > 0 && gain != last_gain) n_gain_new++;
        if (!new_gain && last_mid) n_gain_carried++;
        last_gain = gain;
        // START at a time away from the clock edges
        ts = $realtime + TCK * irand(3, 20) + urand(1.0, 4.0);
        e1 = $ceil((ts - 5.0) / TCK) * TCK + 5.0;     // first rising edge after START
        t0 = e1 + 2 * TCK;                            // count 0 starts at the third edge
        tr1 = t0 + (98 + pre(gain)) * TCK; tr2 = t0 + t_sig(gain) * TCK; tend = t0 + (t_sig(gain) + len) * TCK;
        nev = 0;
        // the reset ramp
        kind_r = irand(0, 99);
        hi_before = (kind_r < 15);                   // comparator high from before STEP
        if (kind_r < 5) xr = -1;                      // never crosses
        else if (kind_r < 25) xr = urand(0.0, 12.0);  // early
        else xr = urand(12.0, 56.0);                  // the architecture's landing window
        if (hi_before) begin
            rec = urand(0.0, 9.0);                    // it falls after the step, within blanking
            if (xr >= 0 && xr < rec + 1) xr = rec + 1 + urand(0.0, 5.0);
            add_ev(ts - 30, 1);
            add_ev(tr1 + TCK * off_edge(rec), 0);
        end
        if (xr >= 0) add_ev(tr1 + TCK * off_edge(xr), 1);
        // the ramp reset brings it low again, unless it is left high into the signal ramp
        left_high = (irand(0, 99) < 15);
        kind_s = irand(0, 99);
        if (kind_s < 5) begin xs = -1; n_never++; end                       // never: N_s = len
        else if (kind_s < 25) xs = (xr < 0 ? 64 : xr) + urand(-15.0, 5.0);  // near 0 and below
        else if (kind_s < 40 && lg) xs = (xr < 0 ? 60 : xr) + 1023 + urand(-4.0, 4.0); // near 1023
        else if (kind_s < 55) xs = urand(0.0, 30.0);                      // low light
        else xs = urand(0.0, len + 10.0);                                 // anywhere, beyond too
        if (left_high) begin
            n_lowlight++;
            rec = urand(0.0, 9.0);
            if (xs >= 0 && xs < rec + 1) xs = rec + 1 + urand(0.0, 20.0);
            add_ev(tr2 + TCK * off_edge(rec), 0);
        end else begin
            add_ev(t0 + TCK * off_edge(162 + pre(gain) + urand(1.0, 40.0)), 0);
        end
        if (xs >= 0 && xs < len + 5) add_ev(tr2 + TCK * off_edge(xs), 1);
        add_ev(tend + TCK * off_edge(urand(1.0, 5.0)), 0);
        sort_ev();
        // an ignored START in the middle, or a reset in the middle
        do_st  = (irand(0, 99) < 8);
        do_rst = (irand(0, 99) < 8);
        t_st  = t0 + TCK * off_edge(urand(20.0, len + 200.0));
        t_rst = t0 + TCK * off_edge(urand(0.0, len + 240.0));
        // a GAIN change in the middle, which must wait for the next START
        do_gain  = (irand(0, 99) < 30);
        gain_mid = gain ^ irand(1, 3);
        t_gain   = t0 + TCK * off_edge(urand(0.0, len + 265.0));
        last_mid = do_gain;
        n_conv++; n_trim += tm; n_long += lg;
        n_start_mid += do_st; n_reset_mid += do_rst; n_gain_mid += do_gain;
        fork
            begin
                wait_until(ts);       start = 1;
                wait_until(ts + TCK * irand(2, 6)); start = 0;
                if (do_st) begin
                    wait_until(t_st); start = 1;
                    wait_until(t_st + TCK * 3); start = 0;
                end
            end
            begin
                for (int i = 0; i < nev; i++) begin
                    wait_until(ev_t[i]); cmp = ev_v[i];
                end
            end
            begin
                if (do_rst) begin
                    wait_until(t_rst); rst_n = 0;
                    #(urand(1.0, 40.0)); rst_n = 1;
                end
            end
            begin
                if (do_gain) begin
                    wait_until(t_gain); gain = 2'(gain_mid);
                end
            end
        join
        wait_until(tend + TCK * 8);
        if (m_valid) begin n_neg += m_neg; n_ovf += m_ovf; end
        // Check an open signal ramp's result on the pins as well, apart from the model's arithmetic
        if (m_done && m_open) begin
            if (lg) n_open_long++; else n_open_short++;
            if (dout[11:0] !== {1'b1, 1'b0, 10'd1023}) begin
                failures++;
                $display("FAIL at %0t ps: the signal ramp (%0d counts) ended without a crossing, result %b, not OVF with 1023",
                         $time, len, dout[11:0]);
            end
        end
    endtask

    initial begin
        model_reset();
        #23 rst_n = 1;
        #100;
        for (int k = 0; k < 400; k++) conversion(k);
        #200;
        $display("conversions %0d (trim %0d, long %0d, CMP high before the signal STEP %0d, signal CMP never %0d), START mid %0d, RST_N mid %0d",
                 n_conv, n_trim, n_long, n_lowlight, n_never, n_start_mid, n_reset_mid);
        $display("gain x1 %0d, x2 %0d, x4 %0d, x8 %0d; GAIN new at START %0d, changed mid-conversion %0d (kept for the next START %0d)",
                 n_gain[0], n_gain[1], n_gain[2], n_gain[3], n_gain_new, n_gain_mid, n_gain_carried);
        $display("results NEG %0d, OVF %0d (signal ramp without a crossing: short %0d, long %0d); cycles checked %0d (with code %0d); R1 pattern checks %0d",
                 n_neg, n_ovf, n_open_short, n_open_long, checked, code_checked, r1_checks);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule

// ---------------------------------------------------------------------------------------------
module logic_reset_tb;
    logic clk = 1'b0, rst_n = 1'b1, start = 1'bx, trim = 1'bx, lng = 1'bx, cmp = 1'bx;
    logic [1:0] gain = 2'bxx;
    wire [23:0] dout;
    serlume_logic dut (.DIN({gain, cmp, lng, trim, start, rst_n, clk}), .DOUT(dout));
    int unknowns = 0, checks = 0;
    bit run_clk = 0;
    always #5 if (run_clk) clk = ~clk;

    task automatic check(input string where);
        checks++;
        for (int i = 0; i < 24; i++)
            if (dout[i] !== 1'b0 && dout[i] !== 1'b1) begin
                unknowns++;
                $display("UNKNOWN %s at %0t ps: DOUT[%0d] is %b", where, $time, i, dout[i]);
            end
    endtask

    initial begin
        // power-up: nothing known, no clock yet; RST_N asserted
        #2 rst_n = 0;
        #1 check("reset, no clock");
        // clocks running, other inputs still unknown, reset held
        run_clk = 1;
        repeat (10) @(negedge clk) check("reset, clock running, inputs X");
        // inputs known, reset released: outputs stay known
        start = 0; trim = 0; lng = 0; cmp = 0; gain = 2'b11;
        @(negedge clk) rst_n = 1;
        repeat (30) @(negedge clk) check("after release");
        // a conversion, then RST_N in the middle of it
        start = 1;
        repeat (5) @(negedge clk);
        start = 0;
        repeat (100) @(negedge clk);
        cmp = 1;
        #3 rst_n = 0;
        #1 check("reset mid-conversion");
        repeat (5) @(negedge clk) check("reset held mid-conversion");
        rst_n = 1; cmp = 0;
        repeat (20) @(negedge clk) check("after second release");
        $display("reset checks %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end
endmodule
