library (rejoule_sg13g2_typ_1p20V_25C) {
  leakage_power_unit : 1pW;
  capacitive_load_unit (1,pf);
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
      value : 454.294;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q&Q_N";
      value : 481.889;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q&!Q_N";
      value : 610.584;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q&Q_N";
      value : 453.32;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q&Q_N";
      value : 592.904;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q&!Q_N";
      value : 586.105;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q&Q_N";
      value : 453.529;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q&Q_N";
      value : 486.233;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q&!Q_N";
      value : 594.25;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q&Q_N";
      value : 452.555;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q&Q_N";
      value : 561.535;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q&!Q_N";
      value : 604.762;
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
    }
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
  }
}
