/* the same function at drive 2, with the enable pin named E */
library (mock_dfe_drive2) {
  cell (mock_edfp_2) {
    pin (CLK) {
      direction : "input";
    }
    pin (D) {
      direction : "input";
    }
    pin (E) {
      direction : "input";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "(E D) + (IQ E')";
    }
  }
}
