// wake_seq: atrelo's wake-up sequencer, clocked at 8 MHz (125 ns a cycle).
// On enable it speeds up the offset loop (os_fast) and shorts the RSSI filter resistor
// (rf_short) for set counts, then raises rssi_valid once the filter has settled; a change
// of the slow pin drops rssi_valid and reruns the filter short for the new mode, and only
// the registered mode slow_q moves C_slow. When lim_det reports the chain held beyond its
// window on one side (far high, lim still) for STUCK_COUNT cycles, as offset left
// uncancelled by a strong signal does, it drops rssi_valid and reruns the speed-ups.
// en low resets every flop asynchronously, synchronisers included, and gates the clock;
// rssi_valid = valid_q & en falls with en whether or not the clock runs.

`timescale 1ns / 1ps

// Integrated clock gate: enable latched while clk is low, ANDed with clk, so gclk
// carries only whole clock pulses.
module wake_seq_icg (
    input  logic clk,
    input  logic en,
    output logic gclk
);
    logic en_l;
    always_latch
        if (!clk) en_l = en;
    assign gclk = clk & en_l;
endmodule

module wake_seq #(
    parameter int OS_COUNT      = 80,   // 10 us: the x12 loop cancels 7.4 mV (driver 5 mV and
                                        // 3 sigma of st1) at ss_cold, its slowest slew
    parameter int RF_FAST_COUNT = 80,   // 10 us: the fast filter follows the chain while the
                                        // offset loop settles
    parameter int RF_SLOW_COUNT = 192,  // 24 us: C_fast + C_slow charged through the short
    parameter int SETTLE_COUNT  = 32,   // 4 us: the fast filter (tau ~ 1 us) within 1 dB
                                        // before rssi_valid rises
    parameter int STUCK_COUNT   = 16    // 2 us: an IF tone moves lim every 2 cycles, and noise
                                        // on a settled offset never holds st4 beyond the
                                        // window this long
) (
    input  logic clk,
    input  logic en,
    input  logic slow,
    input  logic lim,        // st4's polarity, from lim_det
    input  logic far,        // st4 beyond lim_det's window on either side
    output logic os_fast,
    output logic rf_short,
    output logic slow_q,
    output logic rssi_valid
);
    // counter widths hold the largest count
    localparam int RF_MAX = (RF_SLOW_COUNT > RF_FAST_COUNT) ? RF_SLOW_COUNT : RF_FAST_COUNT;
    localparam int OSW = $clog2(OS_COUNT + 1);
    localparam int RFW = $clog2(RF_MAX + 1);
    localparam int STW = $clog2(SETTLE_COUNT + 1);
    localparam int SKW = $clog2(STUCK_COUNT + 1);

    logic gclk;
    wake_seq_icg u_icg (.clk(clk), .en(en), .gclk(gclk));

    logic           en_s1, en_s2;            // release of en (two flops)
    logic           slow_s1, slow_s2;        // slow synchroniser
    logic           run;                     // counts loaded
    logic           chg;                     // mode change: slow_q moves next cycle
    logic           valid_q;
    logic [OSW-1:0] os_cnt;
    logic [RFW-1:0] rf_cnt;
    logic [STW-1:0] st_cnt;
    logic           lim_s1, lim_s2, lim_s3;  // polarity, synchronised, and its last value
    logic           far_s1, far_s2;          // window flag, synchronised
    logic [SKW-1:0] sk_cnt;                  // cycles left before the chain counts as stuck

    wire mode_diff = run && !chg && (slow_s2 != slow_q);
    wire lim_edge  = lim_s2 ^ lim_s3;
    wire stuck     = run && !os_fast && !chg && !mode_diff && (sk_cnt == '0);

    always_ff @(posedge gclk or negedge en) begin
        if (!en) begin
            en_s1    <= 1'b0;
            en_s2    <= 1'b0;
            slow_s1  <= 1'b0;
            slow_s2  <= 1'b0;
            run      <= 1'b0;
            chg      <= 1'b0;
            valid_q  <= 1'b0;
            slow_q   <= 1'b0;
            os_fast  <= 1'b0;
            rf_short <= 1'b0;
            os_cnt   <= '0;
            rf_cnt   <= '0;
            st_cnt   <= '0;
            lim_s1   <= 1'b0;
            lim_s2   <= 1'b0;
            lim_s3   <= 1'b0;
            far_s1   <= 1'b0;
            far_s2   <= 1'b0;
            sk_cnt   <= '0;
        end else begin
            en_s1   <= 1'b1;
            en_s2   <= en_s1;
            slow_s1 <= slow;
            slow_s2 <= slow_s1;
            lim_s1  <= lim;
            lim_s2  <= lim_s1;
            lim_s3  <= lim_s2;
            far_s1  <= far;
            far_s2  <= far_s1;
            // the stuck count runs only while st4 stays beyond the window on one side
            if (lim_edge || !far_s2 || os_fast || !run) sk_cnt <= SKW'(STUCK_COUNT - 1);
            else if (sk_cnt != '0)                      sk_cnt <= sk_cnt - 1'b1;

            if (!run) begin
                // first cycle after release: load the mode and both counts
                if (en_s2) begin
                    run      <= 1'b1;
                    slow_q   <= slow_s2;
                    os_fast  <= 1'b1;
                    os_cnt   <= OSW'(OS_COUNT - 1);
                    rf_short <= 1'b1;
                    rf_cnt   <= slow_s2 ? RFW'(RF_SLOW_COUNT - 1) : RFW'(RF_FAST_COUNT - 1);
                    st_cnt   <= '0;
                end
            end else if (stuck) begin
                // stuck chain: flag invalid, run the wake speed-ups again
                valid_q  <= 1'b0;
                os_fast  <= 1'b1;
                os_cnt   <= OSW'(OS_COUNT - 1);
                rf_short <= 1'b1;
                rf_cnt   <= slow_q ? RFW'(RF_SLOW_COUNT - 1) : RFW'(RF_FAST_COUNT - 1);
                st_cnt   <= '0;
            end else begin
                // offset-loop speed-up: its full count from release, whatever slow does
                if (os_fast) begin
                    if (os_cnt == '0) os_fast <= 1'b0;
                    else              os_cnt  <= os_cnt - 1'b1;
                end

                if (mode_diff) begin
                    // mode change, first cycle: the flag falls before C_slow moves
                    valid_q <= 1'b0;
                    chg     <= 1'b1;
                    st_cnt  <= '0;
                end else if (chg) begin
                    // one cycle later: the new mode, the filter shorted for its count
                    chg      <= 1'b0;
                    slow_q   <= ~slow_q;
                    rf_short <= 1'b1;
                    rf_cnt   <= slow_q ? RFW'(RF_FAST_COUNT - 1) : RFW'(RF_SLOW_COUNT - 1);
                    st_cnt   <= '0;
                end else if (rf_short) begin
                    if (rf_cnt == '0) rf_short <= 1'b0;
                    else              rf_cnt   <= rf_cnt - 1'b1;
                end else if (!os_fast && !valid_q) begin
                    // both released: let the RSSI filter settle, then flag valid
                    if (st_cnt == STW'(SETTLE_COUNT - 1)) valid_q <= 1'b1;
                    else                                  st_cnt  <= st_cnt + 1'b1;
                end
            end
        end
    end

    assign rssi_valid = valid_q & en;

endmodule
