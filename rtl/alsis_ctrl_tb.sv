// self-checking bench of alsis_ctrl, run by benches/logic.py and benches/flow.py; prints
// FAILED NAME per failed check, then checks = N and failures = N
`timescale 1ns / 1ps

module alsis_ctrl_tb;
    localparam int N_SETTLE = 32;

    logic clk = 1'b0, rst_n = 1'b1, start = 1'b0, cmp = 1'b0;   // rst_n falls at 1 ns: an edge
    logic [3:0] wcode = 4'd15;          // every segment asked for: parked while idle all the same
    logic [3:0] scode = 4'd0;
    logic rst_cap, en, en_ring, done, overflow;
    logic [10:1] seg;
    logic [3:0] sel;
    logic [12:0] count;

    alsis_ctrl #(.N_SETTLE(N_SETTLE)) dut (.*);

    int checks = 0, failures = 0;

    task automatic check(input bit ok, input string name);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAILED %s (t=%0.3f us)", name, $realtime / 1000.0);
        end
    endtask

    // ---- ring model: clocks only while en_ring is high, first edge `wake` after it rises,
    // finishes its high phase after it falls; period may wander
    real period = 2000.0;        // ns
    real wander = 0.0;           // relative cycle-to-cycle wander of the period
    real wake = 900.0;           // en_ring rise to first rising edge
    int  seed = 7;

    always begin
        wait (en_ring === 1'b1);
        #(wake);
        while (en_ring === 1'b1) begin
            clk = 1'b1;
            #(0.5 * period * (1.0 + wander * ($random(seed) % 500) / 500.0));
            clk = 1'b0;
            seed = seed + 1;
            if (en_ring !== 1'b1) break;
            #(0.5 * period * (1.0 + wander * ($random(seed) % 500) / 500.0));
        end
    end

    // ---- comparator model: cmp rises t_trip after rst_cap falls, low while en is low ---------
    real t_trip = 1.0e9;         // ns after rst_cap's fall; huge: never
    real t_release = -1.0, t_cmp = -1.0;
    event trip_ev;

    always @(negedge rst_cap) begin : cmp_model
        t_release = $realtime;
        fork : wait_trip
            begin
                #(t_trip);
                if (en === 1'b1) begin
                    cmp = 1'b1;
                    t_cmp = $realtime;
                end
            end
            begin
                @(negedge en);
            end
        join_any
        disable wait_trip;
    end
    always @(negedge en) cmp = 1'b0;

    // ---- independent edge counts ----------------------------------------------------------
    int edges_ramp = 0;          // rising clk edges after rst_cap's fall, before cmp's rise
    int edges_total = 0;         // rising clk edges since the last clear
    bit counting = 1'b0;
    always @(negedge rst_cap) begin
        edges_ramp = 0;
        counting = 1'b1;
    end
    always @(posedge cmp) counting = 1'b0;
    always @(posedge rst_cap) counting = 1'b0;
    always @(posedge clk) begin
        edges_total++;
        if (counting && rst_cap === 1'b0 && cmp === 1'b0) edges_ramp++;
    end

    // rst_cap must fall on a falling clk edge
    int rel_bad = 0;
    always @(negedge rst_cap) if (clk !== 1'b0 || $realtime == 0) rel_bad++;
    // settle: rising edges from en's rise to rst_cap's fall
    int settle_edges = 0;
    int edges_at_en = 0;
    always @(posedge en) edges_at_en = edges_total;
    always @(negedge rst_cap) settle_edges = edges_total - edges_at_en;

    // ---- segment lines: the decoded width code while en (busy) is high, all low otherwise;
    // judged once the delta cycles of each change have settled, by phase
    function automatic logic [10:1] seg_of(input logic [3:0] w);
        for (int i = 1; i <= 10; i++) seg_of[i] = (w >= 4'(i));
    endfunction
    bit seg_watch = 1'b0;                // from the first reset on
    int seg_bad_idle = 0, seg_bad_settle = 0, seg_bad_ramp = 0;
    always @(seg or en or rst_cap or wcode) begin
        #0.001;
        if (seg_watch) begin
            if (en !== 1'b1) begin
                if (seg !== 10'b0) seg_bad_idle++;
            end else if (seg !== seg_of(wcode)) begin
                if (rst_cap === 1'b0) seg_bad_ramp++;
                else seg_bad_settle++;
            end
        end
    end
    // seg already applied when rst_cap falls and when cmp rises
    int seg_bad_release = 0;
    always @(negedge rst_cap) if (seg !== seg_of(wcode)) seg_bad_release++;
    always @(posedge cmp) if (seg !== seg_of(wcode)) seg_bad_ramp++;
    // sel is scode, whatever the phase
    int sel_bad = 0;
    always @(sel or scode) begin
        #0.001;
        if (seg_watch && sel !== scode) sel_bad++;
    end

    // ---- helpers --------------------------------------------------------------------------
    task automatic pulse_start(input real width);
        start = 1'b1;
        #(width);
        start = 1'b0;
    endtask

    // waits for done or for a time limit (ns); returns 1 if done rose
    task automatic wait_done(input real limit, output bit ok);
        ok = 1'b0;
        fork : w
            begin wait (done === 1'b1); ok = 1'b1; end
            begin #(limit); end
        join_any
        disable w;
    endtask

    task automatic idle_ok(input string tag);
        check(rst_cap === 1'b1 && en === 1'b0 && en_ring === 1'b0, {tag, "_idle_outputs"});
        check(seg === 10'b0, {tag, "_seg_parked"});
    endtask

    int seg_idle0, seg_settle0, seg_ramp0, seg_rel0, sel0;
    task automatic seg_mark;
        seg_idle0 = seg_bad_idle;
        seg_settle0 = seg_bad_settle;
        seg_ramp0 = seg_bad_ramp;
        seg_rel0 = seg_bad_release;
        sel0 = sel_bad;
    endtask
    task automatic seg_ok(input string tag);
        check(seg_bad_idle == seg_idle0, {tag, "_seg_idle"});
        check(seg_bad_settle == seg_settle0, {tag, "_seg_settle"});
        check(seg_bad_ramp == seg_ramp0 && seg_bad_release == seg_rel0, {tag, "_seg_ramp"});
        check(sel_bad == sel0, {tag, "_sel"});
    endtask

    // One whole conversion from a start pulse; checks the counting rule.
    task automatic convert(input real per, input real trip, input real wnd, input string tag,
                           input real start_width = 50.0);
        bit ok;
        int expect_n;
        period = per;
        wander = wnd;
        t_trip = trip;
        t_cmp = -1.0;
        seg_mark();
        pulse_start(start_width);
        wait_done(per * (8192 + N_SETTLE + 20) * 1.1 + trip, ok);
        check(ok, {tag, "_done"});
        #(1.5 * per);
        expect_n = edges_ramp;
        if (expect_n > 8191) begin
            check(overflow === 1'b1 && count == 13'd8191, {tag, "_overflow"});
            check(seg === 10'b0, {tag, "_seg_parked_after_overflow"});
        end else begin
            check(overflow === 1'b0, {tag, "_no_overflow"});
            check(count == 13'(expect_n), {tag, "_count"});
            if (count != 13'(expect_n))
                $display("  %s: count %0d, rising edges from release to trip %0d", tag, count,
                         expect_n);
        end
        idle_ok(tag);
        seg_ok(tag);
        check(rel_bad == 0, {tag, "_release_on_falling_edge"});
        check(settle_edges == N_SETTLE, {tag, "_settle_cycles"});
    endtask

    // ---- the cases ------------------------------------------------------------------------
    bit ok;
    int n_before;
    real t0;
    initial begin
        // reset and idle
        #1 rst_n = 1'b0;
        #50 seg_watch = 1'b1;
        #50;
        idle_ok("reset");
        check(done === 1'b0 && overflow === 1'b0 && count == 0, "reset_outputs_clear");
        rst_n = 1'b1;
        #1000;
        idle_ok("after_reset");

        // decoders while idle: seg parked at every width code, sel = scode
        seg_mark();
        for (int w = 0; w < 16; w++) begin
            wcode = 4'(w);
            #1;
            check(seg === 10'b0, $sformatf("idle_seg_w%0d", w));
        end
        for (int s = 0; s < 16; s++) begin
            scode = 4'(s);
            #1;
            check(sel === 4'(s), $sformatf("idle_sel_s%0d", s));
        end
        seg_ok("idle_codes");
        // one short conversion at every width code (11..15 act as 10), every stack code beside it
        for (int w = 0; w < 16; w++) begin
            wcode = 4'(w);
            scode = 4'(15 - w);
            #1;
            check(seg === 10'b0 && sel === 4'(15 - w), $sformatf("codes_w%0d_idle_before", w));
            fork
                begin
                    @(posedge en);
                    #1;
                    for (int i = 1; i <= 10; i++)
                        check(seg[i] === (w >= i), $sformatf("codes_w%0d_seg%0d_at_start", w, i));
                    #(1000.0 * N_SETTLE / 2);
                    check(rst_cap === 1'b1 && seg === seg_of(4'(w)), $sformatf("codes_w%0d_settle", w));
                end
                convert(1000.0, 1000.0 * (4 + w) + 300.0, 0.0, $sformatf("codes_w%0d", w));
            join
            #3000;
        end
        wcode = 4'd3;
        scode = 4'd2;

        // the counting rule over many trip phases and periods (some with wander)
        for (int k = 0; k < 60; k++) begin
            real per, trip;
            per = 1000.0 + 37.0 * k;                       // 1.0 .. 3.2 us
            trip = per * (5 + 3 * k) + per * ((k * 7) % 20) / 20.0 + 0.31 * k;
            convert(per, trip, (k % 3 == 2) ? 0.05 : 0.0, $sformatf("rule%0d", k));
            #(3000);
        end
        // trip right at the ramp start and within the first edges
        convert(2000.0, 1.0, 0.0, "trip_immediate");
        #3000;
        convert(2000.0, 2100.0, 0.0, "trip_after_one_edge");
        #3000;

        // the counter's end: 8191 edges, 8192 edges, far beyond
        period = 1000.0;
        convert(1000.0, 1000.0 * 8190 + 600.0, 0.0, "full_8191");
        check(overflow === 1'b0 && count == 13'd8191, "full_8191_exact");
        #3000;
        convert(1000.0, 1000.0 * 8191 + 600.0, 0.0, "over_8192");
        check(overflow === 1'b1 && done === 1'b1, "over_8192_flags");
        #3000;
        convert(1000.0, 1.0e8, 0.0, "over_far");
        check(overflow === 1'b1 && done === 1'b1 && count == 13'd8191, "over_far_flags");
        // done and overflow fall with the next start, before any clock edge
        n_before = edges_total;
        start = 1'b1;
        #1;
        check(done === 1'b0 && overflow === 1'b0 && edges_total == n_before,
              "overflow_done_fall_with_start");
        check(en_ring === 1'b1, "start_wakes_ring");
        #100;
        start = 1'b0;
        wait_done(3.0e7, ok);
        #3000;

        // start shorter than one ring period (and shorter than the wake-up)
        convert(2000.0, 2000.0 * 40.3, 0.0, "short_start", 5.0);
        #3000;

        // start held past done, twice in a row: both conversions run
        for (int r = 0; r < 2; r++) begin
            string tag;
            tag = $sformatf("held%0d", r);
            period = 1500.0;
            t_trip = 1500.0 * (30 + 11 * r) + 400.0;
            start = 1'b1;
            #1;
            check(done === 1'b0, {tag, "_done_falls_with_start"});
            wait_done(1500.0 * 200, ok);
            check(ok, {tag, "_done"});
            #(1.5 * 1500.0);
            check(count == 13'(edges_ramp), {tag, "_count"});
            #(20000.0);
            // still held: nothing restarts
            check(done === 1'b1 && en_ring === 1'b0 && en === 1'b0, {tag, "_no_restart"});
            start = 1'b0;
            #(500.0);
            check(done === 1'b1 && en_ring === 1'b0, {tag, "_start_low_keeps_done"});
        end
        // and the done of the second falls with the next start, before any clock edge
        n_before = edges_total;
        start = 1'b1;
        #0.5;
        check(done === 1'b0 && edges_total == n_before, "done_falls_with_start");
        #100;
        start = 1'b0;
        wait_done(1.0e6, ok);
        #3000;

        // start during a conversion: ignored (during settle and during the ramp)
        period = 2000.0;
        t_trip = 2000.0 * 50.5;
        wander = 0.0;
        pulse_start(50.0);
        #(2000.0 * 10);                                   // in settle
        pulse_start(50.0);
        #(2000.0 * 40);                                   // in the ramp
        pulse_start(3000.0);
        wait_done(2000.0 * 200, ok);
        check(ok, "mid_start_done");
        #(3000.0);
        check(count == 13'(edges_ramp), "mid_start_count");
        #(50000.0);
        idle_ok("mid_start_no_restart");
        check(done === 1'b1, "mid_start_done_held");

        // start at rst_n release
        // (a) start rising while in reset and held: ignored, no hang, a later start works
        rst_n = 1'b0;
        #100;
        start = 1'b1;
        #100;
        rst_n = 1'b1;
        #(20000.0);
        idle_ok("start_in_reset");
        check(done === 1'b0, "start_in_reset_no_conversion");
        start = 1'b0;
        #100;
        convert(2000.0, 2000.0 * 12.7, 0.0, "after_reset_start");
        // (b) start rising 1 ns after rst_n rises: a conversion runs
        rst_n = 1'b0;
        #100;
        rst_n = 1'b1;
        #1;
        convert(2000.0, 2000.0 * 9.2, 0.0, "start_at_release");
        // (c) start and rst_n rise together
        rst_n = 1'b0;
        #100;
        fork
            rst_n = 1'b1;
            start = 1'b1;
        join
        #(20000.0);
        check(en_ring === 1'b0 || en === 1'b1, "start_with_release_no_hang_ring");
        wait (en_ring === 1'b0);
        start = 1'b0;
        #100;
        convert(2000.0, 2000.0 * 7.5, 0.0, "after_release_race");

        // reset in the middle of a conversion: back to idle at once
        period = 2000.0;
        t_trip = 1.0e9;
        pulse_start(50.0);
        #(2000.0 * 45);
        rst_n = 1'b0;
        #1;
        idle_ok("reset_mid_conversion");
        check(done === 1'b0 && count == 0, "reset_mid_conversion_clear");
        #100;
        rst_n = 1'b1;
        #(5000.0);
        idle_ok("reset_mid_conversion_after");

        // the segment and stack lines over the whole run, the cases without convert() included
        check(seg_bad_idle == 0, "run_seg_idle");
        check(seg_bad_settle == 0, "run_seg_settle");
        check(seg_bad_ramp == 0 && seg_bad_release == 0, "run_seg_ramp");
        check(sel_bad == 0, "run_sel");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // a run that hangs is a failure of the bench, not a pass
    initial begin
        #(4.0e9);
        $display("FAILED bench_timeout");
        $display("checks = %0d", checks + 1);
        $display("failures = %0d", failures + 1);
        $finish;
    end
endmodule
