/* cells.lib: a small Liberty-like case for tests/test_line_cells.py: the kit's pin names and
   directions (sg13g2_stdcell) of the cells the case netlists use, no timing. */
library (line_cells_case) {
  time_unit : "1ns";
  slew_lower_threshold_pct_rise : 20;
  cell (sg13g2_buf_1) {
    area : 5.4432;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : "VDD"; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : "VSS"; }
    pin (A) { direction : input; capacitance : 0.0027; }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_template_7x7) {
          index_1 ("0.0180, 0.0500");
          values ("0.1, 0.2", \
                  "0.3, 0.4");
        }
      }
    }
  }
  cell (sg13g2_buf_2) { pin (A) { direction : input; } pin (X) { direction : output; } }
  cell (sg13g2_buf_4) { pin (A) { direction : input; } pin (X) { direction : output; } }
  cell ("sg13g2_buf_8") { pin ("A") { direction : "input"; } pin ("X") { direction : "output"; } }
  cell (sg13g2_buf_16) { pin (A) { direction : input; } pin (X) { direction : output; } }
  cell (sg13g2_inv_1) { pin (A) { direction : input; } pin (Y) { direction : output; } }
  cell (sg13g2_inv_8) { pin (A) { direction : input; } pin (Y) { direction : output; } }
  cell (sg13g2_inv_16) { pin (A) { direction : input; } pin (Y) { direction : output; } }
  cell (sg13g2_nor3_2) {
    pin (A) { direction : input; } pin (B) { direction : input; } pin (C) { direction : input; }
    pin (Y) { direction : output; function : "(!A&!B&!C)"; }
  }
  cell (sg13g2_tiehi) { pin (L_HI) { direction : output; } }
  cell (sg13g2_dfrbpq_1) {
    ff (IQ,IQN) { clocked_on : "CLK"; next_state : "D"; clear : "!RESET_B"; }
    pin (CLK) { direction : input; clock : true; }
    pin (D) { direction : input; }
    pin (RESET_B) { direction : input; }
    pin (Q) { direction : output; function : "IQ"; }
  }
  cell (sg13g2_dfrbpq_2) {
    pin (CLK) { direction : input; } pin (D) { direction : input; }
    pin (RESET_B) { direction : input; } pin (Q) { direction : output; }
  }
}
