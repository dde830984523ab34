library (pulse) {
  time_unit : "1ns";
  cell (tidal_dlhq_ll_1) {
    pin (CLK) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_width) {
          index_1 ("0.0186, 2.5074");
          values ("0.141, 4.179");
        }
      }
    }
  }
  cell (tidal_icg_ll_2) {
    pin (GCLK) {
      direction : "output";
      timing () {
        related_pin : "CLK";
        timing_type : combinational;
        cell_rise (delay) {
          index_1 ("0.0186, 2.5074");
          values ("0.052, 0.6");
        }
      }
    }
    pin (CLK) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_width) {
          index_1 ("0.0186, 2.5074");
          values ("0.0635");
        }
        fall_constraint (pulse_width) {
          index_1 ("0.0186, 2.5074");
          values ("0.361, 4.2");
        }
      }
    }
  }
}
