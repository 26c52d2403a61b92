`timescale 1ns / 1ps

// Output logic of the trovco channel. Each ring's total phase is sampled once per
// CLKS period in fourteenths of a cycle and differenced, y = 14 (c[n] - c[n-1] mod 256)
// + (p[n] - p[n-1]), and OUT = yP - yN is a first-order noise-shaped count.
// OUT and VALID change on the CLKS rising edge, half a period after the samples are
// registered, and VALID is asserted once two samples have been taken with both rings
// counting. TEST_EN starts the test mode of trovco_test, which leaves OUT and VALID alone.
module trovco_logic (
    input  logic               CLKS,
    input  logic               RST_N,
    input  logic [6:0]         DP,
    input  logic [6:0]         DN,
    input  logic               CKP,
    input  logic               CKN,
    input  logic               TEST_EN,
    input  logic               TSEL_IN,
    input  logic               SCLK,
    output logic signed [11:0] OUT,
    output logic               VALID,
    output logic               TEST,
    output logic               TSEL,
    output logic               SO
);

    // Test mode
    trovco_test test_mode (
        .clks(CLKS), .rst_n(RST_N), .ckp(CKP), .ckn(CKN),
        .test_en(TEST_EN), .tsel_in(TSEL_IN), .sclk(SCLK),
        .test(TEST), .tsel(TSEL), .so(SO)
    );

    // Ring sides
    logic [7:0] cycles_p, cycles_n;
    logic [3:0] phase_p, phase_n;
    logic       running_p, running_n;

    trovco_ring_count side_p (
        .clks(CLKS), .rst_n(RST_N), .ck(CKP), .d(DP),
        .cycles(cycles_p), .phase(phase_p), .running(running_p)
    );

    trovco_ring_count side_n (
        .clks(CLKS), .rst_n(RST_N), .ck(CKN), .d(DN),
        .cycles(cycles_n), .phase(phase_n), .running(running_n)
    );

    // Previous samples
    // The sample registers of the sides load on the CLKS falling edge, so these
    // load on the rising edge that follows, together with OUT.
    logic [7:0] last_cycles_p, last_cycles_n;
    logic [3:0] last_phase_p, last_phase_n;
    logic       running;
    logic       primed;

    assign running = running_p && running_n;

    always_ff @(posedge CLKS or negedge RST_N) begin
        if (!RST_N) begin
            last_cycles_p <= 8'd0;
            last_cycles_n <= 8'd0;
            last_phase_p  <= 4'd0;
            last_phase_n  <= 4'd0;
            primed        <= 1'b0;
        end else begin
            last_cycles_p <= cycles_p;
            last_cycles_n <= cycles_n;
            last_phase_p  <= phase_p;
            last_phase_n  <= phase_n;
            primed        <= primed || running;
        end
    end

    // First difference
    logic [7:0]         step_p, step_n;
    logic signed [12:0] count_p, count_n;
    logic signed [13:0] difference;

    assign step_p = cycles_p - last_cycles_p;
    assign step_n = cycles_n - last_cycles_n;

    assign count_p = 13'sd14 * $signed({5'd0, step_p})
                   + $signed({9'd0, phase_p}) - $signed({9'd0, last_phase_p});
    assign count_n = 13'sd14 * $signed({5'd0, step_n})
                   + $signed({9'd0, phase_n}) - $signed({9'd0, last_phase_n});

    assign difference = count_p - count_n;

    // Saturate to 12 bits
    always_ff @(posedge CLKS or negedge RST_N) begin
        if (!RST_N) begin
            OUT   <= 12'sd0;
            VALID <= 1'b0;
        end else begin
            if (difference > 14'sd2047)       OUT <= 12'sd2047;
            else if (difference < -14'sd2048) OUT <= -12'sd2048;
            else                              OUT <= difference[11:0];
            VALID <= primed && running;
        end
    end

endmodule
