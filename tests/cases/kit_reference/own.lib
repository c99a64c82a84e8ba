library (own) {
  cell (demo) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (del) {
          index_1 ("0.01, 0.05, 0.3");
          index_2 ("0.001, 0.01");
          values ("0.010, 0.020", "0.030, 0.040", "0.050, 0.090");
        }
        cell_fall (del) {
          index_1 ("0.01, 0.05, 0.3");
          index_2 ("0.001, 0.01");
          values ("0.011, 0.021", "0.031, 0.041", "0.051, 0.091");
        }
      }
    }
  }
}
