`timescale 1ns / 1ps

// trovco_logic for d_cosim in ngspice, with one input and one output vector
module trovco_cosim (
    input  logic [17:0] pins_in,
    output logic [12:0] pins_out
);

    // The first node of a d_cosim port list drives the most significant bit.
    logic        clks, rst_n, ckp, ckn;
    logic [6:0]  dp, dn;
    logic [11:0] out;
    logic        valid;

    assign clks  = pins_in[17];
    assign rst_n = pins_in[16];
    assign dp    = {pins_in[9], pins_in[10], pins_in[11], pins_in[12],
                    pins_in[13], pins_in[14], pins_in[15]};
    assign dn    = {pins_in[2], pins_in[3], pins_in[4], pins_in[5],
                    pins_in[6], pins_in[7], pins_in[8]};
    assign ckp   = pins_in[1];
    assign ckn   = pins_in[0];

    assign pins_out = {out[0], out[1], out[2], out[3], out[4], out[5],
                       out[6], out[7], out[8], out[9], out[10], out[11], valid};

    trovco_logic logic_core (
        .CLKS(clks), .RST_N(rst_n), .DP(dp), .DN(dn), .CKP(ckp), .CKN(ckn),
        .TEST_EN(1'b0), .TSEL_IN(1'b0), .SCLK(1'b0),
        .OUT(out), .VALID(valid), .TEST(), .TSEL(), .SO()
    );

endmodule
