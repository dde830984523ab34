namespace eval tidal::liberty {
    variable delay_types {combinational rising_edge falling_edge}
    variable constraint_types {setup_rising setup_falling hold_rising hold_falling}
    variable delay_tables {cell_rise rise_transition cell_fall fall_transition}

    # template name, group, variables, axes
    variable templates {
        delay         lu_table_template  {input_net_transition total_output_net_capacitance} {slews loads}
        power         power_lut_template {input_transition_time total_output_net_capacitance} {slews loads}
        passive_power power_lut_template {input_transition_time}                              {slews}
        constraint    lu_table_template  {constrained_pin_transition related_pin_transition}  {constraint_slews constraint_slews}
        pulse_width   lu_table_template  {constrained_pin_transition}                         {pulse_slews}
    }
}

proc tidal::liberty::library {name results_list} {
    variable templates
    if {[llength $results_list] == 0} {
        tidal::fail "no cells to write into $name"
    }
    set cells {}
    foreach results $results_list {
        check $results
        set cell [dict get $results cell]
        if {$cell in $cells} {
            tidal::fail "$cell is given twice for $name"
        }
        lappend cells $cell
    }

    # every cell must be at one corner and on one set of axes
    set first [lindex $results_list 0]
    foreach results [lrange $results_list 1 end] {
        set cell [dict get $results cell]
        foreach key {corner slews loads constraint_slews pulse_slews} {
            set value [plain $key [dict get $results $key]]
            set expected [plain $key [dict get $first $key]]
            if {$value ne $expected} {
                tidal::fail "$cell has the $key '$value', [dict get $first cell] has '$expected'"
            }
        }
    }

    set body [header $name $first]
    foreach {template kind variables axes} $templates {
        set lines {}
        set number 0
        foreach variable $variables {
            incr number
            append lines "variable_$number : $variable;\n"
        }
        append lines [indices [lmap axis $axes {dict get $first $axis}]]
        append body [group "$kind ($template)" $lines]
    }
    foreach results $results_list {
        append body [cell $results]
    }

    # cells characterised by separate runs each name their own command
    set commands {}
    foreach results $results_list {
        if {[dict get $results command] ni $commands} {
            lappend commands [dict get $results command]
        }
    }
    set heading [join [lmap command $commands {string cat "/* written by $command */\n"}] ""]
    return "$heading[group "library ($name)" $body]"
}

proc tidal::liberty::header {name results} {
    set corner [dict get $results corner]
    set voltage [number [dict get $corner vdd]]
    set temperature [number [dict get $corner temp]]
    set text ""
    foreach {attribute value} [list \
        delay_model table_lookup \
        time_unit {"1ns"} \
        voltage_unit {"1V"} \
        current_unit {"1uA"} \
        leakage_power_unit {"1pW"} \
        pulling_resistance_unit {"1kohm"} \
        default_cell_leakage_power 0 \
        default_fanout_load 1 \
        default_inout_pin_cap 0.006 \
        default_input_pin_cap 0.006 \
        default_output_pin_cap 0 \
        default_leakage_power_density 0 \
        default_max_capacitance [number [lindex [dict get $results loads] end]] \
        default_max_fanout 8 \
        default_max_transition [number [lindex [dict get $results slews] end]] \
        input_threshold_pct_fall 50 \
        input_threshold_pct_rise 50 \
        output_threshold_pct_fall 50 \
        output_threshold_pct_rise 50 \
        slew_lower_threshold_pct_fall 20 \
        slew_lower_threshold_pct_rise 20 \
        slew_upper_threshold_pct_fall 80 \
        slew_upper_threshold_pct_rise 80 \
        slew_derate_from_library 1 \
        nom_process 1 \
        nom_temperature $temperature \
        nom_voltage $voltage] {
        append text "$attribute : $value;\n"
    }
    append text "capacitive_load_unit (1,pf);\n"
    append text [group "operating_conditions ($name)" \
        "process : 1;\ntemperature : $temperature;\nvoltage : $voltage;\n"]
    append text "default_operating_conditions : $name;\n"
    append text "voltage_map (VDD, $voltage);\n"
    append text "voltage_map (VSS, 0);\n"
    return $text
}

