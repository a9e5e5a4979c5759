// wake_seq_reset_tb: the sequencer through reset from every start, in Icarus.
// Each of 32 instances of wake_seq starts with one combination of the clock's level, slow,
// lim and far, and one of two en starts: low from time 0 (a 0 driven at time 0 by this
// bench's initial block), or high from time 0 and falling at 10 ns (flops at X with the block
// enabled, then a power-down). en is released at 410 ns; the clock starts from its held
// level 20 ns later, and every input keeps its value through a whole wake in slow mode
// (about 30 us) and on to 40 us.
// Beside them, 16 more instances start with every input given by its declaration: en low
// with no event at time 0, as ngspice's d_cosim shim gives its inputs (the sequencer's
// simulation view adds a power-on edge of en for this). Their falling edge never reaches the
// flops, so no reset happens; their unknown samples are printed apart and are not in
// unknown_outputs, which counts the starts that reset.
// Every output (os_fast, rf_short, slow_q, rssi_valid) of every instance is sampled every ns,
// a quarter ns past (clear of the inputs' and the clock's edges on whole and half ns), from
// the first ns that en is low to the end; each sample at X or Z counts. Nothing here writes
// the DUT's flops. Prints unknown_outputs = N.

`timescale 1ns / 1ps

module wake_seq_reset_tb;
    localparam int    N        = 32;
    localparam real   T_CLK    = 125.0;        // the 8 MHz sequencer clock
    localparam real   T_FALL   = 10.0;         // en's fall in the instances that start high
    localparam real   T_REL    = 410.0;        // en released (more than 3 cycles low)
    localparam real   T_END    = 40_000.0;     // past the slow-mode wake (195 + 32 cycles)

    logic [N-1:0] clk, en, slow, lim, far;
    wire  [N-1:0] os_fast, rf_short, slow_q, rssi_valid;

    // instance i: bit 0 the clock's level, 1 slow, 2 lim, 3 far, 4 en starts high
    for (genvar i = 0; i < N; i++) begin : g
        wake_seq dut (.clk(clk[i]), .en(en[i]), .slow(slow[i]), .lim(lim[i]), .far(far[i]),
                      .os_fast(os_fast[i]), .rf_short(rf_short[i]), .slow_q(slow_q[i]),
                      .rssi_valid(rssi_valid[i]));
    end

    // the starts with no event: inputs from their declarations, en released with the others
    localparam int NC = 16;
    logic [NC-1:0] clk_c = 16'b1010_1010_1010_1010, en_c = '0;
    logic [NC-1:0] slow_c = 16'b1100_1100_1100_1100, lim_c = 16'b1111_0000_1111_0000;
    logic [NC-1:0] far_c = 16'b1111_1111_0000_0000;
    wire  [NC-1:0] os_fast_c, rf_short_c, slow_q_c, rssi_valid_c;
    for (genvar i = 0; i < NC; i++) begin : gc
        wake_seq dut (.clk(clk_c[i]), .en(en_c[i]), .slow(slow_c[i]), .lim(lim_c[i]), .far(far_c[i]),
                      .os_fast(os_fast_c[i]), .rf_short(rf_short_c[i]), .slow_q(slow_q_c[i]),
                      .rssi_valid(rssi_valid_c[i]));
    end
    initial begin
        #(T_REL);
        en_c = '1;
        #20.0;
        forever begin
            #(T_CLK / 2.0);
            clk_c = ~clk_c;
        end
    end

    // every input driven at time 0
    initial begin
        for (int i = 0; i < N; i++) begin
            clk[i]  = i[0];
            slow[i] = i[1];
            lim[i]  = i[2];
            far[i]  = i[3];
            en[i]   = i[4];
        end
        #(T_FALL);
        for (int i = 0; i < N; i++) en[i] = 1'b0;
        #(T_REL - T_FALL);
        for (int i = 0; i < N; i++) en[i] = 1'b1;
    end

    // the clock of each instance, from its held level, once en is released
    initial begin
        #(T_REL + 20.0);
        forever begin
            #(T_CLK / 2.0);
            clk = ~clk;
        end
    end

    bit woke[N];                    // os_fast seen high after release (the wake ran)
    for (genvar i = 0; i < N; i++) begin : w
        always @(posedge os_fast[i]) if ($realtime > T_REL) woke[i] = 1'b1;
    end

    function automatic int nwoke();
        int n = 0;
        for (int i = 0; i < N; i++) n += woke[i];
        return n;
    endfunction

    int unknown = 0;
    int unknown_c = 0, unknown_c_rel = 0;
    int samples = 0;
    int first_bad[N];
    initial begin
        for (int i = 0; i < N; i++) first_bad[i] = -1;
        #0.25;
        while ($realtime < T_END) begin
            for (int i = 0; i < NC; i++)
                if ($isunknown({os_fast_c[i], rf_short_c[i], slow_q_c[i], rssi_valid_c[i]})) begin
                    unknown_c += $countbits({os_fast_c[i], rf_short_c[i], slow_q_c[i], rssi_valid_c[i]}, 1'bx, 1'bz);
                    if ($realtime > T_REL) unknown_c_rel++;
                end
            for (int i = 0; i < N; i++) begin
                // instances that start high are counted from en's fall
                if (!i[4] || $realtime > T_FALL) begin
                    logic [3:0] o;
                    o = {os_fast[i], rf_short[i], slow_q[i], rssi_valid[i]};
                    samples += 4;
                    for (int b = 0; b < 4; b++)
                        if (o[b] !== 1'b0 && o[b] !== 1'b1) begin
                            unknown++;
                            if (first_bad[i] < 0) begin
                                first_bad[i] = int'($realtime);
                                $display("unknown output: instance %0d (clk %0b slow %0b lim %0b far %0b en start %0b) at %0.1f ns: os_fast %b rf_short %b slow_q %b rssi_valid %b",
                                         i, i[0], i[1], i[2], i[3], i[4], $realtime,
                                         os_fast[i], rf_short[i], slow_q[i], rssi_valid[i]);
                            end
                        end
                end
            end
            #1.0;
        end
        for (int i = 0; i < N; i++)
            if (!woke[i]) $display("instance %0d: os_fast never rose after release", i);
        $display("reset test: %0d instances, %0d woke after release, %0d output samples from en low to %0.0f ns",
                 N, nwoke(), samples, T_END);
        $display("reset test, %0d starts with no event at time 0 (no reset reaches the flops; not counted): %0d output samples at X or Z; after release, %0d of %0d instance samples with an output unknown",
                 NC, unknown_c, unknown_c_rel, NC * int'((T_END - T_REL) / 1.0));
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end
endmodule
