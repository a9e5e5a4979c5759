// wake_seq_power_tb: one wake of the routed sequencer (the flow's gate-level netlist on the
// kit's standard-cell Verilog models), in Icarus, dumped as a VCD for OpenROAD's power report.
// The clock runs at 8 MHz throughout; en starts high and falls at 10 ns (the flops start at X
// and the fall resets them), rises at 1000.3 ns, fast mode, lim and far low (no stuck chain).
// +window=wake dumps from en rising to rssi_valid rising (both speed-ups and the settle
// count); +window=after dumps 64 cycles (8 us) from one cycle after rssi_valid rose, the
// logic's state while the block runs. The last line is window_ns = N (the dump's length);
// a run where rssi_valid does not rise stops at 40 us without it.

`timescale 1ns / 1ps

module wake_seq_power_tb;
    localparam real T_CLK = 125.0;   // 8 MHz

    logic clk = 1'b0, en = 1'b1, slow = 1'b0, lim = 1'b0, far = 1'b0;
    wire  os_fast, rf_short, slow_q, rssi_valid;
    string window;
    realtime t0;

    wake_seq dut (.clk(clk), .en(en), .slow(slow), .lim(lim), .far(far), .os_fast(os_fast),
                  .rf_short(rf_short), .slow_q(slow_q), .rssi_valid(rssi_valid));

    always #(T_CLK / 2.0) clk = ~clk;

    initial begin
        if (!$value$plusargs("window=%s", window) || !(window == "wake" || window == "after"))
            $fatal(1, "wake_seq_power_tb: +window=wake or +window=after");
        $dumpfile({"wake_seq_", window, ".vcd"});
        #10 en = 1'b0;
        #990.3;
        if (rssi_valid !== 1'b0) $fatal(1, "wake_seq_power_tb: rssi_valid is %b in power-down", rssi_valid);
        en = 1'b1;
        if (window == "wake") begin
            t0 = $realtime;
            $dumpvars(0, dut);
            wait (rssi_valid === 1'b1);
        end else begin
            wait (rssi_valid === 1'b1);
            #(T_CLK);
            t0 = $realtime;
            $dumpvars(0, dut);
            #(64 * T_CLK);
        end
        $display("window_ns = %0.1f", $realtime - t0);
        $finish;
    end

    initial begin
        #40000;
        $display("wake_seq_power_tb: rssi_valid did not rise by 40 us");
        $fatal(1);
    end
endmodule
