/* drive 1 cells one step away from an Uptide function */
library (mock_nearmiss) {
  cell (mock_negedge_1) {
    pin (CLK) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    pin (DE) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    ff (IQ,IQN) {
      clocked_on : "!CLK";
      next_state : "(DE*D)+(!DE*IQ)";
    }
  }
  cell (mock_swapped_1) {
    pin (CLK) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    pin (DE) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "(DE*IQ)+(!DE*D)";
    }
  }
  cell (mock_inverted_1) {
    pin (CLK) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    pin (DE) {
      direction : input;
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "(DE*D)+(!DE*IQ)";
    }
  }
  cell (mock_highreset_1) {
    pin (CLK) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    pin (DE) {
      direction : input;
    }
    pin (RESET) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    ff (IQ,IQN) {
      clear : "RESET";
      clocked_on : "CLK";
      next_state : "(DE*D)+(!DE*IQ)";
    }
  }
  cell (mock_setwins_1) {
    pin (CLK) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
    pin (SET_B) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clear_preset_var1 : H;
      clear_preset_var2 : L;
      clocked_on : "CLK";
      next_state : "D";
      preset : "!SET_B";
    }
  }
  cell (mock_scanless_1) {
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
  }
  cell (mock_rolesswapped_1) {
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
      pin (SCD) {
        direction : input;
        signal_type : test_scan_enable;
      }
      pin (SCE) {
        direction : input;
        signal_type : test_scan_in;
      }
      ff (IQ,IQN) {
        clocked_on : "CLK";
        next_state : "(DE*D)+(!DE*IQ)";
      }
    }
  }
}
