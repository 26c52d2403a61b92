`timescale 1ns / 1ps

// Rising edges of one ring clock while the test window is open
module trovco_test_count (
    input  logic        ck,
    input  logic        rst_n,
    input  logic        test,
    input  logic        gate,
    output logic [15:0] count
);

    // Clock gate
    // The counters run at the ring rate, so outside test mode their clock is stopped to
    // save about 40 uA. The latch is open while ck is low, so the gated clock never
    // glitches. test changes once per test entry, four CLKS periods before the window.
    logic enable;
    logic ck_gated;

    always_latch begin
        if (!ck) enable = test;
    end

    assign ck_gated = ck & enable;

    // Window from the CLKS domain
    // gate is a flop output that changes once per window, so two flops take it
    // into the ring domain and the third finds the opening edge.
    logic [2:0] gate_sync;

    always_ff @(posedge ck_gated or negedge rst_n) begin
        if (!rst_n) gate_sync <= 3'b000;
        else        gate_sync <= {gate_sync[1:0], gate};
    end

    // Edge count
    // The first edge inside the window restarts the count at one, and the count
    // holds after the window until the next one opens.
    always_ff @(posedge ck_gated or negedge rst_n) begin
        if (!rst_n)            count <= 16'd0;
        else if (gate_sync[1]) count <= gate_sync[2] ? count + 16'd1 : 16'd1;
    end

endmodule
