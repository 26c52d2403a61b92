`timescale 1ns / 1fs

// Real-number model of the trovco analog channel: transconductor, two rings and their samplers.
// The differential input plus an input-referred white noise sets each side's mirror current
// from the DC transfer of the transconductor, and each current sets its ring's frequency from
// a polynomial fitted to the ring's own transient runs. Each ring's phase is integrated exactly
// between input steps, its clock toggles at every half cycle, and at each CLKS rising edge the
// phase in fourteenths of a cycle is turned into the SAFF word of that state.
module trovco_model (
    input  real        vin,
    input  logic       CLKS,
    output logic [6:0] DP,
    output logic [6:0] DN,
    output logic       CKP,
    output logic       CKN
);

    // Settings
    // The input and the noise are held for one step of a quarter sample period.
    real step_ns       = 488.28125 / 4.0;
    real saff_delay_ns = 2.0;
    int  degree        = 4;

    // Block curves, loaded from the parameter file
    localparam int MAX_POINTS = 2048;
    localparam int MAX_DEGREE = 6;

    int  gm_points;
    real gm_vin[MAX_POINTS];
    real gm_drain_p[MAX_POINTS];
    real gm_drain_n[MAX_POINTS];

    int  ring_points;
    real ring_current[MAX_POINTS];
    real ring_frequency[MAX_POINTS];

    real ring_centre;
    real ring_scale;
    real ring_coefficient[MAX_DEGREE + 1];
    real fit_residual;
    real fit_rms;

    real noise_density;
    int  noise_seed;
    real noise_sigma;

    // Ring state: phase in cycles at the start of the step, the step's start and frequency
    real cycles[2];
    real step_start[2];
    real frequency[2];
    int  half_turns[2];
    real noise;
    real drain[2];
    bit  loaded = 1'b0;
    event retuned;

    // Parameter file
    // Every record is checked, since a short or garbled file would otherwise leave
    // zeros in a table and still give a spectrum.
    task automatic load(input string path);
        int file, count;
        string key;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model: cannot open parameter file %s", path);

        count = $fscanf(file, " %s %d", key, gm_points);
        if (count != 2 || key != "gm" || gm_points < 2 || gm_points > MAX_POINTS)
            $fatal(1, "model: %s: expected \"gm N\" with 2 to %0d points", path, MAX_POINTS);
        for (int i = 0; i < gm_points; i++) begin
            count = $fscanf(file, " %f %f %f", gm_vin[i], gm_drain_p[i], gm_drain_n[i]);
            if (count != 3) $fatal(1, "model: %s: gm row %0d is not three numbers", path, i);
            if (i > 0 && gm_vin[i] <= gm_vin[i - 1]) $fatal(1, "model: %s: gm inputs must rise", path);
        end

        count = $fscanf(file, " %s %d", key, ring_points);
        if (count != 2 || key != "ring" || ring_points <= degree || ring_points > MAX_POINTS)
            $fatal(1, "model: %s: expected \"ring N\" with more than %0d points", path, degree);
        for (int i = 0; i < ring_points; i++) begin
            count = $fscanf(file, " %f %f", ring_current[i], ring_frequency[i]);
            if (count != 2) $fatal(1, "model: %s: ring row %0d is not two numbers", path, i);
            if (i > 0 && ring_current[i] <= ring_current[i - 1]) $fatal(1, "model: %s: ring currents must rise", path);
        end

        count = $fscanf(file, " %s %f", key, noise_density);
        if (count != 2 || key != "noise" || noise_density < 0.0)
            $fatal(1, "model: %s: expected \"noise V2_PER_HZ\"", path);
        count = $fscanf(file, " %s %d", key, noise_seed);
        if (count != 2 || key != "seed") $fatal(1, "model: %s: expected \"seed N\"", path);
        count = $fscanf(file, " %s", key);
        if (count == 1) $fatal(1, "model: %s: unexpected \"%s\" after the seed", path, key);
        $fclose(file);

        fit_ring();
        noise_sigma = $sqrt(noise_density / (2.0 * step_ns * 1.0e-9));
        loaded = 1'b1;
    endtask

    // Drain current into each ring's mirror against differential input
    // Straight lines between the points of the DC sweep, which is far finer than any
    // bend of the curve, found by bisection.
    function automatic real drain_current(int side, real v);
        int i, lower, upper, middle;
        real x;
        if (v < gm_vin[0] || v > gm_vin[gm_points - 1])
            $fatal(1, "model: input %g V lies outside the DC sweep, %g to %g V", v, gm_vin[0], gm_vin[gm_points - 1]);
        lower = 0;
        upper = gm_points - 1;
        while (upper - lower > 1) begin
            middle = (lower + upper) / 2;
            if (gm_vin[middle] < v) lower = middle;
            else upper = middle;
        end
        i = lower;
        x = (v - gm_vin[i]) / (gm_vin[i + 1] - gm_vin[i]);
        if (side == 0) return gm_drain_p[i] + x * (gm_drain_p[i + 1] - gm_drain_p[i]);
        return gm_drain_n[i] + x * (gm_drain_n[i + 1] - gm_drain_n[i]);
    endfunction

    // Ring frequency against current
    // A least-squares polynomial, not straight lines between the points: lines would
    // put a kink at every point and turn the curve's slight bend into harmonics.
    function automatic real ring_at(real current);
        real x, value;
        if (current < ring_current[0] || current > ring_current[ring_points - 1])
            $fatal(1, "model: current %g A lies outside the ring points, %g to %g A", current,
                   ring_current[0], ring_current[ring_points - 1]);
        x = (current - ring_centre) / ring_scale;
        value = 0.0;
        for (int k = degree; k >= 0; k--) value = value * x + ring_coefficient[k];
        return value;
    endfunction

    task automatic fit_ring();
        real a[MAX_DEGREE + 1][MAX_DEGREE + 2];
        real x, power, factor, error;
        int n;
        n = degree + 1;
        ring_centre = 0.5 * (ring_current[0] + ring_current[ring_points - 1]);
        ring_scale = 0.5 * (ring_current[ring_points - 1] - ring_current[0]);

        // normal equations
        for (int r = 0; r < n; r++)
            for (int c = 0; c <= n; c++) a[r][c] = 0.0;
        for (int i = 0; i < ring_points; i++) begin
            real powers[2 * MAX_DEGREE + 1];
            x = (ring_current[i] - ring_centre) / ring_scale;
            power = 1.0;
            for (int k = 0; k <= 2 * degree; k++) begin
                powers[k] = power;
                power = power * x;
            end
            for (int r = 0; r < n; r++) begin
                for (int c = 0; c < n; c++) a[r][c] += powers[r + c];
                a[r][n] += powers[r] * ring_frequency[i];
            end
        end

        // Gaussian elimination with partial pivoting
        for (int col = 0; col < n; col++) begin
            int best;
            best = col;
            for (int r = col + 1; r < n; r++)
                if (magnitude(a[r][col]) > magnitude(a[best][col])) best = r;
            for (int c = 0; c <= n; c++) begin
                real swap;
                swap = a[col][c];
                a[col][c] = a[best][c];
                a[best][c] = swap;
            end
            if (magnitude(a[col][col]) < 1.0e-12) $fatal(1, "model: ring fit is singular");
            for (int r = 0; r < n; r++) begin
                if (r == col) continue;
                factor = a[r][col] / a[col][col];
                for (int c = col; c <= n; c++) a[r][c] -= factor * a[col][c];
            end
        end
        for (int k = 0; k < n; k++) ring_coefficient[k] = a[k][n] / a[k][k];

        fit_residual = 0.0;
        fit_rms = 0.0;
        for (int i = 0; i < ring_points; i++) begin
            error = magnitude(ring_at(ring_current[i]) - ring_frequency[i]);
            if (error > fit_residual) fit_residual = error;
            fit_rms += error * error;
        end
        fit_rms = $sqrt(fit_rms / ring_points);
    endtask

    function automatic real magnitude(real x);
        return (x < 0.0) ? -x : x;
    endfunction

    // SAFF word of a phase state, D6..D0 as in the phase code of the logic
    function automatic logic [6:0] saff_word(int state);
        logic [6:0] johnson;
        johnson = (state < 7) ? 7'((1 << (state + 1)) - 1) : 7'(7'h7f << (state - 6));
        return johnson ^ 7'b0101010;
    endfunction

    function automatic real cycles_at(int side, real t);
        return cycles[side] + frequency[side] * 1.0e-9 * (t - step_start[side]);
    endfunction

    // Input steps
    // Both rings are retuned together at the start of each step. The phase is carried
    // over exactly, so only the frequency changes at a step.
    initial begin
        noise = 0.0;
        for (int side = 0; side < 2; side++) begin
            cycles[side] = 0.25 + 0.4 * side;
            step_start[side] = 0.0;
            frequency[side] = 0.0;
            half_turns[side] = $rtoi($floor(2.0 * cycles[side]));
        end
        wait (loaded);
        forever begin
            int sample;
            sample = $dist_normal(noise_seed, 0, 1000000);
            noise = noise_sigma * sample * 1.0e-6;
            drain[0] = drain_current(0, vin + noise);
            drain[1] = drain_current(1, vin + noise);
            for (int side = 0; side < 2; side++) begin
                cycles[side] = cycles_at(side, $realtime);
                step_start[side] = $realtime;
                frequency[side] = ring_at(drain[side]);
                if (frequency[side] <= 0.0)
                    $fatal(1, "model: ring %0d has no frequency at %g A", side, drain[side]);
            end
            ->retuned;
            #(step_ns);
        end
    end

    // Ring clocks
    // CKx is high in the first half of each cycle, from the D0 rising edge.
    initial CKP = 1'b0;
    initial CKN = 1'b0;

    always begin : clock_p
        real next_edge;
        if (!loaded || frequency[0] <= 0.0) @(retuned);
        next_edge = step_start[0] + (0.5 * (half_turns[0] + 1) - cycles[0]) / (frequency[0] * 1.0e-9);
        if (next_edge < step_start[0] + step_ns) begin
            if (next_edge > $realtime) #(next_edge - $realtime);
            half_turns[0]++;
            CKP = (half_turns[0] % 2) == 0;
        end else begin
            @(retuned);
        end
    end

    always begin : clock_n
        real next_edge;
        if (!loaded || frequency[1] <= 0.0) @(retuned);
        next_edge = step_start[1] + (0.5 * (half_turns[1] + 1) - cycles[1]) / (frequency[1] * 1.0e-9);
        if (next_edge < step_start[1] + step_ns) begin
            if (next_edge > $realtime) #(next_edge - $realtime);
            half_turns[1]++;
            CKN = (half_turns[1] % 2) == 0;
        end else begin
            @(retuned);
        end
    end

    // Samplers
    // The state is the phase in fourteenths of a cycle at the CLKS rising edge.
    initial DP = 7'b0;
    initial DN = 7'b0;

    always @(posedge CLKS) begin
        real phase_p, phase_n;
        phase_p = cycles_at(0, $realtime);
        phase_n = cycles_at(1, $realtime);
        DP <= #(saff_delay_ns) saff_word($rtoi($floor(14.0 * (phase_p - $floor(phase_p)))));
        DN <= #(saff_delay_ns) saff_word($rtoi($floor(14.0 * (phase_n - $floor(phase_n)))));
    end

endmodule
