`timescale 1ns / 1ps

// Self-checking bench of trovco_logic driven by two behavioural rings
module trovco_logic_tb;

    localparam real SAMPLE_NS = 1.0e3 / 2.048;

    logic       clks = 1'b0;
    logic       rst_n;
    logic [6:0] d_p, d_n;
    logic       ck_p, ck_n;
    bit         swap = 1'b0;
    logic       test_en = 1'b0;
    logic       tsel_in = 1'b0;
    logic       sclk = 1'b0;

    logic signed [11:0] out;
    logic valid, test, tsel, so;

    ring_model ring_p (.clks(clks), .d(d_p), .ck(ck_p));
    ring_model ring_n (.clks(clks), .d(d_n), .ck(ck_n));

    trovco_logic dut (
        .CLKS(clks), .RST_N(rst_n),
        .DP(swap ? d_n : d_p), .DN(swap ? d_p : d_n),
        .CKP(swap ? ck_n : ck_p), .CKN(swap ? ck_p : ck_n),
        .TEST_EN(test_en), .TSEL_IN(tsel_in), .SCLK(sclk),
        .OUT(out), .VALID(valid), .TEST(test), .TSEL(tsel), .SO(so)
    );

    // Sample clock
    // Edges are placed from absolute times so that the picosecond rounding never
    // accumulates. Rising edges come at (m + 1/2) sample periods.
    int clock_edges = 0;

    initial begin
        forever begin
            clock_edges++;
            #(clock_edges * SAMPLE_NS / 2.0 - $realtime);
            clks = ~clks;
        end
    end

    // Expected total phase in fourteenths of a cycle at a sampling instant
    function automatic longint fourteenths_p(real t_ns);
        return longint'($floor(14.0 * ring_p.since_rise(ring_p.cycles_at(t_ns + ring_p.aperture_ns))));
    endfunction

    function automatic longint fourteenths_n(real t_ns);
        return longint'($floor(14.0 * ring_n.since_rise(ring_n.cycles_at(t_ns + ring_n.aperture_ns))));
    endfunction

    function automatic int clamp12(longint value);
        if (value > 2047) return 2047;
        if (value < -2048) return -2048;
        return int'(value);
    endfunction

    real positions[3] = '{0.05, 0.5, 0.95};

    int case_failures;
    int reported;

    task automatic fail(string what);
        case_failures++;
        if (reported < 8) $display("  %.1f ns: %s", $realtime, what);
        reported++;
    endtask

    // One configuration
    // Both rings start, the logic is reset and released between sample clocks,
    // and each valid output is checked against the rings' phases at the sampling
    // instants, exactly and within 14 f/fs plus or minus 2.
    task automatic run_config(real f_p, real f_n, real start_p, real start_n,
                              real lag_p, real lag_n, real aperture, int checked,
                              bit need_all_states);
        longint phase_p[0:255], phase_n[0:255];
        int     seen_p[0:255], seen_n[0:255];
        bit     visited_p[14], visited_n[14];
        int     m, first, valid_count, ring_errors;
        real    mean_p, mean_n;
        longint expect_p, expect_n;

        rst_n = 1'b0;
        ring_p.start(f_p, start_p, lag_p, aperture);
        ring_n.start(f_n, start_n, lag_n, aperture);
        ring_errors = ring_p.edge_errors + ring_n.edge_errors;
        mean_p = 14.0 * f_p * SAMPLE_NS * 1.0e-3;
        mean_n = 14.0 * f_n * SAMPLE_NS * 1.0e-3;

        @(negedge clks);
        #(SAMPLE_NS / 5.0);
        rst_n = 1'b1;

        m = 0;
        first = 1;
        valid_count = 0;
        while (valid_count < checked && m < checked + 8) begin
            @(posedge clks);
            m++;
            phase_p[m] = fourteenths_p($realtime);
            phase_n[m] = fourteenths_n($realtime);
            seen_p[m] = dut.count_p;
            seen_n[m] = dut.count_n;

            @(negedge clks);
            if (test !== 1'b0 || tsel !== 1'b0 || so !== 1'b0) fail("test outputs not low in normal mode");
            if (valid !== 1'b1) begin
                if (valid !== 1'b0) fail("VALID unknown");
                if (m >= first + 2) fail("VALID low two samples after release");
                continue;
            end
            if (m < first + 2) begin
                fail("VALID high before two samples");
                continue;
            end

            valid_count++;
            visited_p[dut.phase_p] = 1'b1;
            visited_n[dut.phase_n] = 1'b1;
            expect_p = phase_p[m - 1] - phase_p[m - 2];
            expect_n = phase_n[m - 1] - phase_n[m - 2];

            if ($abs(seen_p[m] - mean_p) > 2.0)
                fail($sformatf("yP %0d outside %.2f +- 2", seen_p[m], mean_p));
            if ($abs(seen_n[m] - mean_n) > 2.0)
                fail($sformatf("yN %0d outside %.2f +- 2", seen_n[m], mean_n));
            if ($abs(out - (mean_p - mean_n)) > 2.0)
                fail($sformatf("OUT %0d outside %.2f +- 2", out, mean_p - mean_n));
            if (seen_p[m] != expect_p || seen_n[m] != expect_n)
                fail($sformatf("y %0d %0d, rings moved %0d %0d", seen_p[m], seen_n[m], expect_p, expect_n));
            if (out !== clamp12(expect_p - expect_n))
                fail($sformatf("OUT %0d, rings moved %0d", out, expect_p - expect_n));
        end

        if (valid_count < checked) fail($sformatf("only %0d valid samples", valid_count));
        if (need_all_states)
            for (int s = 0; s < 14; s++)
                if (!visited_p[s] || !visited_n[s]) fail($sformatf("phase state %0d never sampled", s));
        if (ring_p.edge_errors + ring_n.edge_errors != ring_errors)
            fail("ring clock disagrees with the cosine phases");
    endtask

    // Sampling instant swept over the phase states
    // Ring P advances one state a sample and ring N goes back one, each with the
    // sampling instant at a fixed point in its state, so every state and every
    // change between the rising and the falling count is seen at that point.
    task automatic sweep_states(real lag, real aperture);
        real f_p, f_n, start_p, start_n, turns_p, turns_n;
        f_p = (122.0 + 1.0 / 14.0) * 2.048;
        f_n = (121.0 + 13.0 / 14.0) * 2.048;
        turns_p = 14.0 * f_p * 1.0e-3 * SAMPLE_NS / 2.0;
        turns_n = 14.0 * f_n * 1.0e-3 * SAMPLE_NS / 2.0;
        foreach (positions[i]) begin
            start_p = ring_p.rise_cycles() + (positions[i] - (turns_p - $floor(turns_p))) / 14.0;
            start_n = ring_n.rise_cycles() + (positions[i] - (turns_n - $floor(turns_n))) / 14.0;
            run_config(f_p, f_n, start_p, start_n, lag, lag, aperture, 28, 1'b1);
        end
    endtask

    // Ring clock edges of the models, for the test-mode counts
    real rises_p[$], rises_n[$];

    always @(posedge ck_p) rises_p.push_back($realtime);
    always @(posedge ck_n) rises_n.push_back($realtime);

    function automatic int rises_between(bit side_n, real from_ns, real to_ns);
        int count = 0;
        if (side_n) begin
            foreach (rises_n[i]) if (rises_n[i] > from_ns && rises_n[i] < to_ns) count++;
        end else begin
            foreach (rises_p[i]) if (rises_p[i] > from_ns && rises_p[i] < to_ns) count++;
        end
        return count;
    endfunction

    // Scan clock, asynchronous to CLKS and to both rings
    real sclk_period_ns = 24.0;
    bit  sclk_running = 1'b0;

    always begin
        wait (sclk_running);
        #(sclk_period_ns / 2.0) sclk = sclk_running ? ~sclk : 1'b0;
    end

    // Waits for TEST, then returns the window's CLKS edges
    task automatic wait_window(output real from_ns, output real to_ns);
        real asked;
        int  edges;
        asked = $realtime;
        edges = 0;
        while (test !== 1'b1 && edges < 4) begin
            @(posedge clks or posedge test);
            if (clks) edges++;
        end
        if (test !== 1'b1) fail("TEST not asserted three CLKS edges after TEST_EN");
        if (tsel !== tsel_in) fail("TSEL does not follow TSEL_IN");
        repeat (4) @(posedge clks);
        from_ns = $realtime;
        repeat (64) @(posedge clks);
        to_ns = $realtime;
    endtask

    // One test-mode run
    // TEST_EN and TSEL_IN rise between sample clocks. With restart, TEST_EN drops 20
    // sample clocks into the window and returns, and only the second window counts.
    // The scanned counts must equal the model rings' rising edges in the window.
    task automatic run_test(real f_p, real f_n, real start_p, real start_n, real lag,
                            real sclk_ns, bit sclk_free, bit restart);
        real from_ns, to_ns, ready_ns;
        int  expect_p, expect_n, got_p, got_n, periods;
        logic [31:0] word;

        rst_n = 1'b0;
        test_en = 1'b0;
        tsel_in = 1'b0;
        sclk_running = 1'b0;
        sclk_period_ns = sclk_ns;
        ring_p.start(f_p, start_p, lag, 0.0);
        ring_n.start(f_n, start_n, lag, 0.0);
        @(negedge clks);
        #(SAMPLE_NS / 5.0);
        rst_n = 1'b1;
        if (sclk_free) sclk_running = 1'b1;

        @(posedge clks);
        #(SAMPLE_NS * 0.37);
        test_en = 1'b1;
        tsel_in = 1'b1;
        if (restart) begin
            wait_window(from_ns, to_ns);
            @(posedge clks);
            test_en = 1'b0;
            repeat (3) @(posedge clks);
            if (test !== 1'b0) fail("TEST still asserted three CLKS edges after TEST_EN fell");
            #(SAMPLE_NS * 0.61);
            test_en = 1'b1;
        end
        fork
            wait_window(from_ns, to_ns);
            begin
                @(posedge test);
                repeat (30) @(posedge clks);
                tsel_in = 1'b0;
                repeat (3) @(posedge clks);
                if (tsel !== 1'b0) fail("TSEL does not follow TSEL_IN");
                tsel_in = 1'b1;
            end
        join
        ready_ns = to_ns + 2.0 * SAMPLE_NS;
        expect_p = rises_between(1'b0, from_ns, to_ns);
        expect_n = rises_between(1'b1, from_ns, to_ns);

        // Scan-out
        if (!sclk_free) begin
            #(SAMPLE_NS * 3.0);
            sclk_running = 1'b1;
        end
        periods = 0;
        forever begin
            @(negedge sclk);
            periods++;
            if (so === 1'b1) break;
            if (so !== 1'b0) fail("SO unknown before the start bit");
            if (periods > 4 && $realtime > ready_ns + 8.0 * sclk_ns + SAMPLE_NS * 4.0) break;
        end
        if (so !== 1'b1) fail("no start bit on SO");
        if ($realtime < ready_ns) fail("start bit before the counts were ready");
        for (int i = 31; i >= 0; i--) begin
            @(negedge sclk);
            word[i] = so;
        end
        @(negedge sclk);
        if (so !== 1'b0) fail("SO not low after the scan");
        sclk_running = 1'b0;
        got_p = word[31:16];
        got_n = word[15:0];
        if ($isunknown(word)) fail("scan word unknown");
        if (got_p != expect_p || got_n != expect_n)
            fail($sformatf("scanned %0d %0d, ring clocks rose %0d %0d", got_p, got_n, expect_p, expect_n));
        $display("  scanned %0d %0d, ring clocks rose %0d %0d", got_p, got_n, expect_p, expect_n);

        test_en = 1'b0;
        tsel_in = 1'b0;
        repeat (3) @(posedge clks);
        #1.0;
        if (test !== 1'b0 || tsel !== 1'b0) fail("TEST or TSEL still asserted after TEST_EN fell");
    endtask

    int missed;

    task automatic report(string name, bit expect_failures);
        $display("case %s expect %s failures %0d", name, expect_failures ? "fail" : "pass", case_failures);
        if (expect_failures ? case_failures == 0 : case_failures != 0) missed++;
        case_failures = 0;
        reported = 0;
    endtask

    initial begin
        case_failures = 0;
        reported = 0;
        missed = 0;

        // Fastest ring and a slow one, 200 samples each, 0.3 ns of level shifter
        run_config(250.0, 200.0, 0.13, 0.71, 0.3, 0.3, 0.0, 200, 1'b1);
        report("fast_250mhz", 1'b0);
        run_config(30.0, 27.5, 0.42, 0.05, 0.3, 0.3, 0.0, 200, 1'b1);
        report("slow_30mhz", 1'b0);
        run_config(200.0, 250.0, 0.57, 0.29, 0.3, 0.3, 0.0, 200, 1'b1);
        report("negative_output", 1'b0);

        // Alignment budget at 250 MHz
        // With the sampling instant 0.05 of a state from a boundary, the counts may
        // be up to 1.157 ns late or 0.871 ns early.
        sweep_states(1.1, 0.0);
        report("states_counts_late_1p1ns", 1'b0);
        sweep_states(-0.85, 0.0);
        report("states_counts_early_0p85ns", 1'b0);
        sweep_states(0.0, 0.85);
        report("states_saff_aperture_0p85ns", 1'b0);

        // Test mode, counts over 64 sample clocks and the scan
        run_test(250.0, 200.0, 0.13, 0.71, 0.3, 24.0, 1'b1, 1'b0);
        report("test_fast_250mhz", 1'b0);
        run_test(30.0, 27.5, 0.42, 0.05, 0.3, 77.0, 1'b0, 1'b1);
        report("test_slow_restart", 1'b0);
        run_test(249.3, 12.1, 0.88, 0.35, 1.1, 5.0, 1'b1, 1'b0);
        report("test_sclk_200mhz", 1'b0);

        // Second mode: each sampler compares the two sides of a differential stage
        ring_p.differential = 1'b1;
        ring_n.differential = 1'b1;
        run_config(250.0, 200.0, 0.13, 0.71, 0.3, 0.3, 0.0, 200, 1'b1);
        report("differential_fast_250mhz", 1'b0);
        run_config(30.0, 27.5, 0.42, 0.05, 0.3, 0.3, 0.0, 200, 1'b1);
        report("differential_slow_30mhz", 1'b0);
        run_config(200.0, 250.0, 0.57, 0.29, 0.3, 0.3, 0.0, 200, 1'b1);
        report("differential_negative_output", 1'b0);
        sweep_states(1.1, 0.0);
        report("differential_states_late_1p1ns", 1'b0);
        sweep_states(-0.85, 0.0);
        report("differential_states_early_0p85ns", 1'b0);
        sweep_states(2.0, 0.0);
        report("differential_caught_one_edge_late", 1'b1);
        ring_p.differential = 1'b0;
        ring_n.differential = 1'b0;

        // Faults that the checks must catch
        sweep_states(1.2, 0.0);
        report("caught_counts_late_1p2ns", 1'b1);
        sweep_states(-0.9, 0.0);
        report("caught_counts_early_0p9ns", 1'b1);
        sweep_states(2.0, 0.0);
        report("caught_counts_one_edge_late", 1'b1);
        swap = 1'b1;
        run_config(250.0, 200.0, 0.13, 0.71, 0.3, 0.3, 0.0, 200, 1'b1);
        report("caught_sides_swapped", 1'b1);
        run_test(250.0, 200.0, 0.13, 0.71, 0.3, 24.0, 1'b1, 1'b0);
        report("caught_test_sides_swapped", 1'b1);
        swap = 1'b0;

        $display("cases missed %0d", missed);
        $finish;
    end

endmodule