proc tidal::liberty::cell {results} {
    set name [dict get $results cell]
    set storage [dict get $results storage]
    set body "area : [number [dict get $results area]];\n"
    if {[dict get $storage kind] eq "clock_gate"} {
        append body "clock_gating_integrated_cell : \"latch_posedge\";\n"
    }

    set leakage [dict get $results leakage]
    if {[llength $leakage] > 0} {
        set total 0.0
        foreach pair $leakage {
            set total [expr {$total + [lindex $pair 1]}]
        }
        append body "cell_leakage_power : [number [expr {$total / [llength $leakage]}]];\n"
        foreach pair $leakage {
            lassign $pair when value
            set lines "value : [number $value];\nwhen : \"$when\";\n"
            append body [group "leakage_power ()" $lines]
        }
    }

    append body [group "pg_pin (VDD)" "pg_type : primary_power;\nvoltage_name : \"VDD\";\n"]
    append body [group "pg_pin (VSS)" "pg_type : primary_ground;\nvoltage_name : \"VSS\";\n"]
    if {[dict get $storage kind] eq "clock_gate"} {
        # the latch passes the enable while the clock is low and holds it while high
        set inputs "[dict get $storage clock] [dict get $storage enable]"
        set table "table : \"L L : - : L ,\\\n         L H : - : H ,\\\n         H - : - : N \";\n"
        append body [group "statetable (\"$inputs\", \"IQ\")" $table]
        append body [group "pin (IQ)" "direction : \"internal\";\ninternal_node : \"IQ\";\n"]
    }
    foreach pin [dict get $results pin_order] {
        append body [pin $results $pin]
    }

    switch [dict get $storage kind] {
        latch {
            set lines "data_in : \"[dict get $storage data_in]\";\nenable : \"[dict get $storage enable]\";\n"
            append body [group "latch (IQ,IQN)" $lines]
        }
        ff {
            set lines "clocked_on : \"[dict get $storage clocked_on]\";\nnext_state : \"[dict get $storage next_state]\";\n"
            append body [group "ff (IQ,IQN)" $lines]
        }
    }
    return [group "cell ($name)" $body]
}

proc tidal::liberty::pin {results pin} {
    variable delay_tables
    set entry [dict get $results pins $pin]
    set storage [dict get $results storage]
    set gate [expr {[dict get $storage kind] eq "clock_gate"}]
    set direction [dict get $entry direction]
    set body "direction : \"$direction\";\n"
    if {$direction eq "input"} {
        if {[dict exists $entry clock] && [dict get $entry clock]} {
            append body "clock : true;\n"
        }
        if {$gate && $pin eq [dict get $storage clock]} {
            append body "clock_gate_clock_pin : true;\n"
        }
        if {$gate && $pin eq [dict get $storage enable]} {
            append body "clock_gate_enable_pin : true;\n"
        }
        foreach attribute {capacitance rise_capacitance fall_capacitance max_transition} {
            append body "$attribute : [number [dict get $entry $attribute]];\n"
        }
    } else {
        if {$gate} {
            append body "clock_gate_out_pin : true;\n"
        }
        foreach attribute {function state_function} {
            if {[dict exists $entry $attribute]} {
                append body "$attribute : \"[dict get $entry $attribute]\";\n"
            }
        }
        append body "max_capacitance : [number [dict get $entry max_capacitance]];\n"
    }
    append body "related_power_pin : \"VDD\";\nrelated_ground_pin : \"VSS\";\n"

    set slews [dict get $results slews]
    set loads [dict get $results loads]
    foreach arc [dict get $results timing] {
        if {[dict get $arc pin] ne $pin} {
            continue
        }
        set type [dict get $arc type]
        set related [dict get $arc related]
        if {$related eq ""} {
            set related $pin
        }
        set lines "related_pin : \"$related\";\n"
        if {[dict exists $arc sense]} {
            append lines "timing_sense : [dict get $arc sense];\n"
        }
        append lines "timing_type : $type;\n"
        set tables [dict get $arc tables]
        if {[delay_arc $type]} {
            foreach table $delay_tables {
                append lines [table "$table (delay)" [list $slews $loads] [dict get $tables $table]]
            }
        } elseif {$type eq "min_pulse_width"} {
            foreach table {rise_constraint fall_constraint} {
                if {[dict exists $tables $table]} {
                    append lines [table "$table (pulse_width)" \
                        [list [dict get $results pulse_slews]] [dict get $tables $table]]
                }
            }
        } else {
            set axis [dict get $results constraint_slews]
            foreach table {rise_constraint fall_constraint} {
                append lines [table "$table (constraint)" [list $axis $axis] [dict get $tables $table]]
            }
        }
        append body [group "timing ()" $lines]
    }

    foreach power [dict get $results power] {
        if {[dict get $power pin] ne $pin} {
            continue
        }
        set lines ""
        set related [dict get $power related]
        if {$related ne ""} {
            append lines "related_pin : \"$related\";\n"
            set template power
            set axes [list $slews $loads]
        } else {
            set template passive_power
            set axes [list $slews]
        }
        if {[dict get $power when] ne ""} {
            append lines "when : \"[dict get $power when]\";\n"
        }
        foreach table {rise_power fall_power} {
            append lines [table "$table ($template)" $axes [dict get $power tables $table]]
        }
        append body [group "internal_power ()" $lines]
    }
    return [group "pin ($pin)" $body]
}

