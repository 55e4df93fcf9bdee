* swapped.spice: cells.spice with the pins of sg13g2_buf_8 as A X VDD VSS (the output not
* first), a case for tests/test_line_cells.py; bodies left out.
.subckt sg13g2_buf_1 X A VDD VSS
.ends
.subckt sg13g2_buf_2 X A VDD VSS
.ends
.subckt sg13g2_buf_4 X A VDD VSS
.ends
.subckt sg13g2_buf_8 A X VDD VSS
.ends
.SUBCKT sg13g2_buf_16 X A
+ VDD VSS
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_inv_8 Y A VDD VSS
.ends
.subckt sg13g2_inv_16 Y A VDD VSS
.ends
.subckt sg13g2_nor3_2 Y A B C VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_dfrbpq_2 Q CLK D RESET_B VDD VSS
.ends
