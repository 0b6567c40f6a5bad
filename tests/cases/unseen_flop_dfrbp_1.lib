library (rejoule_sg13g2_typ_1p20V_25C) {
  leakage_power_unit : 1pW;
  capacitive_load_unit (1,pf);
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0037;
      internal_power () {
        when : "D&RESET_B&!Q&Q_N";
        rise_power (hidden_4) {
          index_1 ("0.02, 0.2, 0.8, 2");
          values ("0, 0, 0, 0");
        }
        fall_power (hidden_4) {
          index_1 ("0.02, 0.2, 0.8, 2");
          values ("0.0203, 0.0205, 0.0218, 0.0292");
        }
      }
      internal_power () {
        when : "!D&!RESET_B&!Q&Q_N";
        rise_power (hidden_4) {
          index_1 ("0.02, 0.2, 0.8, 2");
          values ("0.0076, 0.0074, 0.0087, 0.0163");
        }
        fall_power (hidden_4) {
          index_1 ("0.02, 0.2, 0.8, 2");
          values ("0.0127, 0.0125, 0.0138, 0.0216");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0017;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0039;
      internal_power () {
        when : "CLK&D&!Q&Q_N";
        rise_power (hidden_4) {
          index_1 ("0.02, 0.2, 0.8, 2");
          values ("-0.0013, -0.0013, -0.0012, -0.0008");
        }
        fall_power (hidden_4) {
          index_1 ("0.02, 0.2, 0.8, 2");
          values ("0.0055, 0.0056, 0.0063, 0.0079");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      internal_power () {
        related_pin : "CLK";
        rise_power (power_4x4) {
          index_1 ("0.02, 0.2, 0.8, 2");
          index_2 ("0.001, 0.01, 0.1, 0.3");
          values ( \
            "0.0120, 0.0160, 0.0200, 0.0240", \
            "0.0130, 0.0170, 0.0210, 0.0250", \
            "0.0140, 0.0180, 0.0220, 0.0260", \
            "0.0150, 0.0190, 0.0230, 0.0270" \
          );
        }
        fall_power (power_4x4) {
          index_1 ("0.02, 0.2, 0.8, 2");
          index_2 ("0.001, 0.01, 0.1, 0.3");
          values ( \
            "0.0130, 0.0170, 0.0210, 0.0250", \
            "0.0140, 0.0180, 0.0220, 0.0260", \
            "0.0150, 0.0190, 0.0230, 0.0270", \
            "0.0160, 0.0200, 0.0240, 0.0280" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "CLK&!D";
        rise_power (power_4x4) {
          index_1 ("0.02, 0.2, 0.8, 2");
          index_2 ("0.001, 0.01, 0.1, 0.3");
          values ( \
            "0, 0, 0, 0", \
            "0, 0, 0, 0", \
            "0, 0, 0, 0", \
            "0, 0, 0, 0" \
          );
        }
        fall_power (power_4x4) {
          index_1 ("0.02, 0.2, 0.8, 2");
          index_2 ("0.001, 0.01, 0.1, 0.3");
          values ( \
            "0.0150, 0.0190, 0.0230, 0.0270", \
            "0.0160, 0.0200, 0.0240, 0.0280", \
            "0.0170, 0.0210, 0.0250, 0.0290", \
            "0.0180, 0.0220, 0.0260, 0.0300" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (power_4x4) {
          index_1 ("0.02, 0.2, 0.8, 2");
          index_2 ("0.001, 0.01, 0.1, 0.3");
          values ( \
            "0, 0, 0, 0", \
            "0, 0, 0, 0", \
            "0, 0, 0, 0", \
            "0, 0, 0, 0" \
          );
        }
        fall_power (power_4x4) {
          index_1 ("0.02, 0.2, 0.8, 2");
          index_2 ("0.001, 0.01, 0.1, 0.3");
          values ( \
            "0.0160, 0.0200, 0.0240, 0.0280", \
            "0.0170, 0.0210, 0.0250, 0.0290", \
            "0.0180, 0.0220, 0.0260, 0.0300", \
            "0.0190, 0.0230, 0.0270, 0.0310" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      internal_power () {
        related_pin : "CLK";
        rise_power (power_4x4) {
          index_1 ("0.02, 0.2, 0.8, 2");
          index_2 ("0.001, 0.01, 0.1, 0.3");
          values ( \
            "0.0125, 0.0165, 0.0205, 0.0245", \
            "0.0135, 0.0175, 0.0215, 0.0255", \
            "0.0145, 0.0185, 0.0225, 0.0265", \
            "0.0155, 0.0195, 0.0235, 0.0275" \
          );
        }
        fall_power (power_4x4) {
          index_1 ("0.02, 0.2, 0.8, 2");
          index_2 ("0.001, 0.01, 0.1, 0.3");
          values ( \
            "0.0127, 0.0167, 0.0207, 0.0247", \
            "0.0137, 0.0177, 0.0217, 0.0257", \
            "0.0147, 0.0187, 0.0227, 0.0267", \
            "0.0157, 0.0197, 0.0237, 0.0277" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (power_4x4) {
          index_1 ("0.02, 0.2, 0.8, 2");
          index_2 ("0.001, 0.01, 0.1, 0.3");
          values ( \
            "0.0152, 0.0192, 0.0232, 0.0272", \
            "0.0162, 0.0202, 0.0242, 0.0282", \
            "0.0172, 0.0212, 0.0252, 0.0292", \
            "0.0182, 0.0222, 0.0262, 0.0302" \
          );
        }
        fall_power (power_4x4) {
          index_1 ("0.02, 0.2, 0.8, 2");
          index_2 ("0.001, 0.01, 0.1, 0.3");
          values ( \
            "0, 0, 0, 0", \
            "0, 0, 0, 0", \
            "0, 0, 0, 0", \
            "0, 0, 0, 0" \
          );
        }
      }
    }
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
  }
}