proc tidal::liberty::delay_arc {type} {
    variable delay_types
    return [expr {$type in $delay_types}]
}

proc tidal::liberty::group {head body} {
    set lines {}
    foreach line [split [string trimright $body \n] \n] {
        lappend lines "  $line"
    }
    return "$head {\n[join $lines \n]\n}\n"
}

proc tidal::liberty::indices {axes} {
    set text ""
    set number 0
    foreach axis $axes {
        incr number
        append text "index_$number (\"[join [lmap value $axis {number $value}] {, }]\");\n"
    }
    return $text
}

proc tidal::liberty::table {head axes values} {
    set text [indices $axes]
    if {[llength $axes] == 1} {
        append text "values (\"[join [lmap value $values {number $value}] {, }]\");\n"
    } else {
        set rows [lmap row $values {
            string cat \" [join [lmap value $row {number $value}] {, }] \"
        }]
        append text "values ( \\\n  [join $rows ", \\\n  "] \\\n);\n"
    }
    return [group $head $text]
}

proc tidal::liberty::number {value} {
    return [format %.6g $value]
}

# a value as it is compared between cells
proc tidal::liberty::plain {key value} {
    switch $key {
        corner {
            return [list [dict get $value name] [dict get $value process] \
                [number [dict get $value vdd]] [number [dict get $value temp]]]
        }
        default {return [lmap item $value {number $item}]}
    }
}

# checks

proc tidal::liberty::check {results} {
    variable delay_types
    variable constraint_types
    variable delay_tables
    if {[catch {dict size $results}] || ![dict exists $results cell]} {
        tidal::fail "results without a cell name"
    }
    set cell [dict get $results cell]
    require $results {command corner area slews loads constraint_slews pulse_slews
        pin_order pins storage timing power leakage} "the result set of $cell"
    require [dict get $results corner] {name process vdd temp} "the corner of $cell"
    numeric "$cell vdd" [dict get $results corner vdd]
    numeric "$cell temp" [dict get $results corner temp]
    numeric "$cell area" [dict get $results area]
    foreach key {slews loads constraint_slews pulse_slews} {
        axis "$cell $key" [dict get $results $key]
    }

    set order [dict get $results pin_order]
    set pins [dict get $results pins]
    if {[lsort $order] ne [lsort [dict keys $pins]]} {
        tidal::fail "$cell pin_order '$order' does not name the pins '[dict keys $pins]'"
    }
    dict for {pin entry} $pins {
        check_pin $cell $pin $entry
    }
    check_storage $cell [dict get $results storage] $order $pins

    set slews [llength [dict get $results slews]]
    set loads [llength [dict get $results loads]]
    set constraints [llength [dict get $results constraint_slews]]
    set pulses [llength [dict get $results pulse_slews]]
    foreach arc [dict get $results timing] {
        require $arc {pin related type tables} "a timing arc of $cell"
        set pin [dict get $arc pin]
        set related [dict get $arc related]
        set type [dict get $arc type]
        set what "$cell $pin from $related ($type)"
        if {$pin ni $order || ($related ni $order && !($type eq "min_pulse_width" && $related eq ""))} {
            tidal::fail "$what names a pin the cell does not have"
        }
        set tables [dict get $arc tables]
        if {$type in $delay_types} {
            if {![dict exists $arc sense] ||
                [dict get $arc sense] ni {positive_unate negative_unate non_unate}} {
                tidal::fail "$what needs a sense of positive_unate, negative_unate or non_unate"
            }
            tables $what $tables $delay_tables {} $slews $loads
        } elseif {$type in $constraint_types} {
            tables $what $tables {rise_constraint fall_constraint} {} $constraints $constraints
        } elseif {$type eq "min_pulse_width"} {
            if {$related ni [list "" $pin]} {
                tidal::fail "$what must be related to its own pin"
            }
            tables $what $tables {} {rise_constraint fall_constraint} $pulses ""
        } else {
            tidal::fail "$what has an unknown timing type"
        }
    }

    foreach power [dict get $results power] {
        require $power {pin related when tables} "a power entry of $cell"
        set pin [dict get $power pin]
        set related [dict get $power related]
        set what "$cell $pin power[expr {$related eq "" ? "" : " from $related"}]"
        if {$pin ni $order || ($related ne "" && $related ni $order)} {
            tidal::fail "$what names a pin the cell does not have"
        }
        set columns [expr {$related eq "" ? "" : $loads}]
        tables $what [dict get $power tables] {rise_power fall_power} {} $slews $columns
    }

    foreach pair [dict get $results leakage] {
        if {[llength $pair] != 2} {
            tidal::fail "$cell leakage '$pair' is not a pair of state and value"
        }
        if {[lindex $pair 0] eq ""} {
            tidal::fail "$cell has a leakage entry without its when"
        }
        numeric "$cell leakage" [lindex $pair 1]
    }
}

