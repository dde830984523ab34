offsets {setup_rise 0.5 setup_fall 0.5 hold_rise 0.3 hold_fall 0.3}
settled_ps 100
edge_ps 20
glitch {start_ps 40 width_ps 120}
cases {
    glitch_rise_over {
        setup_rise {delay 0.095} setup_fall {delay 0.095}
        hold_rise {glitch 0.105} hold_fall {glitch 0.095}
    }
    glitch_fall_over {
        setup_rise {delay 0.095} setup_fall {delay 0.095}
        hold_rise {glitch 0.095} hold_fall {glitch 0.105}
    }
    delay_rise_over {
        setup_rise {delay 0.105} setup_fall {delay 0.095}
        hold_rise {glitch 0.095} hold_fall {glitch 0.095}
    }
    delay_fall_over {
        setup_rise {delay 0.095} setup_fall {delay 0.105}
        hold_rise {glitch 0.095} hold_fall {glitch 0.095}
    }
    never_stored {
        setup_rise {glitch 0.4} setup_fall {glitch 0.4}
        hold_rise {glitch 0.05} hold_fall {glitch 0.05}
    }
    dip_rise_over {
        setup_rise {dip 0.105} setup_fall {dip 0.095}
        hold_rise {glitch 0.095} hold_fall {glitch 0.095}
    }
    dip_fall_over {
        setup_rise {dip 0.095} setup_fall {dip 0.105}
        hold_rise {glitch 0.095} hold_fall {glitch 0.095}
    }
    hold_lost {
        setup_rise {delay 0.05} setup_fall {delay 0.05}
        hold_rise {delay 0.0} hold_fall {delay 0.0}
    }
}
