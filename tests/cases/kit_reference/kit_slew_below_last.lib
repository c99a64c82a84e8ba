library (kit) {
  cell (demo) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (del) {
          index_1 ("0.01, 1.0");
          index_2 ("0.0005, 0.1");
          values ("1, 1", "1, 1");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (del) {
          index_1 ("0.01, 0.1, 0.2999");
          index_2 ("0.0005, 0.005, 0.02");
          values ("0.010, 0.020, 0.050", "0.030, 0.060, 0.090", "0.040, 0.080, 0.200");
        }
        cell_fall (del) {
          index_1 ("0.01, 0.1, 0.2999");
          index_2 ("0.0005, 0.005, 0.02");
          values ("0.011, 0.021, 0.051", "0.031, 0.061, 0.091", "0.041, 0.081, 0.201");
        }
      }
    }
  }
}
