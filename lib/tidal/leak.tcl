namespace eval tidal::leak {
    # the middle nodes of off stacks carry picoamperes, so the solver's own
    # floors must sit well below them
    variable options ".option gmin=1e-15 abstol=1e-16"
    # a held state puts each output within this share of the swing of its rail
    variable held_share 0.1
}

# tclsh tidal.tcl leak [-corner tt,ss] [-temp 27,125] CELL ...
# tclsh tidal.tcl leak -check LIB [-figure] [-netlist FILE -header FILE] [-dir DIR]
# tclsh tidal.tcl leak -devices [-corner tt,ss,ff] [-temp 27,125]
proc tidal::leak::main {args} {
    set options [tidal::read_options leak $args]
    dict with options {}
    set corners [split $corner ,]
    set temps [tidal::temperatures leak $temp]
    set library $check
    if {$library eq "" && ($figure || $netlist ne "" || $header ne "" || $dir ne "")} {
        tidal::fail "leak: -figure, -netlist, -header and -dir go with -check"
    }

    if {$devices} {
        if {[llength $words] || $library ne ""} {
            tidal::fail "leak -devices takes no cell and no -check"
        }
        if {$corners eq ""} {set corners {tt ss ff}}
        if {$temps eq ""} {set temps {27 125}}
        tidal::study::main $corners $temps
        return
    }

    if {$library ne ""} {
        if {[llength $words] || $corners ne "" || $temps ne ""} {
            tidal::fail "leak -check takes a Liberty file alone; its corner and temperature are the file's"
        }
        if {($netlist eq "") != ($header eq "")} {
            tidal::fail "leak -check: -netlist and -header go together"
        }
        if {$dir eq ""} {
            set dir [tidal::workdir leak check [file rootname [file tail $library]]]
        }
        recheck $library $figure $netlist $header $dir
        return
    }

    set cells [tidal::cell_arguments {} $words]
    if {$corners eq ""} {set corners {tt ss}}
    foreach cell $cells {
        foreach name $corners {
            set corner [tidal::spice::corner $name]
            foreach temp [expr {$temps eq "" ? [dict get $corner temp] : $temps}] {
                puts [compare $cell $corner $temp]
            }
        }
    }
}

# states

# Every input vector and stored state of a cell, each a dict of pin and
# level, ordered as the kit's Liberty orders its leakage entries. A clock
# gate's states also hold its latched enable IQ, which shows on GCLK only
# while CLK is high, so its when strings name the pins alone.
proc tidal::leak::states {recipe} {
    set storage [dict get $recipe storage]
    set output [dict get $recipe output]
    set states {}
    switch -- [dict get $storage kind] {
        latch {
            set data [dict get $storage data_in]
            set enable [dict get $storage enable]
            foreach d {0 1} {
                foreach e {0 1} {
                    foreach q {0 1} {
                        # a transparent latch stores what it is given
                        if {$e && $q != $d} {
                            continue
                        }
                        lappend states [dict create $data $d $enable $e $output $q]
                    }
                }
            }
        }
        clock_gate {
            set clock [dict get $storage clock]
            set enable [dict get $storage enable]
            foreach c {0 1} {
                foreach e {0 1} {
                    foreach q {0 1} {
                        # the latch is transparent while the clock is low
                        if {!$c && $q != $e} {
                            continue
                        }
                        lappend states [dict create $clock $c $enable $e IQ $q $output [expr {$c && $q}]]
                    }
                }
            }
        }
        default {
            tidal::fail "leak knows the states of latches and clock gates only, not of '[dict get $storage kind]'"
        }
    }
    return $states
}

# the pins of a state in the order of the recipe
proc tidal::leak::pins {recipe} {
    return [lmap {pin direction} [dict get $recipe pins] {set pin}]
}

