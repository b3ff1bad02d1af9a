`timescale 1ns / 1ps
// Chain model testbench: conversions from a job list

module serlume_model_tb;
    logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, trim_mode = 1'b0, long_ramp = 1'b0;
    logic [1:0] gain = 2'b00;
    logic [4:0] trim = 5'd16;
    wire  [9:0] code;
    wire        neg, ovf, done;

    serlume_chain u_chain (.clk, .rst_n, .start, .trim_mode, .long_ramp, .gain, .trim, .code, .neg, .ovf, .done);

    // 100 MHz counter clock
    always #5 clk = ~clk;

    // Job fields, each one whole word
    function automatic int whole(input string word, input string where);
        int value;
        string rest;
        if ($sscanf(word, "%d%s", value, rest) != 1) $fatal(1, "model: %s: %s is not a whole number", where, word);
        return value;
    endfunction

    function automatic real number(input string word, input string where);
        real value;
        string rest;
        if ($sscanf(word, "%f%s", value, rest) != 1) $fatal(1, "model: %s: %s is not a number", where, word);
        return value;
    endfunction

    initial begin
        string params, jobs, line;
        int fh, line_number, mode, long_value, gain_code, trim_code, repeats, noise, conversions;
        real vrd, vrd_t, q_fc;
        string mode_word, long_word, gain_word, trim_word, vrd_word, vrd_t_word, charge_word, repeats_word, extra;
        string where;
        longint unsigned seed;

        if (!$value$plusargs("params=%s", params)) $fatal(1, "model: give +params=FILE");
        if (!$value$plusargs("jobs=%s", jobs)) $fatal(1, "model: give +jobs=FILE");
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("noise=%d", noise)) noise = 0;
        u_chain.load(params);
        u_chain.seed = seed;
        u_chain.noise_on = noise != 0;

        // release the logic's reset after four clocks
        #40 rst_n = 1'b1;

        fh = $fopen(jobs, "r");
        if (fh == 0) $fatal(1, "model: no job file %s", jobs);
        line_number = 0;
        conversions = 0;
        while ($fgets(line, fh)) begin
            line_number++;
            if (line.len() < 2 || line.substr(0, 0) == "#") continue;

            // mode long gain trim_code vrd vrd_t q_fC repeats
            // Split the line into words first: a scan field by field would read a seven-field line's
            // "2.2" as 2 and ".2" and go on with every field shifted.
            where = $sformatf("%s:%0d", jobs, line_number);
            if ($sscanf(line, "%s %s %s %s %s %s %s %s %s", mode_word, long_word, gain_word, trim_word, vrd_word,
                        vrd_t_word, charge_word, repeats_word, extra) != 8)
                $fatal(1, "model: %s: a job needs 8 fields (mode long gain trim_code vrd vrd_t q_fC repeats): %s",
                       where, line);
            mode = whole(mode_word, where);
            long_value = whole(long_word, where);
            gain_code = whole(gain_word, where);
            trim_code = whole(trim_word, where);
            vrd = number(vrd_word, where);
            vrd_t = number(vrd_t_word, where);
            q_fc = number(charge_word, where);
            repeats = whole(repeats_word, where);
            if (gain_code < 0 || gain_code > 3)
                $fatal(1, "model: %s: gain %0d is not a gain code 0..3", where, gain_code);
            for (int k = 0; k < repeats; k++) begin
                trim_mode = mode != 0;
                long_ramp = long_value != 0;
                gain = 2'(gain_code);
                trim = 5'(trim_code);
                u_chain.vrd_v = vrd;
                u_chain.vrd_t_v = vrd_t;
                u_chain.q_ph = q_fc * 1e-15;

                // one conversion: START, then the result while DONE is high
                #20 start = 1'b1;
                #20 start = 1'b0;
                @(posedge done);
                #20;
                conversions++;
                $display("conversion %0d code %0d neg %0d ovf %0d counts %.6f", conversions, code, neg, ovf,
                         u_chain.counts);
            end
        end
        $fclose(fh);
        $display("model: %0d conversions", conversions);
        $finish;
    end
endmodule
