// decoder_cosim: the decoder with one input vector and one output vector, the top
// module that ngspice's d_cosim runs in Icarus Verilog (cells/decoder_cosim.sp).
//
// d_cosim hands each top-level port over as one vector, most significant bit first
// in its node list, and a port of more than 32 bits does not fit its interface;
// one vector each way (29 and 31 bits) keeps the node order fixed and in range.
//   din  = {trim[23:0], code[2:0], rst_n, clk}   trim[(N-2)*4 + b] = trimN[b]
//   dout = {g[23:0], t[6:0]}
// The timescale sets the co-simulation's time step: 1 ps.

`timescale 1ps / 1ps

module decoder_cosim (
    input  wire [28:0] din,
    output wire [30:0] dout
);

    wire [6:0]  t;
    wire [23:0] g;

    decoder u_decoder (
        .clk   (din[0]),
        .rst_n (din[1]),
        .code  (din[4:2]),
        .trim2 (din[8:5]),
        .trim3 (din[12:9]),
        .trim4 (din[16:13]),
        .trim5 (din[20:17]),
        .trim6 (din[24:21]),
        .trim7 (din[28:25]),
        .t     (t),
        .g     (g)
    );

    assign dout = {g, t};

endmodule
