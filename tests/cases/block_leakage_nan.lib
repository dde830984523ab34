library (small) {
  leakage_power_unit : "1pW";
  cell (cheap) {
    area : 1;
    cell_leakage_power : 10.5;
  }
  cell (costly) {
    area : 2;
    cell_leakage_power : nan;
    latch (IQ,IQN) {
      enable : "G";
    }
  }
  cell (gate) {
    clock_gating_integrated_cell : "latch_posedge";
    cell_leakage_power : 40;
    latch (IQ,IQN) {
      enable : "!CLK";
    }
  }
}
