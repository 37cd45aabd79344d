library (cases) {
  capacitive_load_unit (1,pf);
  cell (sg13g2_nand2_1) {
    area : 5.4;
    pin (Y) {
      direction : "output";
      max_capacitance : 0.3;
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
      rise_capacitance : 0.0021;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.003;
    }
  }
  cell (sg13g2_inv_1) {
    pin (A) {
      direction : "input";
      capacitance : 0.004;
    }
  }
}
