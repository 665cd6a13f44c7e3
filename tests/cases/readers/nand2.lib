library (readers) {
  cell (NAND2_case) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!(A * B)";
      timing () {
        related_pin : "A";
        when : "B";
        timing_sense : negative_unate;
      }
      timing () {
        related_pin : "B";
        when : "A";
        timing_sense : negative_unate;
      }
    }
  }
}
