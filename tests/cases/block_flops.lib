library (flops) {
  cell (rising) {
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (falling) {
    ff (IQ,IQN) {
      clocked_on : "!CLK_N";
      next_state : "D";
    }
  }
  cell (compound) {
    ff (IQ,IQN) {
      clocked_on : "CLK * EN";
      next_state : "D";
    }
  }
  cell (unclocked) {
    ff (IQ,IQN) {
      next_state : "D";
    }
  }
}
