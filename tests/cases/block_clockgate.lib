library (clockgate) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  cell (tidal_icg_ll_2) {
    area : 27.216;
    cell_leakage_power : 120;
    clock_gating_integrated_cell : "latch_posedge";
    statetable ("CLK E", "IQ") {
      table : "L L : - : L ,\
               L H : - : H ,\
               H - : - : N ";
    }
    pin (IQ) {
      direction : "internal";
      internal_node : "IQ";
    }
    pin (GCLK) {
      clock_gate_out_pin : true;
      direction : "output";
      state_function : "CLK * IQ";
    }
    pin (CLK) {
      clock : true;
      clock_gate_clock_pin : true;
      direction : "input";
      capacitance : 0.005;
    }
    pin (E) {
      clock_gate_enable_pin : true;
      direction : "input";
      capacitance : 0.003;
    }
  }
}
