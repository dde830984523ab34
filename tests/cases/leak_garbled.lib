library (tidalclock_tt) {
  nom_voltage : 1.2;
  nom_temperature : 25;
  leakage_power_unit : "1pW";
  cell (tidal_dlhq_ll_1) {
    leakage_power () {
      value : 89.16;
      when : "!D&!GATE&!Q";
    }
    leakage_power () {
      value : 68.34