proc tidal::liberty::require {value keys what} {
    foreach key $keys {
        if {[catch {dict exists $value $key} found] || !$found} {
            tidal::fail "$what has no $key"
        }
    }
}

proc tidal::liberty::check_pin {cell pin entry} {
    if {![dict exists $entry direction]} {
        tidal::fail "$cell pin $pin has no direction"
    }
    switch [dict get $entry direction] {
        input {
            set keys {capacitance rise_capacitance fall_capacitance max_transition}
        }
        output {
            set keys {max_capacitance}
        }
        default {
            tidal::fail "$cell pin $pin is neither input nor output"
        }
    }
    foreach key $keys {
        if {![dict exists $entry $key]} {
            tidal::fail "$cell pin $pin has no $key"
        }
        numeric "$cell pin $pin $key" [dict get $entry $key]
    }
    if {[dict exists $entry clock] && ![string is boolean -strict [dict get $entry clock]]} {
        tidal::fail "$cell pin $pin clock is '[dict get $entry clock]', not true or false"
    }
}

proc tidal::liberty::check_storage {cell storage pins entries} {
    set kind [expr {[dict exists $storage kind] ? [dict get $storage kind] : ""}]
    switch $kind {
        latch {set keys {enable data_in}}
        ff {set keys {clocked_on next_state}}
        clock_gate {set keys {clock enable}}
        default {tidal::fail "$cell storage is '$kind', not latch, ff or clock_gate"}
    }
    foreach key $keys {
        if {![dict exists $storage $key]} {
            tidal::fail "$cell $kind has no $key"
        }
        foreach name [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} [dict get $storage $key]] {
            if {$name ni $pins && $name ni {IQ IQN}} {
                tidal::fail "$cell $kind $key names '$name', which is not a pin"
            }
        }
    }

    # a clock gate's output is the clock and the latched enable, given by
    # state_function; every other output has a function
    set gate [expr {$kind eq "clock_gate"}]
    if {$gate} {
        foreach key {clock enable} {
            set name [dict get $storage $key]
            if {$name ni $pins || [dict get $entries $name direction] ne "input"} {
                tidal::fail "$cell clock_gate $key '$name' is not an input pin"
            }
        }
    }
    dict for {pin entry} $entries {
        if {[dict get $entry direction] ne "output"} {
            continue
        }
        set wanted [expr {$gate ? "state_function" : "function"}]
        set other [expr {$gate ? "function" : "state_function"}]
        if {![dict exists $entry $wanted] || [dict exists $entry $other]} {
            tidal::fail "$cell output $pin of a $kind needs a $wanted and no $other"
        }
        if {$gate && [dict get $entry state_function] ne "[dict get $storage clock] * IQ"} {
            tidal::fail "$cell output $pin has the state_function '[dict get $entry state_function]',\
                not '[dict get $storage clock] * IQ'"
        }
    }
}

# Every table in required must be there, those in optional may be, and at
# least one must be given. An empty column count means a list of values.
proc tidal::liberty::tables {what tables required optional rows columns} {
    dict for {name values} $tables {
        if {$name ni $required && $name ni $optional} {
            tidal::fail "$what has an unknown table $name"
        }
        shape "$what $name" $values $rows $columns
    }
    foreach name $required {
        if {![dict exists $tables $name]} {
            tidal::fail "$what has no $name"
        }
    }
    if {[dict size $tables] == 0} {
        tidal::fail "$what has no table"
    }
}

proc tidal::liberty::shape {what values rows columns} {
    if {[llength $values] != $rows} {
        tidal::fail "$what has [llength $values] rows, not $rows"
    }
    foreach row $values {
        if {$columns eq ""} {
            numeric $what $row
            continue
        }
        if {[llength $row] != $columns} {
            tidal::fail "$what has a row of [llength $row] values, not $columns"
        }
        foreach value $row {
            numeric $what $value
        }
    }
}

