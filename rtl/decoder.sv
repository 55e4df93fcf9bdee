// decoder: level and trim decoder of the ammlevelpa transmit driver.
//
// Code L (0..7) selects the output amplitude sqrt(L) times level 1; L = 0 is off.
// Outputs drive the attenuator's switch gates directly (no line drivers):
//   t[k] = (L <= k), k = 0..6     thermometer: level N turns on shunt branches
//                                 s_N..s_6; level 0 turns on all of them and the
//                                 off switch (t[0]); level 7 turns none on.
//   g[(N-2)*4 + b] = (L == N) & trimN[b], N = 2..7, b = 0..3
//                                 only the active level's 4-bit trim cell can be on,
//                                 so each ratio A_N/A_1 has its own trim; level 1 is
//                                 the reference and has none.
// Timing: an input register on code and trims and an output register on all 31
// lines, two register stages: the code present at one rising edge is on the lines
// just after the next rising edge, and all 31 lines change on that one edge (no
// decode glitch reaches the attenuator). 400 MHz clock.
// Reset: asynchronous, active low, on every register; it forces level 0 (t all
// ones, g all zeros) on the outputs at once, with no clock running.
// Plain synthesisable SystemVerilog: no initial blocks, no delays.

`timescale 1ps / 1ps

module decoder (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] code,
    input  logic [3:0] trim2,
    input  logic [3:0] trim3,
    input  logic [3:0] trim4,
    input  logic [3:0] trim5,
    input  logic [3:0] trim6,
    input  logic [3:0] trim7,
    output logic [6:0]  t,
    output logic [23:0] g
);

    localparam logic [6:0]  T_OFF = 7'h7f;   // level 0: every branch and off_sw on
    localparam logic [23:0] G_OFF = 24'h0;   // level 0: no trim cell on

    // Input registers.
    logic [2:0]  code_q;
    logic [23:0] trim_q;    // trim_q[(N-2)*4 + b] = trimN[b]

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code_q <= 3'd0;
            trim_q <= 24'd0;
        end else begin
            code_q <= code;
            trim_q <= {trim7, trim6, trim5, trim4, trim3, trim2};
        end
    end

    // Decode.
    logic [6:0]  t_d;
    logic [23:0] g_d;

    always_comb begin
        for (int k = 0; k < 7; k++)
            t_d[k] = (code_q <= 3'(k));
        for (int n = 2; n <= 7; n++)
            g_d[(n - 2) * 4 +: 4] = (code_q == 3'(n)) ? trim_q[(n - 2) * 4 +: 4] : 4'b0000;
    end

    // Output registers.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            t <= T_OFF;
            g <= G_OFF;
        end else begin
            t <= t_d;
            g <= g_d;
        end
    end

endmodule
