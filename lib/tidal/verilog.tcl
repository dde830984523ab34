namespace eval tidal::verilog {
    # Specify delays are table entries, not interpolations, so each can be
    # traced to the Liberty. They are read at this input slew and the load
    # of this index.
    variable slew 0.174
    variable load_index 1
}

proc tidal::verilog::module {results} {
    tidal::liberty::check $results
    set cell [dict get $results cell]
    set order [dict get $results pin_order]
    set pins [dict get $results pins]

    set text "// written by [dict get $results command]\n"
    append text "`timescale 1ns/1ps\n\n"
    append text "module $cell ([join $order {, }]);\n"
    foreach pin $order {
        append text "    [dict get $pins $pin direction] $pin;\n"
    }

    append text "\n    reg IQ;\n    wire IQN = ~IQ;\n\n"
    set storage [dict get $results storage]
    if {[dict get $storage kind] in {latch clock_gate}} {
        if {[dict get $storage kind] eq "latch"} {
            set enable [expression $cell [dict get $storage enable]]
            set data [expression $cell [dict get $storage data_in]]
        } else {
            # a clock gate's latch is open while its clock is low
            set enable [expression $cell "![dict get $storage clock]"]
            set data [expression $cell [dict get $storage enable]]
        }
        set inputs [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} "$enable $data"]]
        append text "    always @([join $inputs { or }])\n"
        append text "        if ($enable)\n            IQ <= $data;\n"
    } else {
        set clock [dict get $storage clocked_on]
        if {[regexp {^\s*!\s*([A-Za-z_][A-Za-z0-9_]*)\s*$} $clock - name]} {
            set edge "negedge $name"
        } elseif {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*$} $clock - name]} {
            set edge "posedge $name"
        } else {
            tidal::fail "$cell clocked_on '$clock' is not a pin or its inverse"
        }
        append text "    always @($edge)\n"
        append text "        IQ <= [expression $cell [dict get $storage next_state]];\n"
    }
    append text \n
    foreach pin $order {
        if {[dict get $pins $pin direction] eq "output"} {
            set key [expr {[dict exists $pins $pin function] ? "function" : "state_function"}]
            append text "    assign $pin = [expression $cell [dict get $pins $pin $key]];\n"
        }
    }

    append text "\n    specify\n"
    foreach line [specify $results] {
        append text "        $line;\n"
    }
    append text "    endspecify\nendmodule\n"
    return $text
}

proc tidal::verilog::specify {results} {
    variable slew
    set lines {}
    set arcs [dict get $results timing]
    set storage [dict get $results storage]
    set data [dict get $storage [dict get {latch data_in ff next_state clock_gate enable} [dict get $storage kind]]]
    set data [expression [dict get $results cell] $data]

    # delays
    foreach arc $arcs {
        set type [dict get $arc type]
        if {![tidal::liberty::delay_arc $type]} {
            continue
        }
        set pin [dict get $arc pin]
        set related [dict get $arc related]
        set rise [specify_value $results $pin $related cell_rise]
        set fall [specify_value $results $pin $related cell_fall]
        switch $type {
            combinational {set path "($related => $pin)"}
            rising_edge {set path "(posedge $related => ($pin +: $data))"}
            falling_edge {set path "(negedge $related => ($pin +: $data))"}
        }
        lappend lines "$path = ($rise, $fall)"
    }

    # setup and hold
    set checks [dict create]
    foreach arc $arcs {
        if {![regexp {^(setup|hold)_(rising|falling)$} [dict get $arc type] - check direction]} {
            continue
        }
        set key [list [dict get $arc pin] [dict get $arc related] $direction]
        dict set checks $key $check [constraint_value $results $arc]
    }
    dict for {key values} $checks {
        lassign $key pin related direction
        set edge [expr {$direction eq "rising" ? "posedge" : "negedge"}]
        if {[dict exists $values setup] && [dict exists $values hold]} {
            lappend lines "\$setuphold($edge $related, $pin, [dict get $values setup], [dict get $values hold])"
        } elseif {[dict exists $values setup]} {
            lappend lines "\$setup($pin, $edge $related, [dict get $values setup])"
        } else {
            lappend lines "\$hold($edge $related, $pin, [dict get $values hold])"
        }
    }

    # pulse widths
    foreach arc $arcs {
        if {[dict get $arc type] ne "min_pulse_width"} {
            continue
        }
        set pin [dict get $arc pin]
        set axis [dict get $results pulse_slews]
        foreach table {rise_constraint fall_constraint} edge {posedge negedge} {
            if {[dict exists $arc tables $table]} {
                set value [interpolate $axis [dict get $arc tables $table] $slew]
                lappend lines "\$width($edge $pin, [tidal::liberty::number $value])"
            }
        }
    }
    return $lines
}

# row and column of the delay tables that the specify block reads
proc tidal::verilog::position {results} {
    variable slew
    variable load_index
    set row [lsearch -exact -real [dict get $results slews] $slew]
    if {$row < 0} {
        tidal::fail "the slews of [dict get $results cell] do not hold $slew ns,\
            which the specify delays are read at"
    }
    if {[llength [dict get $results loads]] <= $load_index} {
        tidal::fail "[dict get $results cell] has fewer than [expr {$load_index + 1}] loads"
    }
    return [list $row $load_index]
}

proc tidal::verilog::specify_value {results pin related table} {
    foreach arc [dict get $results timing] {
        if {[dict get $arc pin] eq $pin && [dict get $arc related] eq $related
                && [tidal::liberty::delay_arc [dict get $arc type]]} {
            lassign [position $results] row column
            return [tidal::liberty::number [lindex [dict get $arc tables $table] $row $column]]
        }
    }
    tidal::fail "[dict get $results cell] has no delay from $related to $pin"
}

# the larger of the rise and fall constraints at the specify slew on both pins
proc tidal::verilog::constraint_value {results arc} {
    variable slew
    set axis [dict get $results constraint_slews]
    set values {}
    foreach table {rise_constraint fall_constraint} {
        lappend values [bilinear $axis $axis [dict get $arc tables $table] $slew $slew]
    }
    return [tidal::liberty::number [tcl::mathfunc::max {*}$values]]
}

# Linear in each segment. Beyond the ends the end segment is extended, as
# a timer extrapolates a table.
proc tidal::verilog::interpolate {axis values x} {
    set count [llength $axis]
    if {$count != [llength $values]} {
        tidal::fail "an axis of $count points with [llength $values] values"
    }
    if {$count == 1} {
        return [lindex $values 0]
    }
    set segment 0
    while {$segment < $count - 2 && $x > [lindex $axis $segment+1]} {
        incr segment
    }
    set x0 [lindex $axis $segment]
    set x1 [lindex $axis $segment+1]
    set y0 [lindex $values $segment]
    set y1 [lindex $values $segment+1]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
}

# rows follow the first axis, columns the second
proc tidal::verilog::bilinear {rows_axis columns_axis rows x y} {
    set column [lmap row $rows {interpolate $columns_axis $row $y}]
    return [interpolate $rows_axis $column $x]
}

# a Liberty function as a Verilog expression
proc tidal::verilog::expression {cell function} {
    set text [string map {! ~ * & + |} [string trim $function]]
    if {![regexp {^[A-Za-z0-9_ ~&|^()]+$} $text]} {
        tidal::fail "$cell function '$function' cannot be written in Verilog"
    }
    return $text
}
