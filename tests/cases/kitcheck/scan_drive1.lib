/* the uptide_sdfe_1 function at drive 1, with the kit's scan pin names */
library (mock_scan_drive1) {
  cell (mock_sedfp_1) {
    pin (CLK) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    pin (DE) {
      direction : input;
    }
    pin (SCD) {
      direction : input;
    }
    pin (SCE) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "(SCE*SCD)+(!SCE*((DE*D)+(!DE*IQ)))";
    }
    test_cell () {
      pin (D) {
        direction : input;
      }
      pin (DE) {
        direction : input;
      }
      pin (SCD) {
        direction : input;
        signal_type : test_scan_in;
      }
      pin (SCE) {
        direction : input;
        signal_type : test_scan_enable;
      }
      pin (Q) {
        direction : output;
        function : "IQ";
        signal_type : test_scan_out;
      }
      ff (IQ,IQN) {
        clocked_on : "CLK";
        next_state : "(DE*D)+(!DE*IQ)";
      }
    }
  }
}
