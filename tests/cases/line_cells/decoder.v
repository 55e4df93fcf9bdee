// A routed-netlist-like case for tests/test_line_cells.py, in the form that OpenROAD
// writes (results/ihp-sg13g2/decoder/base/6_final.v): 31 output cells, a few registers,
// escaped names, both comment forms. Its known table is KNOWN in the test.
module decoder (clk,
    rst_n,
    code,
    g,
    t);
 input clk;
 input rst_n;
 input [2:0] code;
 output [23:0] g;
 output [6:0] t;

 wire _07_;
 wire \g_d[3] ;
 wire net1;
 wire n0;
 wire n1;
 wire n2;
 wire n3;
 wire n4;
 wire n5;
 wire n6;
 wire n7;
 wire n8;
 wire n9;
 wire n10;
 wire n11;
 wire n12;
 wire n13;
 wire n14;
 wire n15;
 wire n16;
 wire n17;
 wire n18;
 wire n19;
 wire n20;
 wire n21;
 wire n22;
 wire n23;
 wire n24;
 wire n25;
 wire n26;
 wire n27;
 wire n28;
 wire n29;
 wire n30;

 /* input and decode registers */
 sg13g2_dfrbpq_1 \t[0]$_DFF_PN1_  (.RESET_B(rst_n),
    .D(_07_),
    .Q(n0),
    .CLK(clk));
 sg13g2_dfrbpq_2 \g[3]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(\g_d[3] ),
    .Q(n10),
    .CLK(clk));
 sg13g2_nor3_2 _55_ (.A(code[0]),
    .B(code[1]),
    .C(code[2]),
    .Y(\g_d[3] ));
 sg13g2_inv_1 _56_ (.A(code[0]),
    .Y(_07_));
 sg13g2_tiehi _57_ (.L_HI(net1));
 sg13g2_buf_16 output40 (.A(n0),
    .X(t[0]));
 sg13g2_buf_16 output41 (.X(t[1]),
    .A(n1));
 sg13g2_inv_8 output42 (.A(n2),
    .Y(t[2]));
 sg13g2_buf_16 output43 (.X(t[3]),
    .A(n3));
 sg13g2_buf_8 output44 (.A(n4),
    .X(t[4]));
 sg13g2_buf_8 output45 (.X(t[5]),
    .A(n5));
 sg13g2_buf_8 output46 (.A(n6),
    .X(t[6]));
 sg13g2_buf_8 output47 (.X(g[0]),
    .A(n7));
 sg13g2_buf_8 output48 (.A(n8),
    .X(g[1]));
 sg13g2_buf_8 output49 (.X(g[2]),
    .A(n9));
 sg13g2_buf_16 output50 (.A(n10),
    .X(g[3]));
 sg13g2_buf_8 output51 (.X(g[4]),
    .A(n11));
 sg13g2_buf_8 output52 (.A(n12),
    .X(g[5]));
 sg13g2_buf_8 output53 (.X(g[6]),
    .A(n13));
 sg13g2_inv_16 output54 (.A(n14),
    .Y(g[7]));
 sg13g2_buf_8 output55 (.X(g[8]),
    .A(n15));
 sg13g2_buf_8 output56 (.A(n16),
    .X(g[9]));
 sg13g2_buf_8 output57 (.X(g[10]),
    .A(n17));
 sg13g2_buf_8 output58 (.A(n18),
    .X(g[11]));
 sg13g2_buf_8 output59 (.X(g[12]),
    .A(n19));
 sg13g2_buf_8 output60 (.A(n20),
    .X(g[13]));
 sg13g2_buf_8 output61 (.X(g[14]),
    .A(n21));
 sg13g2_buf_16 output62 (.A(n22),
    .X(g[15]));
 sg13g2_buf_8 output63 (.X(g[16]),
    .A(n23));
 sg13g2_buf_8 output64 (.A(n24),
    .X(g[17]));
 sg13g2_buf_8 output65 (.X(g[18]),
    .A(n25));
 sg13g2_buf_8 output66 (.A(n26),
    .X(g[19]));
 sg13g2_buf_8 output67 (.X(g[20]),
    .A(n27));
 sg13g2_buf_8 output68 (.A(n28),
    .X(g[21]));
 sg13g2_buf_8 output69 (.X(g[22]),
    .A(n29));
 sg13g2_buf_4 output70 (.A(n30),
    .X(g[23]));
endmodule
