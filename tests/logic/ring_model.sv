`timescale 1ns / 1ps

// Behavioural 7-stage ring with its SAFF word and its level-shifted clock, single-ended
// (sampler k compares node k with node k+1) or differential (the two sides of stage k)
module ring_model (
    input  logic       clks,
    output logic [6:0] d,
    output logic       ck
);

    localparam real PI = 3.14159265358979323846;

    // Settings
    // A negative ck_delay_ns puts the counters ahead of the samplers.
    real frequency_mhz = 100.0;
    real start_cycles  = 0.0;
    real ck_delay_ns   = 0.0;
    real aperture_ns   = 0.0;
    real saff_delay_ns = 2.0;
    bit  running       = 1'b0;
    bit  frozen        = 1'b0;
    bit  differential  = 1'b0;
    real frozen_cycles = 0.0;

    int  edge_errors   = 0;

    function automatic real cycles_at(real t_ns);
        if (frozen) return frozen_cycles;
        return start_cycles + frequency_mhz * 1.0e-3 * t_ns;
    endfunction

    // Node k is the inverse of node k-1 one stage (1/14 cycle) later.
    function automatic real node(int k, real cycles);
        return $cos(2.0 * PI * cycles - 8.0 * PI * k / 7.0);
    endfunction

    function automatic logic [6:0] word_at(real cycles);
        logic [6:0] w;
        for (int k = 0; k < 7; k++)
            w[k] = differential ? node(k, cycles) > -node(k, cycles)
                                : node(k, cycles) > node((k + 1) % 7, cycles);
        return w;
    endfunction

    // D0 rises at 11/14 of a cycle in the single-ended ring and at 10.5/14 in the
    // differential one, where it compares node 0 with its own inverse
    function automatic real rise_cycles();
        return differential ? 10.5 / 14.0 : 11.0 / 14.0;
    endfunction

    // Phase in cycles since the last D0 rising edge
    function automatic real since_rise(real cycles);
        return cycles - rise_cycles();
    endfunction

    // SAFF word
    // D[k] compares node k with node k+1, or with its inverse, at the sampling instant, which is the
    // CLKS rising edge plus the aperture, and holds it from saff_delay_ns later.
    initial d = 7'bxxxxxxx;

    always @(posedge clks) begin
        real cycles;
        logic [6:0] w;
        if (running) begin
            cycles = cycles_at($realtime + aperture_ns);
            w = word_at(cycles);
            d <= #(saff_delay_ns) w;
        end
    end

    // Ring clock
    // Edges are placed at the analytic crossings of D0. For the first 64 edges
    // after a start the cosine word is checked a hundredth of a stage on each side.
    initial ck = 1'bx;

    always begin : clock_loop
        int  half_turns, edges;
        real edge_cycles, wait_ns;
        logic [6:0] early_word, late_word;
        logic level;

        wait (running && !frozen);
        half_turns = $rtoi($floor(2.0 * since_rise(cycles_at($realtime - ck_delay_ns)))) + 1;
        edges = 0;

        while (running && !frozen) begin
            edge_cycles = half_turns / 2.0 + rise_cycles();
            wait_ns = (edge_cycles - start_cycles) / (frequency_mhz * 1.0e-3) + ck_delay_ns - $realtime;
            if (wait_ns > 0.0) #(wait_ns);

            level = (half_turns % 2) == 0;
            if (edges < 64) begin
                early_word = word_at(edge_cycles - 0.01 / 14.0);
                late_word  = word_at(edge_cycles + 0.01 / 14.0);
                if (early_word[0] !== !level || late_word[0] !== level
                    || (early_word ^ late_word) !== 7'b0000001)
                    edge_errors++;
            end
            ck = level;
            half_turns++;
            edges++;
        end
    end

    // Restart with new settings
    task automatic start(real mhz, real cycles, real ck_ns, real aperture);
        running = 1'b0;
        frozen  = 1'b0;
        disable clock_loop;
        frequency_mhz = mhz;
        start_cycles  = cycles;
        ck_delay_ns   = ck_ns;
        aperture_ns   = aperture;
        running = 1'b1;
    endtask

    // Hold the ring at its present phase
    task automatic freeze();
        frozen_cycles = cycles_at($realtime);
        frozen = 1'b1;
        disable clock_loop;
    endtask

endmodule
