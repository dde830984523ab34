package ifneeded tidal 0.1 [list apply {{dir} {
    foreach file {tidal library template build views check liberty verilog char latch clockgate spice leak hold study block} {
        source [file join $dir $file.tcl]
    }
    package provide tidal 0.1
}} $dir]
