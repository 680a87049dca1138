library (mock_extra_brace) {
  cell (mock_dfp_1) {
    pin (CLK) {
      direction : input;
    }
    }
  }
}
