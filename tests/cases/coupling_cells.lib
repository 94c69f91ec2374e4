library (small) {
  capacitive_load_unit (1,pf);
  cell ("small_inv") {
    pin ("A") {
      direction : input;
      capacitance : 0.003;
    }
    pin ("Y") {
      direction : output;
      capacitance : 0.0;
    }
  }
  cell ("small_flop") {
    pin ("CLK") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("D") {
      direction : input;
      capacitance : 0.001;
    }
  }
}
