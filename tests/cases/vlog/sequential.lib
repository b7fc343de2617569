library (sequential) {
  cell (ebp_ser2_1) {
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
}
