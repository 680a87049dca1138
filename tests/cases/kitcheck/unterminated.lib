library (mock_unterminated) {
  cell (mock_dfp_1) {
    pin (Q) {
      direction : output;
      function : "IQ;
    }
  }
}