proc tidal::liberty::axis {what values} {
    if {[llength $values] == 0} {
        tidal::fail "$what is empty"
    }
    set last ""
    foreach value $values {
        numeric $what $value
        if {$last ne "" && $value <= $last} {
            tidal::fail "$what '$values' does not rise"
        }
        set last $value
    }
}

# plain decimals only, so NaN and Inf, which Tcl reads as doubles, are refused
proc tidal::liberty::numeric {what value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        tidal::fail "$what has '$value', which is not a number"
    }
}

# reading

# A Liberty file as a tree of groups. Each group is a dict of type, args
# (the words in its parentheses), attributes (name and value, in order, a
# complex attribute's value being its list of arguments) and groups. Text
# that is not Liberty stops the reader with the line named.
proc tidal::liberty::parse {text where} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {\\\n} $text { } text
    set tokens {}
    set lines {}
    set line 1
    set at 0
    set pattern {\A\s*("(?:[^"\\]|\\.)*"|[A-Za-z0-9_.+!\-\[\]&|*^']+|[(){}:;,])}
    while {[regexp -start $at -indices $pattern $text whole token]} {
        set spaces [string range $text $at [lindex $token 0]]
        incr line [regexp -all \n $spaces]
        lappend tokens [string range $text {*}$token]
        lappend lines $line
        set at [expr {[lindex $whole 1] + 1}]
    }
    if {[string trim [string range $text $at end]] ne ""} {
        regexp -start $at -indices {\S} $text first
        incr line [regexp -all \n [string range $text $at [lindex $first 0]]]
        tidal::fail "$where:$line: cannot read '[lindex [split [string trim [string range $text $at end]] \n] 0]'"
    }
    if {[llength $tokens] == 0} {
        tidal::fail "$where: no library group"
    }
    set position 0
    set top [statement $tokens $lines position $where]
    if {$position != [llength $tokens]} {
        tidal::fail "$where:[lindex $lines $position]: text after the library group"
    }
    if {[dict get $top type] ne "library"} {
        tidal::fail "$where: no library group"
    }
    return $top
}

proc tidal::liberty::statement {tokens lines positionName where} {
    upvar 1 $positionName position
    set name [lindex $tokens $position]
    set line [lindex $lines $position]
    if {$name eq "" || ![regexp {^[A-Za-z_]} $name]} {
        tidal::fail "$where:$line: expected a name, found '$name'"
    }
    incr position
    set next [lindex $tokens $position]
    if {$next eq ":"} {
        incr position
        set words {}
        while {[set token [lindex $tokens $position]] ni {; \{ \} ""}} {
            lappend words [unquote $token]
            incr position
        }
        if {[lindex $tokens $position] ne ";" || [llength $words] == 0} {
            tidal::fail "$where:$line: attribute '$name' is not closed by ';'"
        }
        incr position
        return [dict create kind attribute name $name value [join $words]]
    }
    if {$next ne "("} {
        tidal::fail "$where:$line: '$name' is followed by '$next'"
    }
    incr position
    set args {}
    while {[set token [lindex $tokens $position]] ne ")"} {
        if {$token in {"" \{ \} ; :}} {
            tidal::fail "$where:$line: the parentheses after '$name' do not close"
        }
        if {$token ne ","} {
            lappend args [unquote $token]
        }
        incr position
    }
    incr position
    if {[lindex $tokens $position] ne "\{"} {
        if {[lindex $tokens $position] eq ";"} {
            incr position
        }
        return [dict create kind attribute name $name value $args]
    }
    incr position
    set group [dict create kind group type $name args $args attributes {} groups {}]
    while {[lindex $tokens $position] ne "\}"} {
        if {$position >= [llength $tokens]} {
            tidal::fail "$where:$line: group '$name' is not closed"
        }
        set inner [statement $tokens $lines position $where]
        if {[dict get $inner kind] eq "group"} {
            dict lappend group groups [dict remove $inner kind]
        } else {
            dict lappend group attributes [dict get $inner name] [dict get $inner value]
        }
    }
    incr position
    return $group
}

proc tidal::liberty::unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

# the groups of one type directly inside a group
proc tidal::liberty::groups {group type} {
    return [lmap inner [dict get $group groups] {
        if {[dict get $inner type] ne $type} continue
        set inner
    }]
}

# a simple attribute that must be there once
proc tidal::liberty::attribute {group name where} {
    set found {}
    foreach {key value} [dict get $group attributes] {
        if {$key eq $name} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        tidal::fail "$where has [expr {[llength $found] ? "[llength $found] entries of" : "no"}] $name"
    }
    return [lindex $found 0]
}
