/* a setup table with three values for its 2 x 2 index points */
library (sg13g2_stdcell_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  cell (flop_garbled) {
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ( \
            "0.1, 0.2", \
            "0.3" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
}
