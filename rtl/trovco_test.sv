`timescale 1ns / 1ps

// Test mode of the channel. TEST_EN, synchronised to CLKS, asserts TEST so that the
// transmission gates force the inputs, and four sample clocks later a window of exactly
// 64 CLKS periods opens once, in which each ring counts its own rising edges. Two CLKS
// periods after the window the counts are still, and SCLK loads them into a scan
// register that shifts out a start bit, then count P and count N, MSB first.
module trovco_test (
    input  logic clks,
    input  logic rst_n,
    input  logic ckp,
    input  logic ckn,
    input  logic test_en,
    input  logic tsel_in,
    input  logic sclk,
    output logic test,
    output logic tsel,
    output logic so
);

    localparam logic [6:0] SETTLE = 7'd4;
    localparam logic [6:0] WINDOW = 7'd64;
    localparam logic [6:0] HOLD   = 7'd2;
    localparam logic [6:0] LAST   = SETTLE + WINDOW + HOLD;

    // Requests into the CLKS domain
    logic [1:0] test_sync;
    logic [1:0] tsel_sync;

    always_ff @(posedge clks or negedge rst_n) begin
        if (!rst_n) begin
            test_sync <= 2'b00;
            tsel_sync <= 2'b00;
        end else begin
            test_sync <= {test_sync[0], test_en};
            tsel_sync <= {tsel_sync[0], tsel_in};
        end
    end

    assign test = test_sync[1];
    assign tsel = tsel_sync[1];

    // Window sequence
    // step counts CLKS periods since TEST was asserted and stops at LAST. The window
    // runs from the rising edge that ends step SETTLE - 1 to the one that ends step
    // SETTLE + WINDOW - 1, and done follows HOLD periods later.
    logic [6:0] step;
    logic       gate;
    logic       done;

    always_ff @(posedge clks or negedge rst_n) begin
        if (!rst_n) begin
            step <= 7'd0;
            gate <= 1'b0;
            done <= 1'b0;
        end else if (!test) begin
            step <= 7'd0;
            gate <= 1'b0;
            done <= 1'b0;
        end else begin
            if (step != LAST)                   step <= step + 7'd1;
            if (step == SETTLE - 7'd1)          gate <= 1'b1;
            if (step == SETTLE + WINDOW - 7'd1) gate <= 1'b0;
            if (step == LAST - 7'd1)            done <= 1'b1;
        end
    end

    // Ring counters
    logic [15:0] count_p;
    logic [15:0] count_n;

    trovco_test_count counter_p (.ck(ckp), .rst_n(rst_n), .test(test), .gate(gate), .count(count_p));
    trovco_test_count counter_n (.ck(ckn), .rst_n(rst_n), .test(test), .gate(gate), .count(count_n));

    // Scan register
    // done reaches the SCLK domain through two flops, and the counts are loaded on
    // the next SCLK edge. They stopped at least two CLKS periods before done rose,
    // so the load sees settled bits without a synchroniser of its own.
    logic [1:0]  ready_sync;
    logic        loaded;
    logic [32:0] scan;

    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            ready_sync <= 2'b00;
            loaded     <= 1'b0;
            scan       <= 33'd0;
        end else begin
            ready_sync <= {ready_sync[0], done};
            loaded     <= ready_sync[1];
            if (!ready_sync[1]) scan <= 33'd0;
            else if (!loaded)   scan <= {1'b1, count_p, count_n};
            else                scan <= {scan[31:0], 1'b0};
        end
    end

    assign so = scan[32];

endmodule
