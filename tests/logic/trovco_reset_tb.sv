`timescale 1ns / 1ps

// Reset test of trovco_logic: no output bit may be unknown once RST_N is asserted
module trovco_reset_tb;

    localparam real SAMPLE_NS = 1.0e3 / 2.048;

    logic       clks = 1'b0;
    logic       rst_n;
    logic [6:0] d_p, d_n;
    logic       ck_p, ck_n;
    logic       test_en = 1'bx;
    logic       tsel_in = 1'bx;
    logic       sclk = 1'bx;

    logic signed [11:0] out;
    logic valid, test, tsel, so;

    ring_model ring_p (.clks(clks), .d(d_p), .ck(ck_p));
    ring_model ring_n (.clks(clks), .d(d_n), .ck(ck_n));

    trovco_logic dut (
        .CLKS(clks), .RST_N(rst_n), .DP(d_p), .DN(d_n), .CKP(ck_p), .CKN(ck_n),
        .TEST_EN(test_en), .TSEL_IN(tsel_in), .SCLK(sclk),
        .OUT(out), .VALID(valid), .TEST(test), .TSEL(tsel), .SO(so)
    );

    int clock_edges = 0;

    initial begin
        forever begin
            clock_edges++;
            #(clock_edges * SAMPLE_NS / 2.0 - $realtime);
            clks = ~clks;
        end
    end

    // Unknown outputs
    // Every output bit is watched from 1 ns, just after RST_N is first asserted, on
    // every change and at every sample clock edge.
    logic [15:0] outputs;
    logic [15:0] unknown_seen = 16'd0;
    bit          watching = 1'b0;

    assign outputs = {out, valid, test, tsel, so};

    always @(outputs or clks) begin
        if (watching)
            for (int i = 0; i < 16; i++)
                if ($isunknown(outputs[i])) unknown_seen[i] = 1'b1;
    end

    // Scan clock, free-running once started
    bit sclk_running = 1'b0;

    always begin
        wait (sclk_running);
        #15.0 sclk = ~sclk;
    end

    int failures = 0;

    task automatic fail(string what);
        failures++;
        $display("  %.1f ns: %s", $realtime, what);
    endtask

    // Samples after a release, with VALID expected from the third one
    task automatic expect_running(int samples, real expected);
        int valid_samples = 0;
        for (int m = 1; m <= samples; m++) begin
            @(negedge clks);
            if (valid === 1'b1) begin
                valid_samples++;
                if (m < 3) fail("VALID high before two samples");
                if ($abs(out - expected) > 2.0) fail($sformatf("OUT %0d, expected %.1f", out, expected));
            end else if (m >= 3) begin
                fail("VALID low with both rings running");
            end
        end
        if (valid_samples == 0) fail("VALID never asserted");
    endtask

    task automatic expect_cleared();
        #0.01;
        if (out !== 12'sd0 || valid !== 1'b0) fail("OUT or VALID not cleared by RST_N");
        if (test !== 1'b0 || tsel !== 1'b0 || so !== 1'b0) fail("TEST, TSEL or SO not cleared by RST_N");
    endtask

    initial begin
        real expected;
        expected = 14.0 * (250.0 - 200.0) * SAMPLE_NS * 1.0e-3;

        // Power-up with unknown ring and sampler outputs
        #0.1;
        rst_n = 1'b0;
        #0.9;
        watching = 1'b1;
        expect_cleared();
        repeat (3) @(posedge clks);
        expect_cleared();

        // Rings start, reset released between sample clocks
        ring_p.start(250.0, 0.31, 0.3, 0.0);
        ring_n.start(200.0, 0.77, 0.3, 0.0);
        @(posedge clks);
        #(SAMPLE_NS * 0.6);
        test_en = 1'b0;
        tsel_in = 1'b0;
        sclk = 1'b0;
        rst_n = 1'b1;
        expect_running(8, expected);

        // Reset asserted in mid-period, then released with both rings stopped
        @(posedge clks);
        #123.4;
        rst_n = 1'b0;
        expect_cleared();
        ring_p.freeze();
        ring_n.freeze();
        @(negedge clks);
        #10.0;
        rst_n = 1'b1;
        repeat (8) begin
            @(negedge clks);
            if (valid !== 1'b0) fail("VALID asserted with the rings stopped");
        end

        // Rings restart without a reset
        ring_p.start(250.0, 0.52, 0.3, 0.0);
        ring_n.start(200.0, 0.18, 0.3, 0.0);
        @(posedge clks);
        expect_running(8, expected);

        // Reset in the middle of a scan, then in the middle of a window
        test_en = 1'b1;
        tsel_in = 1'b1;
        sclk_running = 1'b1;
        wait (so === 1'b1);
        repeat (10) @(posedge sclk);
        #7.0;
        rst_n = 1'b0;
        expect_cleared();
        #(SAMPLE_NS * 1.3);
        rst_n = 1'b1;
        repeat (30) @(posedge clks);
        if (test !== 1'b1) fail("TEST not asserted after the release");
        #(SAMPLE_NS * 0.45);
        rst_n = 1'b0;
        expect_cleared();
        #(SAMPLE_NS * 0.8);
        test_en = 1'b0;
        tsel_in = 1'b0;
        sclk_running = 1'b0;
        rst_n = 1'b1;
        repeat (4) @(posedge clks);
        if (test !== 1'b0 || tsel !== 1'b0 || so !== 1'b0) fail("test outputs not low after the test mode");

        // Reset once more at a sample clock edge
        @(posedge clks);
        rst_n = 1'b0;
        expect_cleared();
        repeat (2) @(posedge clks);
        expect_cleared();

        $display("case reset expect pass failures %0d", failures);
        $display("unknown outputs %0d", $countones(unknown_seen));
        $finish;
    end

endmodule
