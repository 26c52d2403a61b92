`timescale 1ns / 1ps

// Self-checking bench of trovco_logic driven by two behavioural rings
module trovco_logic_tb;

    localparam real SAMPLE_NS = 1.0e3 / 2.048;

    logic       clks = 1'b0;
    logic       rst_n;
    logic [6:0] d_p, d_n;
    logic       ck_p, ck_n;
    bit         swap = 1'b0;

    logic signed [11:0] out;
    logic valid, test, tsel, so;

    ring_model ring_p (.clks(clks), .d(d_p), .ck(ck_p));
    ring_model ring_n (.clks(clks), .d(d_n), .ck(ck_n));

    trovco_logic dut (
        .CLKS(clks), .RST_N(rst_n),
        .DP(swap ? d_n : d_p), .DN(swap ? d_p : d_n),
        .CKP(swap ? ck_n : ck_p), .CKN(swap ? ck_p : ck_n),
        .TEST_EN(1'b0), .TSEL_IN(1'b0), .SCLK(1'b0),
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
            start_p = 11.0 / 14.0 + (positions[i] - (turns_p - $floor(turns_p))) / 14.0;
            start_n = 11.0 / 14.0 + (positions[i] - (turns_n - $floor(turns_n))) / 14.0;
            run_config(f_p, f_n, start_p, start_n, lag, lag, aperture, 28, 1'b1);
        end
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
        swap = 1'b0;

        $display("cases missed %0d", missed);
        $finish;
    end

endmodule
