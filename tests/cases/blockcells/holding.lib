library (holding) {
  cell (hold_1) {
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "(DE&D)|(!DE&IQ)";
    }
  }
  cell (plain_1) {
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (inverter_1) {
    area : 1;
  }
}
