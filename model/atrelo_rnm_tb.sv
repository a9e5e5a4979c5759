// atrelo_rnm_tb: the model's stepped-level bench. A 2 MHz differential tone steps through
// the rms levels of a file (one a line, V), fast mode; the model wakes from power-down by
// its own sequencer first. Each level ends dwell_ns after the last (the first at
// first_end_ns); the mean rssi over its last avg_ns is written with the level and whether
// rssi_valid stayed high over that window ("level_vrms rssi_v valid" a line).
// Plusargs: +atrelo_par=FILE (read by the model), +levels=FILE, +out=FILE,
// +first_end_ns=N, +dwell_ns=N, +avg_ns=N (whole numbers of 500 ns keep the steps on zero
// crossings of the tone and the means over whole ripple periods); +slow=1 runs the whole
// bench in slow mode. It prints "t_valid_ns = T", the first rise of rssi_valid after en.

`timescale 1ns / 1ps

module atrelo_rnm_tb;
    localparam real DT_NS = 1.0;        // the model's step; the tone is sampled on it too
    localparam real F_TONE = 2.0e6;     // the IF
    localparam real PI = 3.14159265358979;

    real  inp, inn, outp, outn, rssi;
    logic en, slow, clk, rssi_valid;

    atrelo_rnm #(.DT_NS(DT_NS)) dut (
        .inp(inp), .inn(inn), .en(en), .slow(slow), .clk(clk),
        .outp(outp), .outn(outn), .rssi(rssi), .rssi_valid(rssi_valid)
    );

    // the 8 MHz sequencer clock
    initial clk = 1'b0;
    always #62.5 clk = ~clk;

    real    lev [0:511];
    int     nlev, fd, fo, n;
    real    first_end, dwell, avg, amp, t_end, acc;
    int     cnt;
    bit     valid_all;
    string  lpath, opath;
    int     slow_arg;
    real    t_valid;

    // the first rise of rssi_valid after en rises at 1 us (the wake time adds 1 us)
    initial t_valid = -1.0;
    always @(posedge rssi_valid) if (t_valid < 0.0 && $realtime > 1000.0) t_valid = $realtime;

    initial begin
        if (!$value$plusargs("levels=%s", lpath)) $fatal(1, "tb: no +levels=FILE");
        if (!$value$plusargs("out=%s", opath)) $fatal(1, "tb: no +out=FILE");
        if (!$value$plusargs("first_end_ns=%f", first_end)) $fatal(1, "tb: no +first_end_ns");
        if (!$value$plusargs("dwell_ns=%f", dwell)) $fatal(1, "tb: no +dwell_ns");
        if (!$value$plusargs("avg_ns=%f", avg)) $fatal(1, "tb: no +avg_ns");
        fd = $fopen(lpath, "r");
        if (fd == 0) $fatal(1, "tb: cannot open %s", lpath);
        nlev = 0;
        while (!$feof(fd) && nlev < 512) begin
            n = $fscanf(fd, "%f\n", lev[nlev]);
            if (n == 1) nlev = nlev + 1;
            else if (n > 0) $fatal(1, "tb: unreadable line in %s", lpath);
        end
        $fclose(fd);
        if (nlev == 0) $fatal(1, "tb: no level in %s", lpath);
        fo = $fopen(opath, "w");
        if (fo == 0) $fatal(1, "tb: cannot write %s", opath);

        // power-on: one falling edge of en at 1 ns resets the sequencer's flops (they start
        // at X), as the block's d_cosim view does; en then low to 1 us, then high
        if (!$value$plusargs("slow=%d", slow_arg)) slow_arg = 0;
        slow = (slow_arg != 0);
        en = 1'b1;
        #1 en = 1'b0;
        #999 en = 1'b1;

        for (int k = 0; k < nlev; k++) begin
            t_end = first_end + k * dwell;
            amp = lev[k];
            if (t_end - avg > $realtime) #(t_end - avg - $realtime);
            acc = 0.0; cnt = 0; valid_all = 1'b1;
            while ($realtime < t_end) begin
                #(DT_NS);
                acc = acc + rssi; cnt = cnt + 1;
                if (rssi_valid !== 1'b1) valid_all = 1'b0;
            end
            $fwrite(fo, "%.6e %.9e %0d\n", lev[k], acc / cnt, valid_all);
        end
        $fclose(fo);
        $display("t_valid_ns = %.1f", t_valid);
        $finish;
    end

    // the tone, differential about 0 (the model reads inp - inn), at the level in force
    initial amp = 0.0;
    always begin
        #(DT_NS);
        inp =  0.5 * 1.41421356 * amp * $sin(2.0 * PI * F_TONE * $realtime * 1e-9);
        inn = -inp;
    end

endmodule
