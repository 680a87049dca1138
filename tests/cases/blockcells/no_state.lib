library (no_state) {
  cell (broken_1) {
    ff (IQ, IQN) {
      clocked_on : "CLK";
    }
  }
}
