/* Scan flip-flop SDFHx1, cell group only */
  cell (SDFHx1_ASAP7_75t_R) {
    area : 0.1;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "(SE & SI) | (!SE & D)";
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
    }
    pin (SE) {
      direction : input;
    }
    pin (SI) {
      direction : input;
    }
    pin (QN) {
      direction : output;
      function : "IQN";
    }
  }
