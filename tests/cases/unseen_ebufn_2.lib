library (rejoule_sg13g2_typ_1p20V_25C) {
  leakage_power_unit : 1pW;
  capacitive_load_unit (1,pf);
  cell (sg13g2_ebufn_2) {
    area : 18.144;
    leakage_power () {
      when : "!A&!TE_B";
      value : 320.5;
    }
    leakage_power () {
      when : "!A&TE_B";
      value : 129.2;
    }
    leakage_power () {
      when : "A&!TE_B";
      value : 277.2;
    }
    leakage_power () {
      when : "A&TE_B";
      value : 178.8;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0033;
      internal_power () {
        when : "TE_B";
        rise_power (hidden_4) {
          index_1 ("0.02, 0.2, 0.8, 2");
          values ("0.0007, 0.0016, 0.0031, 0.0052");
        }
        fall_power (hidden_4) {
          index_1 ("0.02, 0.2, 0.8, 2");
          values ("0.0064, 0.0073, 0.0088, 0.0109");
        }
      }
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.0062;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      capacitance : 0.004;
      rise_capacitance : 0.005;
      fall_capacitance : 0.003;
      internal_power () {
        related_pin : "A";
        rise_power (power_4x4) {
          index_1 ("0.02, 0.2, 0.8, 2");
          index_2 ("0.006, 0.015, 0.105, 0.505");
          values ( \
            "0.0013, 0.0024, 0.0057, 0.0112", \
            "0.0025, 0.0047, 0.0113, 0.0223", \
            "0.0039, 0.0072, 0.0171, 0.0336", \
            "0.0055, 0.0099, 0.0231, 0.0451" \
          );
        }
        fall_power (power_4x4) {
          index_1 ("0.02, 0.2, 0.8, 2");
          index_2 ("0.004, 0.013, 0.103, 0.503");
          values ( \
            "0.0123, 0.0136, 0.0175, 0.024", \
            "0.0137, 0.0163, 0.0241, 0.0371", \
            "0.0153, 0.0192, 0.0309, 0.0504", \
            "0.0171, 0.0223, 0.0379, 0.0639" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        when : "A";
        rise_power (power_4x4) {
          index_1 ("0.02, 0.2, 0.8, 2");
          index_2 ("0.006, 0.015, 0.105, 0.505");
          values ( \
            "0.0107, 0.0124, 0.0175, 0.026", \
            "0.0125, 0.0159, 0.0261, 0.0431", \
            "0.0145, 0.0196, 0.0349, 0.0604", \
            "0.0167, 0.0235, 0.0439, 0.0779" \
          );
        }
        fall_power (power_4x4) {
          index_1 ("0.02, 0.2, 0.8, 2");
          index_2 ("0.004, 0.013, 0.103, 0.503");
          values ( \
            "-0.0033, -0.0026, -0.0005, 0.003", \
            "-0.0025, -0.0011, 0.0031, 0.0101", \
            "-0.0015, 0.0006, 0.0069, 0.0174", \
            "-0.0003, 0.0025, 0.0109, 0.0249" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        when : "!A";
        rise_power (power_4x4) {
          index_1 ("0.02, 0.2, 0.8, 2");
          index_2 ("0.006, 0.015, 0.105, 0.505");
          values ( \
            "-0.0045, -0.004, -0.0025, 0", \
            "-0.0039, -0.0029, 0.0001, 0.0051", \
            "-0.0031, -0.0016, 0.0029, 0.0104", \
            "-0.0021, -0.0001, 0.0059, 0.0159" \
          );
        }
        fall_power (power_4x4) {
          index_1 ("0.02, 0.2, 0.8, 2");
          index_2 ("0.004, 0.013, 0.103, 0.503");
          values ( \
            "0.0179, 0.0198, 0.0255, 0.035", \
            "0.0199, 0.0237, 0.0351, 0.0541", \
            "0.0221, 0.0278, 0.0449, 0.0734", \
            "0.0245, 0.0321, 0.0549, 0.0929" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (power_4x4) {
          index_1 ("0.02, 0.2, 0.8, 2");
          index_2 ("0.006, 0.015, 0.105, 0.505");
          values ( \
            "0.0031, 0.0042, 0.0075, 0.013", \
            "0.0043, 0.0065, 0.0131, 0.0241", \
            "0.0057, 0.009, 0.0189, 0.0354", \
            "0.0073, 0.0117, 0.0249, 0.0469" \
          );
        }
        fall_power (power_4x4) {
          index_1 ("0.02, 0.2, 0.8, 2");
          index_2 ("0.004, 0.013, 0.103, 0.503");
          values ( \
            "0.0073, 0.0086, 0.0125, 0.019", \
            "0.0087, 0.0113, 0.0191, 0.0321", \
            "0.0103, 0.0142, 0.0259, 0.0454", \
            "0.0121, 0.0173, 0.0329, 0.0589" \
          );
        }
      }
    }
  }
}
