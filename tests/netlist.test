source [file join [file dirname [info script]] common.tcl]

set pins {D GATE Q VDD VSS}

proc check_case {name} {
    try {
        tidal::build::check_netlist tidal_dlhq_ll_1 [case_file $name] $::pins
        return ok
    } trap TIDAL {message} {
        return "fails: $message"
    }
}

test netlist-symbol-1 {the symbol's pins give the port order} -body {
    tidal::build::symbol_pins [file join $root cells tidal_dlhq_ll_1 tidal_dlhq_ll_1.sym]
} -result {D GATE Q VDD VSS}

test netlist-xschem-1 {xschem writes the .subckt line in the symbol's port order} -body {
    tidal::check_kit
    tidal::build::netlist tidal_dlhq_ll_1
    set text [tidal::read_file [file join $root build cdl tidal_dlhq_ll_1.cdl]]
    list [regexp -line -inline {^\.subckt .*$} $text] [regexp -all -line {^X} $text]
} -result {{{.subckt tidal_dlhq_ll_1 D GATE Q VDD VSS}} 20}

test netlist-check-1 {a netlist with the symbol's order passes} -body {
    check_case netlist_good.cdl
} -result ok

test netlist-check-2 {the commented .subckt line that xschem writes by default fails} -body {
    check_case netlist_commented.cdl
} -match glob -result {fails: *holds no .subckt tidal_dlhq_ll_1 line}

test netlist-check-3 {ports in another order fail} -body {
    check_case netlist_order.cdl
} -match glob -result {fails: *'.subckt tidal_dlhq_ll_1 Q D GATE VDD VSS'*}

test netlist-check-4 {a netlist cut off before .ends fails} -body {
    check_case netlist_truncated.cdl
} -match glob -result {fails: *has no .ends}

test netlist-check-5 {a missing netlist fails} -body {
    check_case netlist_absent.cdl
} -match glob -result {fails: xschem wrote no netlist*}

# device lines
set bare_devices {{R1 devices/res.sym} {MN1 sg13g2_pr/sg13_lv_nmos.sym} {C1 devices/capa.sym}}

proc devices_case {name devices} {
    try {
        tidal::build::check_devices tidal_dlhq_ll_1 [case_file $name] $devices
        return ok
    } trap TIDAL {message} {
        return "fails: $message"
    }
}

test netlist-devices-1 {bare device lines are read by name, the first of them R1} -body {
    devices_case netlist_bare_devices.cdl $bare_devices
} -result ok

test netlist-devices-2 {a device that no line names is reported, and the bare ones are not} -body {
    devices_case netlist_bare_devices.cdl [linsert $bare_devices 1 {R2 devices/res.sym}]
} -result {fails: netlist_bare_devices.cdl lacks R2 (devices/res.sym) of the schematic's 4 devices}

cleanupTests
