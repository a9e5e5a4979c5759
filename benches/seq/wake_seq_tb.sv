// wake_seq_tb: the sequencer's self-checking bench, in Icarus (iverilog -g2012).
// Wakes of wake_seq at 8 MHz, each recorded cycle by cycle (the outputs sampled at every
// falling clock edge while en is high, with the count of rising edges since en rose) and
// checked when en falls against the bench's own reference of the counts, built from the
// module's parameters and the stimulus alone:
//   os_fast high from the third clock edge after en rises (its two release flops) for
//   OS_COUNT cycles, and again from a stuck rerun; rf_short high from the same edge for the
//   count of the registered mode, reloaded with the new mode's count on the cycle slow_q
//   changes and on a rerun; slow_q takes a change of slow four edges after it (two
//   synchroniser flops, one cycle with rssi_valid already low); rssi_valid high only once
//   both speed-ups have been low for SETTLE_COUNT cycles with no mode change or rerun since.
// Beside that reference, each wake gets checks that do not lean on it: every os_fast run is
// OS_COUNT long, every rise of rssi_valid is SETTLE_COUNT cycles after the later speed-up
// fell, rssi_valid is low on the cycle before slow_q moves and on that cycle; and at every
// fall of en, rssi_valid is 0 within 1 ns and at every ns while en stays low.
// The scenarios: both modes (the counts); the design review's R4 (the clock stopping 0, 50
// and 150 ns after en falls, en low for 20 ns, 100 ns and 1 us, the clock starting 5 us
// after en rises); its R5 (slow toggled at 0.5, 3, 7.9 and 20 us after en rises, and at
// 40 us, after valid in both modes, one toggle a wake and all four in one wake, at clock
// phases drawn from a fixed seed); the stuck-limiter rerun (far high with lim still after
// valid and from within os_fast; lim toggling every 2 cycles; far low).
// en starts high and falls at 10 ns, so the flops (at X in Icarus) see a reset edge. Every
// stimulus edge is put 0.3 ns past a whole ns, clear of the clock's edges on whole and half
// ns. Each check is counted; a failed one prints what failed. The last line is
// failures = N; a run that hangs stops at 3 ms of simulated time without it.