proc tidal::leak::when {recipe state} {
    set terms {}
    foreach pin [pins $recipe] {
        lappend terms [expr {[dict get $state $pin] ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# A Liberty when string back to a state. It must name every pin once and be
# one of the cell's states.
proc tidal::leak::parse_when {recipe text} {
    set state [dict create]
    foreach term [split [string map {" " ""} $text] &] {
        if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} $term - negated pin]} {
            tidal::fail "when \"$text\" is not a product of pins"
        }
        if {$pin ni [pins $recipe]} {
            tidal::fail "when \"$text\" names '$pin', which the cell does not have"
        }
        if {[dict exists $state $pin]} {
            tidal::fail "when \"$text\" names $pin twice"
        }
        dict set state $pin [expr {$negated eq "" ? 1 : 0}]
    }
    # the state's inner levels, such as a clock gate's IQ, follow from its pins
    foreach candidate [states $recipe] {
        if {[dict size $state] == [llength [pins $recipe]]} {
            set same 1
            foreach pin [pins $recipe] {
                if {[dict get $state $pin] != [dict get $candidate $pin]} {
                    set same 0
                }
            }
            if {$same} {
                return $candidate
            }
        }
    }
    tidal::fail "when \"$text\" is not a state of the cell"
}

# decks

proc tidal::leak::ports {netlist cell} {
    set text [tidal::read_file $netlist]
    regsub -all {\n\+} $text " " text
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" $text - ports]} {
        tidal::fail "$netlist holds no .subckt $cell"
    }
    return [string trim $ports]
}

# One copy of a cell in a state, with its own supply and input sources and
# the state's nodesets. nodes maps inner nets to Q or !Q, and pins maps the
# state's pin names to the cell's where the two differ.
proc tidal::leak::instance {name cell ports recipe state nodes vdd {pins {}}} {
    set inputs {}
    set outputs {}
    foreach {pin direction} [dict get $recipe pins] {
        set own [expr {[dict exists $pins $pin] ? [dict get $pins $pin] : $pin}]
        if {$direction eq "input"} {
            lappend inputs [string tolower $own] [dict get $state $pin]
        } else {
            lappend outputs [string tolower $own] [dict get $state $pin]
        }
    }
    set connections {}
    foreach port $ports {
        set node [string tolower $port]
        switch -- $node {
            vdd {lappend connections vdd}
            vss {lappend connections 0}
            default {
                if {![dict exists $inputs $node] && ![dict exists $outputs $node]} {
                    tidal::fail "$cell has the port $port, which its state does not set"
                }
                lappend connections $node
            }
        }
    }
    set lines [list ".subckt leak_$name" "xcell [join $connections] $cell" "vvdd vdd 0 $vdd"]
    set power "$vdd * i(v.x$name.vvdd)"
    dict for {node level} $inputs {
        set volts [expr {$level ? $vdd : 0}]
        lappend lines "v$node $node 0 $volts"
        append power " + $volts * i(v.x$name.v$node)"
    }
    lappend lines ".ends" "x$name leak_$name"

    set nodesets {}
    dict for {node level} $outputs {
        lappend nodesets "v(x$name.$node)=[expr {$level ? $vdd : 0}]"
    }
    dict for {net value} $nodes {
        if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} $value - negated pin] || ![dict exists $state $pin]} {
            tidal::fail "the node $net of $cell is set to '$value', which is no pin of the state"
        }
        set level [expr {$negated eq "" ? [dict get $state $pin] : ![dict get $state $pin]}]
        lappend nodesets "v(x$name.xcell.$net)=[expr {$level ? $vdd : 0}]"
    }
    lappend lines ".nodeset [join $nodesets]"
    return [dict create name $name lines $lines power $power outputs $outputs]
}

proc tidal::leak::deck {title header includes instances} {
    variable options
    set lines [list "* $title" $header]
    foreach file $includes {
        lappend lines ".include \"$file\""
    }
    lappend lines $options
    foreach instance $instances {
        lappend lines {*}[dict get $instance lines]
    }
    lappend lines .control op
    foreach instance $instances {
        set name [dict get $instance name]
        lappend lines "let leak_$name = -([dict get $instance power]) * 1e12" "print leak_$name"
        dict for {node level} [dict get $instance outputs] {
            lappend lines "let out_${name}_$node = v(x$name.$node)" "print out_${name}_$node"
        }
    }
    lappend lines quit .endc .end
    return "[join $lines \n]\n"
}

