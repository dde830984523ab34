/* the clock gate's entries with CLK&E&GCLK twice */
library (tidalclock_tt) {
  nom_voltage : 1.2;
  nom_temperature : 25;
  leakage_power_unit : "1pW";
  cell (tidal_icg_ll_2) {
    cell_leakage_power : 60.5;
    leakage_power () {
      value : 52.1;
      when : "!CLK&!E&!GCLK";
    }
    leakage_power () {
      value : 55.3;
      when : "!CLK&E&!GCLK";
    }
    leakage_power () {
      value : 61.0;
      when : "CLK&!E&!GCLK";
    }
    leakage_power () {
      value : 58.0;
      when : "CLK&!E&GCLK";
    }
    leakage_power () {
      value : 66.2;
      when : "CLK&E&!GCLK";
    }
    leakage_power () {
      value : 70.4;
      when : "CLK&E&GCLK";
    }
    leakage_power () {
      value : 70.4;
      when : "CLK&E&GCLK";
    }
  }
}