`timescale 1ns / 1ps

module wake_seq_tb;
    localparam real T_CLK = 125.0;           // 8 MHz
    localparam int  MAXS  = 4096;            // samples a wake can hold

    // en starts high and falls at 10 ns: the flops start at X and the fall resets them (a 0
    // given at time 0 may not reach them as an edge)
    logic clk = 1'b0, en = 1'b1, slow = 1'b0, lim = 1'b0, far = 1'b0;
    wire  os_fast, rf_short, slow_q, rssi_valid;

    wake_seq dut (.*);

    // the counts, from the module's parameters
    int OS   = dut.OS_COUNT;
    int RFF  = dut.RF_FAST_COUNT;
    int RFS  = dut.RF_SLOW_COUNT;
    int SET  = dut.SETTLE_COUNT;
    int STK  = dut.STUCK_COUNT;

    // ---- clock: toggles every half period while clk_on, holds its level otherwise ----
    bit clk_on = 1'b1;
    initial forever begin
        #(T_CLK / 2.0);
        if (clk_on) clk = ~clk;
    end

    // ---- checks ----
    int checks = 0, failures = 0;
    string cats[5] = '{"counts", "R4", "R5", "stuck", "bench"};
    int    n_cat[5] = '{0, 0, 0, 0, 0};
    function automatic void check(bit ok, string cat, string what);
        checks++;
        for (int i = 0; i < 5; i++) if (cats[i] == cat) n_cat[i]++;
        if (!ok) begin
            failures++;
            $display("FAIL [%s] %s", cat, what);
        end
    endfunction

    // ---- stimulus timing: absolute times snapped to a whole ns plus 0.3 ns ----
    int  seed = 20261223;
    real t_en;                               // this wake's enable edge
    function automatic real snap(real t);
        return $floor(t) + 0.3;
    endfunction
    task automatic at(real t);
        real ts = snap(t);
        if (ts < $realtime) ts = snap($realtime + 1.0);
        #(ts - $realtime);
    endtask
    function automatic real phase();         // a clock phase, 0 to 124 ns
        int r = $random(seed);
        if (r < 0) r = -r;
        return real'(r % 125);
    endfunction

    // ---- the wake being recorded ----
    int       pe;                            // rising clock edges since en rose
    int       ns;                            // samples of this wake
    int       s_pe[MAXS];
    logic [3:0] s_o[MAXS];                   // {os_fast, rf_short, slow_q, rssi_valid}
    bit       m0;                            // slow at the release
    int       togs[$];                       // pe at each toggle of slow
    int       stks[$];                       // pe of each stuck rerun the reference expects
    string    wname = "the start";
    string    wcat = "";
    int       wakes = 0;

    always @(posedge clk) if (en) pe++;
    always @(negedge clk) if (en) begin
        if (ns < MAXS) begin
            s_pe[ns] = pe;
            s_o[ns]  = {os_fast, rf_short, slow_q, rssi_valid};
        end
        ns++;
    end

    // ---- the reference, at a sample's edge count p ----
    function automatic int rf_len(bit m);
        return m ? RFS : RFF;
    endfunction
    function automatic bit mode_at(int p);
        bit m = m0;
        if (p < 3) return 1'b0;              // reset until the release loads it
        foreach (togs[i]) if (togs[i] + 4 <= p) m = ~m;
        return m;
    endfunction
    function automatic bit os_at(int p);
        int r = -1;
        if (p >= 3) r = 3;
        foreach (stks[i]) if (stks[i] <= p && stks[i] > r) r = stks[i];
        return r >= 0 && p < r + OS;
    endfunction
    function automatic bit rf_at(int p);
        int r = -1, len = 0;
        if (p >= 3) begin r = 3; len = rf_len(m0); end
        foreach (togs[i]) if (togs[i] + 4 <= p && togs[i] + 4 > r) begin
            r = togs[i] + 4;
            len = rf_len(mode_at(r));
        end
        foreach (stks[i]) if (stks[i] <= p && stks[i] > r) begin
            r = stks[i];
            len = rf_len(mode_at(r));
        end
        return r >= 0 && p < r + len;
    endfunction
    function automatic bit drop_in(int a, int b);    // a mode change or rerun in (a, b]
        foreach (togs[i]) if (togs[i] + 3 > a && togs[i] + 3 <= b) return 1'b1;
        foreach (stks[i]) if (stks[i] > a && stks[i] <= b) return 1'b1;
        return 1'b0;
    endfunction
    function automatic bit v_at(int p);
        if (p - SET < 3) return 1'b0;
        for (int q = p - SET; q < p; q++) if (os_at(q) || rf_at(q)) return 1'b0;
        return !drop_in(p - SET, p);
    endfunction
    function automatic logic [3:0] ref_at(int p);
        return {os_at(p), rf_at(p), mode_at(p), v_at(p)};
    endfunction

    function automatic string tog_list();
        string s = "";
        foreach (togs[i]) s = {s, $sformatf("%0d ", togs[i])};
        return s;
    endfunction

    // high runs of output bit b (3 os_fast, 2 rf_short, 1 slow_q, 0 rssi_valid), as
    // "first-last" edge counts, of the samples (meas) or of the reference
    function automatic string runs(bit meas, int b);
        string s = "";
        int a = -1, last = -1;
        for (int k = 0; k < ns; k++) begin
            logic [3:0] o = meas ? s_o[k] : ref_at(s_pe[k]);
            if (o[b] === 1'b1) begin
                if (a < 0) a = s_pe[k];
                last = s_pe[k];
            end else if (a >= 0) begin
                s = {s, $sformatf("%0d-%0d ", a, last)};
                a = -1;
            end
        end
        if (a >= 0) s = {s, $sformatf("%0d-%0d(end) ", a, last)};
        if (s == "") s = "none";
        return s;
    endfunction

    // ---- a wake's checks, when en falls ----
    function automatic void check_wake();
        string w = wname;
        string nm[4] = '{"rssi_valid", "slow_q", "rf_short", "os_fast"};
        bit known = 1'b1, contig = 1'b1;
        int first_os = -1, first_rf = -1, n_os = 0, run_os = 0, bad_os = 0;
        int last_sp = -1000000, bad_settle = 0, bad_before = 0, n_sq = 0, bad_sq = 0;
        wakes++;
        if (ns > MAXS) begin
            check(1'b0, "bench", $sformatf("%s: %0d samples, more than the %0d held", w, ns, MAXS));
            return;
        end
        for (int k = 0; k < ns; k++) begin
            if ($isunknown(s_o[k])) known = 1'b0;
            if (k > 0 && s_pe[k] != s_pe[k-1] + 1) contig = 1'b0;
        end
        check(known, wcat, $sformatf("%s: an output at X or Z while enabled", w));
        check(contig && ns > 0, "bench", $sformatf("%s: samples not one a cycle", w));
        // release: both speed-ups from the third edge (two release flops), nothing before
        for (int k = 0; k < ns; k++) begin
            if (first_os < 0 && s_o[k][3] === 1'b1) first_os = s_pe[k];
            if (first_rf < 0 && s_o[k][2] === 1'b1) first_rf = s_pe[k];
        end
        check(first_os == 3 && first_rf == 3, wcat,
              $sformatf("%s: os_fast first high at edge %0d, rf_short at %0d (3 expected: en and two release flops)",
                        w, first_os, first_rf));
        // every os_fast run is OS_COUNT long (its full count, whatever slow does)
        for (int k = 0; k < ns; k++) begin
            if (s_o[k][3] === 1'b1) run_os++;
            if (run_os > 0 && (s_o[k][3] !== 1'b1 || k == ns - 1)) begin
                n_os++;
                if (run_os != OS && !(k == ns - 1 && s_o[k][3] === 1'b1)) bad_os++;
                run_os = 0;
            end
        end
        check(n_os == 1 + stks.size() && bad_os == 0, wcat,
              $sformatf("%s: os_fast runs %s; expected %0d run(s) of OS_COUNT = %0d cycles",
                        w, runs(1, 3), 1 + stks.size(), OS));
        // rssi_valid: never high unless both speed-ups were low for the SETTLE_COUNT cycles
        // before; each rise exactly SETTLE_COUNT cycles after the later one fell
        for (int k = 0; k < ns; k++) begin
            if (s_o[k][3] === 1'b1 || s_o[k][2] === 1'b1) last_sp = s_pe[k];
            if (s_o[k][0] === 1'b1) begin
                if (s_pe[k] - last_sp - 1 < SET) bad_before++;
                if (k > 0 && s_o[k-1][0] !== 1'b1 && s_pe[k] - last_sp - 1 != SET) bad_settle++;
            end
        end
        check(bad_before == 0, wcat,
              $sformatf("%s: rssi_valid high within SETTLE_COUNT = %0d cycles of a speed-up in %0d cycles (os_fast %s; rf_short %s; rssi_valid %s)",
                        w, SET, bad_before, runs(1, 3), runs(1, 2), runs(1, 0)));
        check(bad_settle == 0, wcat,
              $sformatf("%s: %0d rise(s) of rssi_valid not SETTLE_COUNT = %0d cycles after both speed-ups (rf_short %s; rssi_valid %s)",
                        w, bad_settle, SET, runs(1, 2), runs(1, 0)));
        // slow_q: moves only four edges after a toggle of slow, with rssi_valid low on the
        // cycle before and on that cycle
        for (int k = 1; k < ns; k++)
            if (s_o[k][1] !== s_o[k-1][1]) begin
                bit expected = 1'b0;
                n_sq++;
                if (s_pe[k] == 3 && m0) expected = 1'b1;     // loaded at the release
                foreach (togs[i]) if (s_pe[k] == togs[i] + 4) expected = 1'b1;
                if (!expected || s_o[k-1][0] !== 1'b0 || s_o[k][0] !== 1'b0) bad_sq++;
            end
        if (togs.size() > 0)
            check(n_sq == togs.size() + m0 && bad_sq == 0, wcat,
                  $sformatf("%s: slow toggled after edges %s; slow_q moved %0d time(s), %0d not 4 edges after a toggle or with rssi_valid high the cycle before (slow_q %s; rssi_valid %s)",
                            w, tog_list(), n_sq, bad_sq, runs(1, 1), runs(1, 0)));
        else
            check(n_sq == m0 && bad_sq == 0, wcat, $sformatf("%s: slow_q moved with slow still (slow_q %s)", w, runs(1, 1)));
        check(ns > 0 && s_o[ns-1][1] === slow, wcat,
              $sformatf("%s: slow_q %b at the end, slow %b", w, s_o[ns-1][1], slow));
        // against the reference, output by output
        for (int b = 3; b >= 0; b--) begin
            string m = runs(1, b), r = runs(0, b);
            check(m == r, wcat, $sformatf("%s: %s high at edges %s; the reference: %s", w, nm[b], m, r));
        end
        // every wake here runs long enough for rssi_valid
        check(ns > 0 && s_o[ns-1][0] === 1'b1, wcat, $sformatf("%s: rssi_valid not high when en fell", w));
    endfunction

    // en falling: the wake is checked; rssi_valid must be 0 within 1 ns, and stay 0 while
    // en is low (sampled every ns, at 0.65 ns past)
    int  low_bad = 0;
    bit  low_seen = 1'b0;
    always @(negedge en) begin
        if (wname != "the start") check_wake();
        low_bad = 0;
        low_seen = 1'b1;
        #1.0;
        check(rssi_valid === 1'b0, "R4", $sformatf("after %s: rssi_valid %b 1 ns after en fell", wname, rssi_valid));
    end
    initial begin
        #0.65;
        forever begin
            if (!en && rssi_valid !== 1'b0) low_bad++;
            #1.0;
        end
    end
    always @(posedge en) if (low_seen) begin
        check(low_bad == 0, "R4", $sformatf("before %s: rssi_valid high in %0d ns samples while en was low", wname, low_bad));
        low_seen = 1'b0;
    end

    // ---- scenario steps ----
    // en rises: a new wake is recorded from here
    task automatic rise(string name);
        wname = name;
        togs.delete();
        stks.delete();
        pe = 0;
        ns = 0;
        m0 = slow;
        t_en = $realtime;
        en = 1'b1;
    endtask
    // a wake: slow set while en is low, en rises at a phase drawn from the seed
    task automatic wake(string name, string cat, bit mode);
        at($realtime + 200.0);
        slow = mode;
        at($realtime + 300.0 + phase());
        wcat = cat;
        rise(name);
    endtask
    task automatic sleep(real low_ns);       // en low for low_ns, clock running
        en = 1'b0;
        at($realtime + low_ns);
    endtask
    task automatic toggle_at(real us);       // slow toggled us after the enable edge, at a drawn phase
        at(t_en + us * 1000.0 + phase());
        slow = ~slow;
        togs.push_back(pe);
    endtask
    task automatic until_us(real us);        // on to us after the enable edge
        at(t_en + us * 1000.0);
    endtask
    // far rises with lim still: the reference expects a rerun once far_s2 has been high,
    // outside os_fast, for STUCK_COUNT edges
    task automatic far_stuck();
        int fp;
        far = 1'b1;
        fp = pe;
        stks.push_back(((fp + 3 > 3 + OS + 1) ? fp + 3 : 3 + OS + 1) + STK - 1);
    endtask

    string summary;
    // wait for os_fast at a level, at most max_cycles clock cycles (the checks judge it)
    task automatic wait_os(bit level, int max_cycles);
        for (int k = 0; k < max_cycles && os_fast !== level; k++) @(negedge clk);
    endtask

    real tmode[4] = '{0.5, 3.0, 7.9, 20.0};   // the design review's R5
    int  d[3] = '{0, 50, 150};                // R4: the clock's stop after en falls, ns
    int  w[3] = '{20, 100, 1000};             // R4: en low pulses, ns
    initial begin
        // power-down from 10 ns: en low for 3 us with the clock running
        at(10.0);
        en = 1'b0;
        at(3000.0);

        // ---- the counts in each mode ----
        wake("fast-mode wake", "counts", 1'b0);  until_us(40.0);  sleep(2000.0);
        wake("slow-mode wake", "counts", 1'b1);  until_us(40.0);  sleep(2000.0);

        // ---- design review R4 ----
        for (int i = 0; i < 3; i++) begin
            wake($sformatf("wake before a clock stop %0d ns after en falls", d[i]), "R4", i[0]);
            until_us(32.0);
            en = 1'b0;
            at($realtime + d[i]);
            clk_on = 1'b0;
            at($realtime + 2000.0);
            clk_on = 1'b1;
            wake($sformatf("wake after a clock stop %0d ns after en fell", d[i]), "R4", i[0]);
            until_us(32.0);
            sleep(2000.0);
        end
        for (int i = 0; i < 3; i++) begin
            wake($sformatf("wake before a %0d ns en low pulse", w[i]), "R4", 1'b0);
            until_us(32.0);
            en = 1'b0;
            at($realtime + w[i]);
            rise($sformatf("wake after a %0d ns en low pulse", w[i]));
            until_us(32.0);
            sleep(2000.0);
        end
        wake("wake before the clock stops with en", "R4", 1'b0);
        until_us(32.0);
        en = 1'b0;
        clk_on = 1'b0;
        at($realtime + 2000.0);
        rise("wake with the clock starting 5 us after en rises");
        at($realtime + 5000.0);
        clk_on = 1'b1;
        until_us(37.0);
        sleep(2000.0);

        // ---- design review R5: one toggle a wake, then all four in one wake ----
        for (int m = 0; m < 2; m++) begin
            foreach (tmode[i]) begin
                wake($sformatf("%s-mode wake, slow toggled at %0.1f us", m ? "slow" : "fast", tmode[i]), "R5", m[0]);
                toggle_at(tmode[i]);
                until_us(tmode[i] + 35.0);
                sleep(2000.0);
            end
            wake($sformatf("%s-mode wake, slow toggled at 40 us (after valid)", m ? "slow" : "fast"), "R5", m[0]);
            toggle_at(40.0);
            until_us(75.0);
            sleep(2000.0);
            wake($sformatf("%s-mode wake, slow toggled at 0.5, 3, 7.9 and 20 us", m ? "slow" : "fast"), "R5", m[0]);
            foreach (tmode[i]) toggle_at(tmode[i]);
            until_us(60.0);
            sleep(2000.0);
        end

        // ---- the stuck-limiter rerun ----
        for (int m = 0; m < 2; m++) begin
            wake($sformatf("%s-mode wake, far high with lim still at 35 us", m ? "slow" : "fast"), "stuck", m[0]);
            lim = m[0];
            at(t_en + 35000.0 + phase());
            far_stuck();
            at($realtime + (2 + STK + 10) * T_CLK);   // dropped during the rerun's os_fast
            far = 1'b0;
            until_us(75.0);
            sleep(2000.0);
        end
        wake("fast-mode wake, far high with lim toggling every 2 cycles (an IF tone) from 20 to 40 us", "stuck", 1'b0);
        at(t_en + 20000.0 + phase());
        far = 1'b1;
        repeat (80) begin
            at($realtime + 2 * T_CLK);
            lim = ~lim;
        end
        far = 1'b0;
        until_us(45.0);
        sleep(2000.0);
        wake("fast-mode wake, far low with lim still", "stuck", 1'b0);
        lim = 1'b1;
        until_us(45.0);
        sleep(2000.0);
        wake("fast-mode wake, far high with lim still from 1 us to the end of os_fast", "stuck", 1'b0);
        at(t_en + 1000.0 + phase());
        far = 1'b1;
        wait_os(1'b0, 2 * OS);
        at($realtime + 10.0);
        far = 1'b0;
        until_us(40.0);
        sleep(2000.0);
        wake("fast-mode wake, far high with lim still from 1 us, beyond os_fast", "stuck", 1'b0);
        at(t_en + 1000.0 + phase());
        far_stuck();
        wait_os(1'b0, 2 * OS);                     // the release's os_fast ends,
        wait_os(1'b1, 2 * (STK + 4));              // then the rerun
        at($realtime + 1000.0);
        far = 1'b0;
        until_us(45.0);
        sleep(2000.0);

        begin
            summary = "";
            for (int i = 0; i < 5; i++) summary = {summary, $sformatf(" %s %0d,", cats[i], n_cat[i])};
            $display("seq bench: %0d wakes, %0d checks run:%s seed %0d", wakes, checks, summary, 20261223);
            $display("seq bench: OS_COUNT %0d, RF_FAST_COUNT %0d, RF_SLOW_COUNT %0d, SETTLE_COUNT %0d, STUCK_COUNT %0d",
                     OS, RFF, RFS, SET, STK);
        end
        $display("failures = %0d", failures);
        $finish;
    end

    // a bench that hangs is no pass: at 3 ms of simulated time it stops without the line
    initial begin
        #3_000_000;
        $display("seq bench: timed out at %0.0f ns", $realtime);
        $fatal(1, "timeout");
    end
endmodule