# Solves the copies in one operating point. Returns each copy's leakage in
# pW, and stops when a copy lost its state.
proc tidal::leak::solve {dir title header includes instances vdd} {
    variable held_share
    set deck [file join $dir leak.sp]
    tidal::write_file $deck [deck $title $header $includes $instances]
    set output [tidal::spice::batch $dir $deck]
    set names {}
    foreach instance $instances {
        set name [dict get $instance name]
        lappend names leak_$name
        dict for {node level} [dict get $instance outputs] {
            lappend names out_${name}_$node
        }
    }
    set values [tidal::spice::values $output $names "$deck"]
    set result [dict create]
    foreach instance $instances {
        set name [dict get $instance name]
        dict for {node level} [dict get $instance outputs] {
            set volts [dict get $values out_${name}_$node]
            if {abs($volts - ($level ? $vdd : 0)) > $held_share * $vdd} {
                tidal::fail "$name lost its state: $node is at $volts V (see $deck)"
            }
        }
        dict set result $name [dict get $values leak_$name]
    }
    return $result
}

# the kit's neighbour of a cell, with its nodes and pin names from the recipe
proc tidal::leak::neighbour {cell recipe} {
    set kit [dict get [tidal::library::cell $cell] kit]
    set leakage [dict get $recipe leakage]
    return [dict create cell $kit nodes [dict get $leakage kit_nodes] \
        pins [expr {[dict exists $leakage kit_pins] ? [dict get $leakage kit_pins] : {}}]]
}

proc tidal::leak::extracted {cell} {
    set file [tidal::path build extracted $cell.spice]
    if {![file exists $file]} {
        tidal::fail "$cell has no extracted netlist; run 'signoff extract signoff/central.toml $cell' first"
    }
    return $file
}

# the cell's states, each a copy named s1, s2 ... in the order of states
proc tidal::leak::copies {prefix cell netlist recipe nodes vdd {pins {}}} {
    set ports [ports $netlist $cell]
    set copies {}
    set number 0
    foreach state [states $recipe] {
        lappend copies [instance $prefix[incr number] $cell $ports $recipe $state $nodes $vdd $pins]
    }
    return $copies
}

# The Liberty's entries at a corner: a list of when and leakage in pW.
proc tidal::leak::entries {cell recipe corner netlist dir} {
    set vdd [dict get $corner vdd]
    set copies [copies s $cell $netlist $recipe [dict get $recipe leakage nodes] $vdd]
    set header [tidal::spice::header $corner [dict get $corner temp]]
    set found [solve $dir "$cell leakage by state" $header [list $netlist] $copies $vdd]
    set entries {}
    set number 0
    foreach state [states $recipe] {
        lappend entries [list [when $recipe $state] [format %.4g [dict get $found s[incr number]]]]
    }
    return $entries
}

# leak CELL: the cell and its kit neighbour in one deck

proc tidal::leak::compare {cell corner temp} {
    set recipe [tidal::char::recipe $cell]
    set neighbour [neighbour $cell $recipe]
    set kit [dict get $neighbour cell]
    set netlist [extracted $cell]
    set kit_netlist [extracted $kit]
    set vdd [dict get $corner vdd]
    set corner_name [dict get $corner name]
    set dir [tidal::workdir leak $cell ${corner_name}_$temp]

    set copies [copies c $cell $netlist $recipe [dict get $recipe leakage nodes] $vdd]
    lappend copies {*}[copies k $kit $kit_netlist $recipe [dict get $neighbour nodes] $vdd [dict get $neighbour pins]]
    set found [solve $dir "$cell beside $kit" [tidal::spice::header $corner $temp] [list $netlist $kit_netlist] $copies $vdd]

    set rows {}
    set number 0
    foreach state [states $recipe] {
        incr number
        lappend rows [list [when $recipe $state] [dict get $found c$number] [dict get $found k$number]]
    }
    set text [table $cell $kit $corner_name $vdd $temp $rows]
    tidal::write_file [file join $dir table.txt] $text
    return $text
}

