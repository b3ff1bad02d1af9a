`timescale 1ns / 1ps
// Serlume chain model

module serlume_chain (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       trim_mode,
    input  logic       long_ramp,
    input  logic [1:0] gain,
    input  logic [4:0] trim,
    output logic [9:0] code,
    output logic       neg,
    output logic       ovf,
    output logic       done
);
    localparam real T_CLK = 10.0;        // ns a count
    localparam real K_BOLTZMANN = 1.380649e-23;
    localparam int  TABLE_MAX = 4096;
    localparam int  GAIN_MAX = 3;        // gain code of x8

    // Stimulus, set by the testbench before each START
    real vrd_v = 2.2;                    // the chip's reset drain
    real vrd_t_v = 2.2;                  // the tester's second level (trim mode)
    real q_ph = 0.0;                     // photo charge, C
    bit  noise_on = 1'b0;
    longint unsigned seed = 64'd1;

    // Parameters from the transistor runs
    real temp_c, c_fd, k_rd, vrd_nominal, fd_reset, read_noise, cmp_delay, cmp_ramp_weight;
    real ramp_held, ramp_start[1:2], dac_base, dac_bit[0:4];
    int  ramp_code;
    real sf_fd[0:TABLE_MAX-1], sf_col[0:TABLE_MAX-1];
    real ramp_v[0:TABLE_MAX-1], ramp_floor[0:TABLE_MAX-1];
    int  sf_points = 0, ramp_points = 0;
    real amp_col[1:GAIN_MAX][0:TABLE_MAX-1], amp_out[1:GAIN_MAX][0:TABLE_MAX-1], amp_noise[1:GAIN_MAX];
    int  amp_points[1:GAIN_MAX];
    bit  amp_noise_seen[1:GAIN_MAX];

    // State of the conversion
    real fd, col_amp, input_az, ramp_az, input_ramp, ramp_gain;
    int  stage = 0;                      // gain code that BYP, SB and SC select
    real t_release[1:2], t_cross[1:2];
    int  release_index = 0, ramp_id = 0;
    real counts = 0.0;                   // N_signal - N_reset before the counter's quantization
    logic cmp = 1'b0;

    wire rg_n, tx, sel, az, ramp_rst, step, vrd_sel;
    wire amp_rst, byp, sb, sc;

    serlume_logic_core u_logic (
        .CLK(clk), .RST_N(rst_n), .START(start), .TRIM_MODE(trim_mode), .LONG(long_ramp),
        .GAIN(gain), .CMP(cmp), .RG_N(rg_n), .TX(tx), .SEL(sel), .AZ(az), .RAMP_RST(ramp_rst),
        .STEP(step), .VRD_SEL(vrd_sel), .AMP_RST(amp_rst), .BYP(byp), .SB(sb), .SC(sc),
        .CODE(code), .NEG(neg), .OVF(ovf), .DONE(done)
    );

    // Parameter file
    localparam int NAMES = 14;

    function automatic string name_of(input int index);
        case (index)
            0: return "temp_c";
            1: return "c_fd_f";
            2: return "k_rd";
            3: return "vrd_nominal_v";
            4: return "fd_reset_v";
            5: return "read_noise_v";
            6: return "cmp_delay_ns";
            7: return "ramp_held_v";
            8: return "ramp_start1_v";
            9: return "ramp_start2_v";
            10: return "ramp_code";
            11: return "dac_base_a";
            12: return "cmp_ramp_weight";
            default: return "dac_bit_a";
        endcase
    endfunction

    task automatic load(input string path);
        int fh, line_number, index, bit_number;
        string line, key;
        real a, b;
        bit seen[NAMES];
        bit [4:0] bits_seen;
        int gain_code;
        foreach (seen[k]) seen[k] = 1'b0;
        bits_seen = '0;
        for (int g = 1; g <= GAIN_MAX; g++) begin
            amp_points[g] = 0;
            amp_noise_seen[g] = 1'b0;
        end
        fh = $fopen(path, "r");
        if (fh == 0) $fatal(1, "model: no parameter file %s", path);
        line_number = 0;
        while ($fgets(line, fh)) begin
            line_number++;
            if ($sscanf(line, "%s", key) != 1 || key.substr(0, 0) == "#") continue;

            // tables: the follower's curve and the ramp
            if (key == "sf" || key == "ramp") begin
                if ($sscanf(line, "%s %f %f", key, a, b) != 3)
                    $fatal(1, "model: %s:%0d: a table row needs two numbers: %s", path, line_number, line);
                if (key == "sf") begin
                    if (sf_points == TABLE_MAX) $fatal(1, "model: %s: the follower table is too long", path);
                    if (sf_points > 0 && a <= sf_fd[sf_points-1])
                        $fatal(1, "model: %s:%0d: FD must rise down the follower table", path, line_number);
                    sf_fd[sf_points] = a;
                    sf_col[sf_points] = b;
                    sf_points++;
                end else begin
                    if (ramp_points == TABLE_MAX) $fatal(1, "model: %s: the ramp table is too long", path);
                    if (a != ramp_points)
                        $fatal(1, "model: %s:%0d: the ramp table must list counts 0, 1, 2 in order", path, line_number);
                    ramp_v[ramp_points] = b;
                    ramp_points++;
                end
                continue;
            end

            // gain stage: its transfer and read noise at a gain code
            if (key == "amp" || key == "amp_read_noise_v") begin
                if (key == "amp" ? $sscanf(line, "%s %d %f %f", key, gain_code, a, b) != 4
                                 : $sscanf(line, "%s %d %f", key, gain_code, a) != 3)
                    $fatal(1, "model: %s:%0d: garbled gain stage line: %s", path, line_number, line);
                if (gain_code < 1 || gain_code > GAIN_MAX)
                    $fatal(1, "model: %s:%0d: gain code %0d is not one of the amplifier's 1..%0d", path, line_number,
                           gain_code, GAIN_MAX);
                if (key == "amp_read_noise_v") begin
                    amp_noise[gain_code] = a;
                    amp_noise_seen[gain_code] = 1'b1;
                end else begin
                    if (amp_points[gain_code] == TABLE_MAX)
                        $fatal(1, "model: %s: the gain stage table at gain code %0d is too long", path, gain_code);
                    if (amp_points[gain_code] > 0 && a <= amp_col[gain_code][amp_points[gain_code]-1])
                        $fatal(1, "model: %s:%0d: the column's fall must rise down the gain stage table", path,
                               line_number);
                    amp_col[gain_code][amp_points[gain_code]] = a;
                    amp_out[gain_code][amp_points[gain_code]] = b;
                    amp_points[gain_code]++;
                end
                continue;
            end

            // trim DAC bits
            if (key == "dac_bit_a") begin
                if ($sscanf(line, "%s %d %f", key, bit_number, a) != 3 || bit_number < 0 || bit_number > 4)
                    $fatal(1, "model: %s:%0d: garbled trim DAC bit: %s", path, line_number, line);
                dac_bit[bit_number] = a;
                bits_seen[bit_number] = 1'b1;
                if (bits_seen == 5'b11111) seen[13] = 1'b1;
                continue;
            end

            // single numbers
            if ($sscanf(line, "%s %f", key, a) != 2)
                $fatal(1, "model: %s:%0d: not a name and a number: %s", path, line_number, line);
            index = -1;
            for (int k = 0; k < NAMES; k++) if (name_of(k) == key) index = k;
            case (index)
                0: temp_c = a;
                1: c_fd = a;
                2: k_rd = a;
                3: vrd_nominal = a;
                4: fd_reset = a;
                5: read_noise = a;
                6: cmp_delay = a;
                7: ramp_held = a;
                8: ramp_start[1] = a;
                9: ramp_start[2] = a;
                10: ramp_code = int'(a);
                11: dac_base = a;
                12: cmp_ramp_weight = a;
                default: $fatal(1, "model: %s:%0d: unknown parameter %s", path, line_number, key);
            endcase
            seen[index] = 1'b1;
        end
        $fclose(fh);

        // every parameter once, both tables, sane values
        for (int k = 0; k < NAMES; k++) if (!seen[k]) $fatal(1, "model: %s holds no %s", path, name_of(k));
        if (sf_points < 2) $fatal(1, "model: %s holds no follower table", path);
        if (ramp_points < 2) $fatal(1, "model: %s holds no ramp table", path);
        if (c_fd <= 0.0 || k_rd <= 0.0 || read_noise < 0.0 || cmp_delay < 0.0 || cmp_ramp_weight <= 0.0)
            $fatal(1, "model: %s: C_FD, k_RD, the read noise, the delay and the ramp's weight must be positive", path);
        if (ramp_code < 0 || ramp_code > 31) $fatal(1, "model: %s: ramp_code %0d is not a trim code", path, ramp_code);

        // each gain stage table with its read noise
        for (int g = 1; g <= GAIN_MAX; g++) begin
            if (amp_points[g] == 1) $fatal(1, "model: %s: the gain stage table at gain code %0d has one row", path, g);
            if ((amp_points[g] > 0) != amp_noise_seen[g])
                $fatal(1, "model: %s: gain code %0d has %s", path, g,
                       amp_noise_seen[g] ? "a read noise but no table" : "a table but no amp_read_noise_v");
            if (amp_noise_seen[g] && amp_noise[g] < 0.0)
                $fatal(1, "model: %s: the read noise at gain code %0d is negative", path, g);
        end

        // First-passage floor of the ramp, for the crossing search
        ramp_floor[0] = ramp_v[0];
        for (int k = 1; k < ramp_points; k++)
            ramp_floor[k] = (ramp_v[k] < ramp_floor[k-1]) ? ramp_v[k] : ramp_floor[k-1];
    endtask

    // Gaussian draws (xorshift64*, Box-Muller), from the testbench's seed
    function automatic real uniform();
        seed ^= seed >> 12;
        seed ^= seed << 25;
        seed ^= seed >> 27;
        return (real'((seed * 64'd2685821657736338717) >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gauss();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
    endfunction

    // Follower: column level at FD from its measured curve
    function automatic real column_at(input real v_fd);
        int lo, hi, mid;
        if (v_fd < sf_fd[0] || v_fd > sf_fd[sf_points-1])
            $fatal(1, "model: FD = %.4f V is outside the follower's simulated %.4f..%.4f V",
                   v_fd, sf_fd[0], sf_fd[sf_points-1]);
        lo = 0;
        hi = sf_points - 1;
        while (hi - lo > 1) begin
            mid = (lo + hi) / 2;
            if (sf_fd[mid] <= v_fd) lo = mid; else hi = mid;
        end
        return sf_col[lo] + (sf_col[hi] - sf_col[lo]) * (v_fd - sf_fd[lo]) / (sf_fd[hi] - sf_fd[lo]);
    endfunction

    // Gain stage: its output's fall for the column's fall since AMP_RST opened, from its measured table
    function automatic real amp_fall(input int g, input real col_fall);
        int lo, hi, mid;
        if (col_fall < amp_col[g][0] || col_fall > amp_col[g][amp_points[g]-1])
            $fatal(1, "model: a column fall of %.3f mV since AMP_RST opened is outside the gain stage's simulated %s",
                   col_fall * 1e3, $sformatf("%.3f..%.3f mV at gain code %0d", amp_col[g][0] * 1e3,
                                             amp_col[g][amp_points[g]-1] * 1e3, g));
        lo = 0;
        hi = amp_points[g] - 1;
        while (hi - lo > 1) begin
            mid = (lo + hi) / 2;
            if (amp_col[g][mid] <= col_fall) lo = mid; else hi = mid;
        end
        return amp_out[g][lo]
               + (amp_out[g][hi] - amp_out[g][lo]) * (col_fall - amp_col[g][lo]) / (amp_col[g][hi] - amp_col[g][lo]);
    endfunction

    // Comparator input: the column line through the bypass at x1, the amplifier's output otherwise
    function automatic real input_at(input real v_col);
        return (stage == 0) ? v_col : col_amp - amp_fall(stage, col_amp - v_col);
    endfunction

    // Trim DAC: integrator current at a trim code
    function automatic real dac_current(input logic [4:0] value);
        real sum;
        sum = dac_base;
        for (int k = 0; k < 5; k++) if (value[k]) sum += dac_bit[k];
        return sum;
    endfunction

    // Ramp: the measured curve at ramp_code, in counts of that code, where it first falls to a level
    function automatic real ramp_counts_to(input real level);
        int lo, hi, mid;
        if (level >= ramp_v[0]) return 0.0;
        if (level < ramp_floor[ramp_points-1])
            return -1.0;
        lo = 0;
        hi = ramp_points - 1;
        while (hi - lo > 1) begin
            mid = (lo + hi) / 2;
            if (ramp_floor[mid] > level) lo = mid; else hi = mid;
        end
        return lo + (ramp_v[lo] - level) / (ramp_v[lo] - ramp_v[hi]);
    endfunction

    // Reset: FD at the drain's level plus the reset's feedthrough, and a kTC draw
    always @(posedge rg_n) begin
        fd = fd_reset + k_rd * ((vrd_sel ? vrd_t_v : vrd_v) - vrd_nominal);
        if (noise_on) fd += $sqrt(K_BOLTZMANN * (temp_c + 273.15) / c_fd) * gauss();
    end

    // Transfer: the photo charge on C_FD
    always @(negedge tx) fd -= q_ph / c_fd;

    // Amplifier's reset opens: the gain that the logic took at START, and the column level its fall starts from
    always @(negedge amp_rst) begin
        stage = byp ? 0 : !sb ? 3 : !sc ? 2 : 1;
        if (stage != 0 && amp_points[stage] == 0)
            $fatal(1, "model: the parameter file holds no gain stage table for gain code %0d", stage);
        col_amp = column_at(fd);
    end

    // Auto-zero: both comparator inputs held at their levels
    always @(negedge az) begin
        if (step) $fatal(1, "model: AZ fell while STEP was high");
        input_az = input_at(column_at(fd));
        ramp_az = ramp_held;
    end

    // Ramp released: find the comparator's crossing
    always @(negedge ramp_rst) begin
        real v_fd, level, x, x_end;
        int my_id;
        release_index = (release_index % 2) + 1;
        ramp_id++;
        my_id = ramp_id;
        t_release[release_index] = $realtime;
        ramp_gain = dac_current(trim) / dac_current(5'(ramp_code));
        v_fd = fd;
        if (release_index == 2 && noise_on) v_fd += ((stage == 0) ? read_noise : amp_noise[stage]) * gauss();
        input_ramp = input_at(column_at(v_fd));
        // crossing where the ramp's weighted fall since AZ equals the comparator input's
        level = ramp_v[0] - ramp_start[release_index] + ramp_az + (input_ramp - input_az) / cmp_ramp_weight;
        x = ramp_counts_to(level);
        x_end = (ramp_points - 1) / ramp_gain;
        if (x >= 0.0) t_cross[release_index] = $realtime + x / ramp_gain * T_CLK;
        else t_cross[release_index] = -1.0;
        // a ramp without a crossing leaves no count to report
        if (release_index == 2)
            counts = (t_cross[1] < 0.0 || t_cross[2] < 0.0) ? -1.0e9
                   : (t_cross[2] - t_release[2] - t_cross[1] + t_release[1]) / T_CLK;
        if (x >= 0.0) fork rise_after(my_id, x / ramp_gain * T_CLK + cmp_delay); join_none
        fork ramp_end_check(my_id, x_end * T_CLK); join_none
    end

    // Ramp reset: the comparator recovers after its delay
    always @(posedge ramp_rst) fork fall_after(ramp_id, cmp_delay); join_none

    // Comparator edges and the ramp's end, each for its own ramp
    task automatic rise_after(input int id, input real wait_ns);
        #(wait_ns);
        if (ramp_id == id && !ramp_rst) cmp = 1'b1;
    endtask

    task automatic fall_after(input int id, input real wait_ns);
        #(wait_ns);
        if (ramp_id == id) cmp = 1'b0;
    endtask

    task automatic ramp_end_check(input int id, input real wait_ns);
        #(wait_ns);
        if (ramp_id == id && !ramp_rst)
            $fatal(1, "model: the ramp runs past its simulated %0d counts (trim code %0d)", ramp_points - 1, trim);
    endtask
endmodule
