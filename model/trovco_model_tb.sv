`timescale 1ns / 1fs

// Model channel with its logic: a sine or DC input, one OUT value a sample written to a file
module trovco_model_tb;

    localparam real PI = 3.14159265358979323846;
    localparam real SAMPLE_NS = 488.28125;

    // Run settings from plusargs
    string params, output_path;
    real   amplitude, offset, tone_hz;
    int    samples, settle;

    real        vin;
    logic       CLKS, RST_N;
    logic [6:0] DP, DN;
    logic       CKP, CKN;
    logic signed [11:0] OUT;
    logic       VALID;

    trovco_model analog (
        .vin(vin), .CLKS(CLKS), .DP(DP), .DN(DN), .CKP(CKP), .CKN(CKN)
    );

    trovco_logic logic_block (
        .CLKS(CLKS), .RST_N(RST_N), .DP(DP), .DN(DN), .CKP(CKP), .CKN(CKN),
        .TEST_EN(1'b0), .TSEL_IN(1'b0), .SCLK(1'b0),
        .OUT(OUT), .VALID(VALID), .TEST(), .TSEL(), .SO()
    );

    initial begin
        if (!$value$plusargs("params=%s", params)) $fatal(1, "model bench: +params=FILE is missing");
        if (!$value$plusargs("out=%s", output_path)) $fatal(1, "model bench: +out=FILE is missing");
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
        if (!$value$plusargs("offset=%f", offset)) offset = 0.0;
        if (!$value$plusargs("tone=%f", tone_hz)) tone_hz = 0.0;
        if (!$value$plusargs("samples=%d", samples)) $fatal(1, "model bench: +samples=N is missing");
        if (!$value$plusargs("settle=%d", settle)) settle = 8;
        analog.load(params);
        $display("fit_residual_khz = %.4f", analog.fit_residual * 1.0e-3);
        $display("fit_rms_khz = %.4f", analog.fit_rms * 1.0e-3);
        $display("rest_p_mhz = %.6f", analog.ring_at(analog.drain_current(0, 0.0)) * 1.0e-6);
        $display("rest_n_mhz = %.6f", analog.ring_at(analog.drain_current(1, 0.0)) * 1.0e-6);
    end

    // Sample clock
    initial CLKS = 1'b0;
    always #(SAMPLE_NS / 2.0) CLKS = !CLKS;

    // Input
    // The model reads vin at the start of each of its steps, so vin is moved half a step
    // earlier to the value at the middle of the next step.
    initial begin
        vin = offset;
        #(analog.step_ns / 2.0);
        forever begin
            real centre;
            centre = ($realtime + analog.step_ns) * 1.0e-9;
            vin = offset + amplitude * $sin(2.0 * PI * tone_hz * centre);
            #(analog.step_ns);
        end
    end

    // Reset, then OUT in the middle of each period once VALID
    initial begin
        int file, taken, skipped;
        RST_N = 1'b0;
        #(1000.0);
        RST_N = 1'b1;
        file = $fopen(output_path, "w");
        if (file == 0) $fatal(1, "model bench: cannot write %s", output_path);
        taken = 0;
        skipped = 0;
        while (taken < samples) begin
            @(negedge CLKS);
            if (!VALID) continue;
            if (skipped < settle) begin
                skipped++;
                continue;
            end
            $fdisplay(file, "%0d", OUT);
            taken++;
        end
        $fclose(file);
        $display("model_samples = %0d", taken);
        $finish;
    end

endmodule
