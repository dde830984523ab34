load 0.001
standing_ua 2
capacitance_ff {D 2 GATE 3}
supply {start_ps 1200 width_ps 400}
charge_fc {10 11 12 13 14 15 16 17 18 19 20 21 22}
arcs {
    1 {delay_ps 100 slew_ps 30}
    2 {delay_ps 110 slew_ps 36}
    5 {delay_ps 200 slew_ps 48}
    8 {delay_ps 210 slew_ps 54}
    11 {delay_ps 120 slew_ps 42}
}
