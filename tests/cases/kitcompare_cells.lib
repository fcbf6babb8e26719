/* a made-up cell for the reader of kit functions */
library (case_typ) {
  cell (case_nand2_1) {
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
    }
  }
}
