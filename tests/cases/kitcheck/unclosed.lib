library (mock_unclosed) {
  cell (mock_dfp_1) {
    pin (CLK) {
      direction : input;
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  cell (mock_dfp_2) {
    pin (CLK) {
      direction : input;
    }
  }
}
