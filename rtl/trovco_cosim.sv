`timescale 1ns / 1ps

// trovco_logic for d_cosim in ngspice, with one input and one output vector
module trovco_cosim (
    input  logic [20:0] pins_in,
    output logic [15:0] pins_out
);

    // The first node of a d_cosim port list drives the most significant bit.
    logic        clks, rst_n, ckp, ckn, test_en, tsel_in, sclk;
    logic [6:0]  dp, dn;
    logic [11:0] out;
    logic        valid, test, tsel, so;

    assign clks    = pins_in[20];
    assign rst_n   = pins_in[19];
    assign dp      = {pins_in[12], pins_in[13], pins_in[14], pins_in[15],
                      pins_in[16], pins_in[17], pins_in[18]};
    assign dn      = {pins_in[5], pins_in[6], pins_in[7], pins_in[8],
                      pins_in[9], pins_in[10], pins_in[11]};
    assign ckp     = pins_in[4];
    assign ckn     = pins_in[3];
    assign test_en = pins_in[2];
    assign tsel_in = pins_in[1];
    assign sclk    = pins_in[0];

    assign pins_out = {out[0], out[1], out[2], out[3], out[4], out[5],
                       out[6], out[7], out[8], out[9], out[10], out[11],
                       valid, test, tsel, so};

    trovco_logic logic_core (
        .CLKS(clks), .RST_N(rst_n), .DP(dp), .DN(dn), .CKP(ckp), .CKN(ckn),
        .TEST_EN(test_en), .TSEL_IN(tsel_in), .SCLK(sclk),
        .OUT(out), .VALID(valid), .TEST(test), .TSEL(tsel), .SO(so)
    );

endmodule