# the worst state of each cell, and their ratio
proc tidal::leak::worst_states {rows} {
    lassign [lindex $rows 0] cell_state cell_worst
    lassign [lindex $rows 0] kit_state - kit_worst
    foreach row [lrange $rows 1 end] {
        lassign $row state cell kit
        if {$cell > $cell_worst} {
            set cell_worst $cell
            set cell_state $state
        }
        if {$kit > $kit_worst} {
            set kit_worst $kit
            set kit_state $state
        }
    }
    return [list $cell_state $cell_worst $kit_state $kit_worst [expr {$cell_worst / $kit_worst}]]
}

proc tidal::leak::table {cell kit corner vdd temp rows} {
    set text "$cell beside $kit at $corner, $vdd V, $temp C, leakage in pW\n"
    append text [format "%-16s %16s %16s %8s\n" state $cell $kit ratio]
    foreach row $rows {
        lassign $row state own other
        append text [format "%-16s %16.4g %16.4g %8.3f\n" $state $own $other [expr {$own / $other}]]
    }
    lassign [worst_states $rows] cell_state cell_worst kit_state kit_worst ratio
    append text [format "%-16s %16.4g %16.4g %8.3f\n" "worst state" $cell_worst $kit_worst $ratio]
    append text [format "%-16s %16s %16s\n" "" $cell_state $kit_state]
    return $text
}

# leak -check LIB

proc tidal::leak::limit {} {
    set parsed [tidal::library::toml [tidal::path $tidal::char::limits]]
    foreach row [tidal::library::tables $parsed spec] {
        if {[dict get $row name] eq "leakage_recheck"} {
            return [dict get $row max]
        }
    }
    tidal::fail "$tidal::char::limits has no row leakage_recheck"
}

# leakage_power_unit as a factor to pW
proc tidal::leak::unit {text} {
    set scales {pW 1 nW 1e3 uW 1e6 mW 1e9 W 1e12}
    if {![regexp {^([0-9.]+)(pW|nW|uW|mW|W)$} $text - count unit] || ![string is double -strict $count]} {
        tidal::fail "leakage_power_unit '$text' is not a power"
    }
    return [expr {double($count) * [dict get $scales $unit]}]
}

# the temperature and supply that a deck's header sets
proc tidal::leak::header_conditions {text where} {
    if {[regexp -all -line {^\.temp\s} $text] != 1 || ![regexp -line {^\.temp\s+(\S+)\s*$} $text - temp]} {
        tidal::fail "$where sets no single .temp"
    }
    if {![regexp -line {^\.param\s+vdd\s*=\s*(\S+)\s*$} $text - vdd]} {
        tidal::fail "$where sets no .param vdd"
    }
    foreach value [list $temp $vdd] {
        if {![string is double -strict $value]} {
            tidal::fail "$where has '$value' where a number belongs"
        }
    }
    return [list $temp $vdd]
}

proc tidal::leak::error_pct {stated rerun} {
    if {$rerun <= 0} {
        tidal::fail "a rerun gave $rerun pW, which is no leakage"
    }
    return [expr {abs($stated - $rerun) / $rerun * 100.0}]
}

# the row with the largest error; rows are lists whose last element is it
proc tidal::leak::worst_row {rows} {
    if {[llength $rows] == 0} {
        tidal::fail "no leakage entry to recheck"
    }
    set worst [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[lindex $row end] > [lindex $worst end]} {
            set worst $row
        }
    }
    return $worst
}

