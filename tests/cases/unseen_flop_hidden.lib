library (rejoule_sg13g2_typ_1p20V_25C) {
  leakage_power_unit : 1pW;
  capacitive_load_unit (1,pf);
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00373774;
      rise_capacitance : 0.00373695;
      fall_capacitance : 0.00373852;
      max_transition : 2.5074;
      internal_power () {
        when : "!D&!RESET_B&!Q&Q_N";
        rise_power (hidden_10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          values ( \
            "0.00760419, 0.0073287, 0.00724556, 0.00729327, 0.00766139, 0.00863147, 0.0097792, 0.0110113, 0.0136275, 0.0163388" \
          );
        }
        fall_power (hidden_10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          values ( \
            "0.0126794, 0.012441, 0.0123831, 0.0124613, 0.0128284, 0.0138369, 0.0149901, 0.0162291, 0.0188545, 0.0215724" \
          );
        }
      }
      internal_power () {
        when : "D&RESET_B&!Q&Q_N";
        rise_power (hidden_10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          values ( \
            "0, 0, 0, 0, 0, 0, 0, 0, 0, 0" \
          );
        }
        fall_power (hidden_10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          values ( \
            "0.0203066, 0.0200381, 0.0199517, 0.0199925, 0.0202823, 0.0212832, 0.0224432, 0.0237033, 0.0264149, 0.0292177" \
          );
        }
      }
    }
  }
}
