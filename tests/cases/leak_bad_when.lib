library (tidalclock_tt) {
  nom_voltage : 1.2;
  nom_temperature : 25;
  leakage_power_unit : "1pW";
  cell (tidal_dlhq_ll_1) {
    leakage_power () {
      value : 113.1;
      when : "!D&GATE&Q";
    }
  }
}
