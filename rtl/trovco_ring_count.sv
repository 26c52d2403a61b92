`timescale 1ns / 1ps

// Total phase of one ring at each sample clock, as a cycle count and a phase state.
// Two 8-bit counters run on the rising and the falling edge of the ring clock CK.
// At the CLKS rising edge both counts are captured, and at the falling edge the
// SAFF word is decoded to a phase state 0..13, which picks the counter whose edge
// lies farthest from the sampling instant, so the other one may be caught mid-count.
module trovco_ring_count (
    input  logic       clks,
    input  logic       rst_n,
    input  logic       ck,
    input  logic [6:0] d,
    output logic [7:0] cycles,
    output logic [3:0] phase,
    output logic       running
);

    // Ring clock domain
    logic [1:0] start_sync;
    logic       counting;
    logic [7:0] rise_count;
    logic [7:0] fall_count;

    always_ff @(posedge ck or negedge rst_n) begin
        if (!rst_n) start_sync <= 2'b00;
        else        start_sync <= {start_sync[0], 1'b1};
    end

    assign counting = start_sync[1];

    // Both counters start on the same rising edge, so from then on the falling
    // count leads the rising count by one between a falling and the next rising edge.
    always_ff @(posedge ck or negedge rst_n) begin
        if (!rst_n)        rise_count <= 8'd0;
        else if (counting) rise_count <= rise_count + 8'd1;
    end

    always_ff @(negedge ck or negedge rst_n) begin
        if (!rst_n)        fall_count <= 8'd0;
        else if (counting) fall_count <= fall_count + 8'd1;
    end

    // Capture at the sampling instant
    // The counts cross from CK to CLKS without a synchroniser. Only the count that
    // the alignment picks is used, so CK and CLKS are asynchronous clock groups in STA.
    logic [7:0] rise_sample;
    logic [7:0] fall_sample;
    logic       counting_sample;

    always_ff @(posedge clks or negedge rst_n) begin
        if (!rst_n) begin
            rise_sample     <= 8'd0;
            fall_sample     <= 8'd0;
            counting_sample <= 1'b0;
        end else begin
            rise_sample     <= rise_count;
            fall_sample     <= fall_count;
            counting_sample <= counting;
        end
    end

    // Phase decoder
    // The bits toggle in index order, D0 rising first, with alternate directions.
    // Inverting the odd bits gives a 7-bit Johnson code, and its ones count and
    // bit 0 give the state. A single bubble moves the state by one at most.
    logic [6:0] johnson;
    logic [2:0] ones;
    logic [3:0] state;

    assign johnson = d ^ 7'b0101010;

    always_comb begin
        ones = 3'd0;
        for (int k = 0; k < 7; k++) ones = ones + {2'b00, johnson[k]};
    end

    assign state = johnson[0] ? {1'b0, ones} - 4'd1 : 4'd13 - {1'b0, ones};

    // Coarse and fine alignment
    // States 4 to 10 lie 4 to 11 fourteenths of a period after a rising edge, so
    // the rising count is used there and the falling count elsewhere. The count
    // used may lag the ring phase seen by the SAFFs by up to 4/14 of a period, or
    // lead it by up to 3/14, about a quarter period each way. With a 250 MHz ring
    // that is 1.14 ns late or 0.86 ns early, and the level shifter, the counter's
    // clock-to-output delay and the capture skew must fit in it.
    logic       use_rise;
    logic [7:0] aligned;

    assign use_rise = (state >= 4'd4) && (state <= 4'd10);

    always_comb begin
        if (use_rise)            aligned = rise_sample;
        else if (state >= 4'd11) aligned = fall_sample - 8'd1;
        else                     aligned = fall_sample;
    end

    // Register with the SAFF word
    always_ff @(negedge clks or negedge rst_n) begin
        if (!rst_n) begin
            cycles  <= 8'd0;
            phase   <= 4'd0;
            running <= 1'b0;
        end else begin
            cycles  <= aligned;
            phase   <= state;
            running <= counting_sample;
        end
    end

endmodule
