/* the latch's entries and a cell without a recipe */
library (tidalclock_tt) {
  nom_voltage : 1.2;
  nom_temperature : 25;
  leakage_power_unit : "1pW";
  cell (tidal_dlhq_ll_1) {
    cell_leakage_power : 71.18;
    leakage_power () {
      value : 84.49;
      when : "!D&!GATE&!Q";
    }
    leakage_power () {
      value : 64.92;
      when : "!D&!GATE&Q";
    }
    leakage_power () {
      value : 109;
      when : "!D&GATE&!Q";
    }
    leakage_power () {
      value : 66.47;
      when : "D&!GATE&!Q";
    }
    leakage_power () {
      value : 42.67;
      when : "D&!GATE&Q";
    }
    leakage_power () {
      value : 59.55;
      when : "D&GATE&Q";
    }
  }
  cell (tidal_ckmux2_4) {
    cell_leakage_power : 100;
    leakage_power () {
      value : 100;
      when : "A0&A1&S&X";
    }
  }
}
