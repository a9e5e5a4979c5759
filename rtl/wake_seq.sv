// wake_seq: atrelo's wake-up sequencer, 8 MHz (125 ns a cycle).
//
// What it drives (architecture, "Wake-up sequence"; design review R4, R5, R6):
//   os_fast    - offset loop sped up x12 (its R shorted 11/12) for OS_COUNT cycles
//                from release, whatever slow does.
//   rf_short   - RSSI filter resistor R_f shorted for the registered mode's count,
//                after release and again after every mode change.
//   slow_q     - the registered mode; alone it switches C_slow in.
//   rssi_valid - valid_q & en: falls with en whether or not the clock runs (R4).
//
// A stuck limiter (a case of the plan's second review): after a strong signal ends, the
// offset the loop could not cancel under limiting holds the chain on one side, and the
// RSSI reads high for tens of microseconds. lim (the limiter's polarity, outp > outn,
// from lim_det) is synchronised through two flops; when it has not changed for
// STUCK_COUNT cycles while enabled and not already sped up, valid_q falls and the wake
// speed-ups run again (os_fast for OS_COUNT, rf_short for the mode's count), then the
// settling count, then valid_q rises.
//
// en low is an asynchronous reset of every flop, synchronisers included (R4), and
// gates the clock through a latch-based clock gate (R6: no flop toggles in
// power-down). en rising is released into the logic through two flops; the cycle
// after release loads the counts and the mode.
//
// Counts, at 8 MHz (set from the wake benches):
//   OS_COUNT      = 80  : 10 us. The loop must cancel the driver's 5 mV and 3 sigma of
//                         st1's own offset (2.4 mV) at ss_cold, the slowest slew (a case
//                         of the plan's second review): with 7.4 mV and 100 uV rms in, the
//                         RSSI is valid at 14.4 us (wake_offset bench, ss_cold), the loop
//                         being closed around st1..st4 (beta ~ 0.12).
//   RF_FAST_COUNT = 80  : 10 us, the fast filter shorted while the loop settles, so
//                         the RSSI follows the chain's settling at once.
//   RF_SLOW_COUNT = 192 : 24 us, slow mode: C_fast + C_slow charged through the
//                         short before the 20 us filter is left to itself.
//   SETTLE_COUNT  = 32  : 4 us after the later release: the filter settles to within
//                         1 dB before rssi_valid rises (tau_fast ~ 1 us).
//   STUCK_COUNT   = 16  : 2 us. A 2 MHz IF moves lim every 2 cycles; noise alone moves
//                         it at MHz rates (the chain's own noise is ~0.3 V rms at st5).
// Mode change while enabled (R5): the synchronised slow differs from slow_q ->
// valid_q falls that cycle; slow_q takes the new value one cycle later and rf_short
// is raised for the new mode's count; valid_q rises SETTLE_COUNT cycles after
// rf_short falls (if os_fast is also done).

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
    parameter int OS_COUNT      = 80,
    parameter int RF_FAST_COUNT = 80,
    parameter int RF_SLOW_COUNT = 192,
    parameter int SETTLE_COUNT  = 32,
    parameter int STUCK_COUNT   = 16
) (
    input  logic clk,
    input  logic en,
    input  logic slow,
    input  logic lim,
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

    logic           en_s1, en_s2;      // release of en (two flops)
    logic           slow_s1, slow_s2;  // slow synchroniser
    logic           run;               // counts loaded
    logic           chg;               // mode change: slow_q moves next cycle
    logic           valid_q;
    logic [OSW-1:0] os_cnt;
    logic [RFW-1:0] rf_cnt;
    logic [STW-1:0] st_cnt;
    logic           lim_s1, lim_s2, lim_s3;  // limiter polarity, synchronised, last
    logic [SKW-1:0] sk_cnt;                  // cycles left before lim counts as stuck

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
            sk_cnt   <= '0;
        end else begin
            en_s1   <= 1'b1;
            en_s2   <= en_s1;
            slow_s1 <= slow;
            slow_s2 <= slow_s1;
            lim_s1  <= lim;
            lim_s2  <= lim_s1;
            lim_s3  <= lim_s2;
            // the stuck count restarts on every move of lim and while the loop is sped up
            if (lim_edge || os_fast || !run) sk_cnt <= SKW'(STUCK_COUNT - 1);
            else if (sk_cnt != '0)           sk_cnt <= sk_cnt - 1'b1;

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
                // stuck limiter: flag invalid, run the wake speed-ups again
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
                    // R5, first cycle: the flag falls before C_slow moves
                    valid_q <= 1'b0;
                    chg     <= 1'b1;
                    st_cnt  <= '0;
                end else if (chg) begin
                    // R5, one cycle later: new mode, filter short for its count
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
