offsets {setup_rise 0.5 setup_fall 0.5 hold_rise 0.3 hold_fall 0.3}
settled_ps 100
edge_ps 20
glitch {start_ps 40 width_ps 120}
dip {start_ps 60 width_ps 120}
short_ps 300
cases {
    full {
        setup_rise {pulse 0.0} setup_fall {none} hold_rise {none} hold_fall {pulse 0.0}
    }
    glitch_setup_over {
        setup_rise {pulse 0.09} setup_fall {glitch 0.105} hold_rise {glitch 0.095} hold_fall {pulse 0.09}
    }
    glitch_hold_over {
        setup_rise {pulse 0.09} setup_fall {glitch 0.095} hold_rise {glitch 0.105} hold_fall {pulse 0.09}
    }
    late_setup_over {
        setup_rise {pulse 0.11} setup_fall {glitch 0.095} hold_rise {glitch 0.095} hold_fall {pulse 0.09}
    }
    late_hold_over {
        setup_rise {pulse 0.09} setup_fall {glitch 0.095} hold_rise {glitch 0.095} hold_fall {pulse 0.11}
    }
    shortened {
        setup_rise {short} setup_fall {none} hold_rise {none} hold_fall {short}
    }
    dip_setup_over {
        setup_rise {dip 0.105} setup_fall {none} hold_rise {none} hold_fall {dip 0.095}
    }
    pulse_for_none {
        setup_rise {none} setup_fall {pulse 0.0} hold_rise {pulse 0.0} hold_fall {none}
    }
    stall_setup {
        setup_rise {stall 0.91 0.899} setup_fall {none} hold_rise {none} hold_fall {stall 0.96 0.895}
    }
}
