/* enable flop with the uptide_dfe_1 function at drive 1 */
library (mock_dfe_drive1) {
  revision : "$Revision: case $";
  time_unit : "1ns";
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    index_1 ("0.1, 1.0");
  }
  cell (mock_edfp_1) {
    area : 10.0;
    pin (CLK) {
      direction : input;
      clock : true;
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
      timing () {
        related_pin : "CLK";
        cell_rise (delay_2x2) {
          values ( \
            "0.1, 0.2" \
          );
        }
      }
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "(D&DE)|(IQ&!DE)";
    }
  }
}