proc tidal::leak::recheck {library figure netlist header dir} {
    if {![file exists $library]} {
        tidal::fail "$library is missing"
    }
    set top [tidal::liberty::parse [tidal::read_file $library] $library]
    set name [lindex [dict get $top args] 0]
    if {![regexp {^tidalclock_(\w+)$} $name - corner_name]} {
        tidal::fail "$library holds the library '$name', not one of tidalclock's corners"
    }
    set corner [tidal::spice::corner $corner_name]
    set temp [tidal::liberty::attribute $top nom_temperature $library]
    set vdd [tidal::liberty::attribute $top nom_voltage $library]
    set scale [unit [tidal::liberty::attribute $top leakage_power_unit $library]]
    if {$vdd != [dict get $corner vdd]} {
        tidal::fail "$library is at $vdd V, its corner $corner_name at [dict get $corner vdd] V"
    }
    if {$header eq ""} {
        set header_text [tidal::spice::header $corner $temp]
    } else {
        set header_text [tidal::read_file $header]
        lassign [header_conditions $header_text $header] header_temp header_vdd
        if {$header_temp != $temp || $header_vdd != $vdd} {
            tidal::fail "$header is at $header_temp C and $header_vdd V, $library at $temp C and $vdd V"
        }
        set header_text ".include \"[file normalize $header]\""
    }

    # every entry is read before the first run
    set reruns {}
    set means {}
    set cells [tidal::liberty::groups $top cell]
    if {[llength $cells] == 0} {
        tidal::fail "$library has no cell"
    }
    foreach group $cells {
        set cell [lindex [dict get $group args] 0]
        if {![tidal::library::is_cell $cell]} {
            tidal::fail "$library holds $cell, which is not a tidalclock cell"
        }
        set recipe [tidal::char::recipe $cell]
        set file [expr {$netlist eq "" ? [extracted $cell] : [file normalize $netlist]}]
        set ports [ports $file $cell]
        set entries [tidal::liberty::groups $group leakage_power]
        if {[llength $entries] == 0} {
            tidal::fail "$cell in $library has no leakage_power entry"
        }
        set number 0
        set seen {}
        set total 0.0
        foreach entry $entries {
            incr number
            set where "$cell leakage_power $number in $library"
            set when [tidal::liberty::attribute $entry when $where]
            set value [tidal::liberty::attribute $entry value $where]
            tidal::liberty::numeric $where $value
            set state [parse_when $recipe $when]
            set name [when $recipe $state]
            if {$name in $seen} {
                tidal::fail "$cell in $library has two entries for the state $name"
            }
            lappend seen $name
            set total [expr {$total + $value * $scale}]
            set copy [instance e $cell $ports $recipe $state [dict get $recipe leakage nodes] $vdd]
            lappend reruns [list $cell $when [expr {$value * $scale}] $copy $file ${cell}_$number]
        }
        foreach state [states $recipe] {
            if {[when $recipe $state] ni $seen} {
                tidal::fail "$cell in $library has no entry for the state [when $recipe $state]"
            }
        }

        # the cell's own figure is the mean of its states
        set stated [tidal::liberty::attribute $group cell_leakage_power "$cell in $library"]
        tidal::liberty::numeric "$cell cell_leakage_power" $stated
        set mean [expr {$total / [llength $entries]}]
        lappend means [list $cell mean [expr {$stated * $scale}] $mean [error_pct [expr {$stated * $scale}] $mean]]
    }

    # each entry in a run of its own
    set rows {}
    foreach rerun $reruns {
        lassign $rerun cell when stated copy file name
        set run [file join $dir $name]
        file mkdir $run
        set found [solve $run "$cell when $when" $header_text [list $file] [list $copy] $vdd]
        set watts [dict get $found e]
        lappend rows [list $cell $when $stated $watts [error_pct $stated $watts]]
    }
    lappend rows {*}$means

    # the mean row sets cell_leakage_power against the mean of the entries
    puts [format "%-16s %-16s %12s %12s %8s" cell when "Liberty pW" "rerun pW" "error %"]
    foreach row $rows {
        puts [format "%-16s %-16s %12.4g %12.4g %8.2f" {*}$row]
    }
    set worst [worst_row $rows]
    set limit [limit]
    puts "worst entry: [lindex $worst 0] when [lindex $worst 1]"
    puts [format "worst_error_pct = %.3f" [lindex $worst end]]
    if {!$figure} {
        within $worst $limit
    }
}

# a row is cell, when, stated, rerun and error
proc tidal::leak::within {row limit} {
    if {[lindex $row end] > $limit} {
        tidal::fail [format "%s when %s is %.1f %% from its rerun, past the %s %% limit" \
            [lindex $row 0] [lindex $row 1] [lindex $row end] $limit]
    }
}
