namespace eval tidal::char {
    variable limits signoff/central.limits.toml
    variable budget 400
    variable kinds {latch clock_gate}
    # recipe keys and whether each must be a list of numbers
    variable recipe_keys {
        kind 0 pins 0 storage 0 arcs 0 clock 0 data 0 output 0
        slews 1 loads 1 constraint_slews 1 pulse_slews 1
        max_capacitance 1 settle 0 search 0 leakage 0
    }
    # the kit's input ramp is straight and its slew runs from 20 % to 80 %
    variable ramp_share 0.6
    variable transient_options ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-11 vntol=1e-6"
}

# tclsh tidal.tcl char -corner tt,ss CELL ...
proc tidal::char::main {args} {
    set corners {tt ss}
    set cells {}
    set record ""
    set worker 0
    for {set i 0} {$i < [llength $args]} {incr i} {
        set word [lindex $args $i]
        switch -- $word {
            -corner {set corners [split [lindex $args [incr i]] ,]}
            -worker {set worker 1}
            -record {set record [lindex $args [incr i]]}
            default {
                if {[string match -* $word]} {
                    tidal::fail "char: unknown option '$word'"
                }
                lappend cells $word
            }
        }
    }
    foreach corner $corners {
        corner $corner
    }
    if {$worker} {
        lassign $cells cell
        worker $cell [lindex $corners 0] $record
        return
    }
    foreach cell $cells {
        recipe $cell
        netlist $cell
    }

    # one worker for each cell and corner, as many at once as there are cores
    set jobs {}
    foreach cell $cells {
        foreach corner $corners {
            lappend jobs [list $cell $corner]
        }
    }
    run_workers $jobs [cores] [join $corners ,]

    # each output gets the least max_capacitance of the corners, so that a
    # load that one corner allows no other refuses
    set all [dict create]
    foreach cell [library_cells $corners $cells] {
        set outputs [dict create]
        foreach corner $corners {
            set results [load_results $cell $corner]
            dict set all $cell $corner $results
            dict for {pin entry} [dict get $results pins] {
                if {[dict exists $entry max_capacitance]} {
                    set most [dict get $entry max_capacitance]
                    if {[dict exists $outputs $pin]} {
                        set most [expr {min($most, [dict get $outputs $pin])}]
                    }
                    dict set outputs $pin $most
                }
            }
        }
        foreach corner $corners {
            dict for {pin most} $outputs {
                dict set all $cell $corner pins $pin max_capacitance $most
            }
        }
    }

    foreach corner $corners {
        set results {}
        dict for {cell entry} $all {
            lappend results [dict get $entry $corner]
        }
        set name tidalclock_$corner
        set text [tidal::liberty::library $name $results]
        tidal::write_file [tidal::path build lib $name.lib] $text
        puts "wrote build/lib/$name.lib"
    }
    # the Verilog timing is the typical corner's
    set typical [expr {"tt" in $corners ? "tt" : [lindex $corners 0]}]
    foreach cell $cells {
        set text [tidal::verilog::module [dict get $all $cell $typical]]
        tidal::write_file [tidal::path build verilog $cell.v] $text
        puts "wrote build/verilog/$cell.v"
    }
}

# Every cell that has results at all the corners goes into the Liberty, so
# characterising one cell keeps the others that were done before.
proc tidal::char::library_cells {corners cells} {
    set found {}
    foreach cell [tidal::drawn_cells] {
        set complete 1
        foreach corner $corners {
            if {![file exists [tidal::path build char $cell $corner results.tcl]]} {
                set complete 0
            }
        }
        if {$cell in $cells || $complete} {
            lappend found $cell
        }
    }
    return $found
}

proc tidal::char::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count]} {
        return 1
    }
    return $count
}

proc tidal::char::run_workers {jobs most record} {
    variable running
    variable failures
    set running 0
    set failures {}
    set queue $jobs
    while {[llength $queue] > 0 || $running > 0} {
        while {[llength $queue] > 0 && $running < $most} {
            set queue [lassign $queue job]
            lassign $job cell corner
            set command [list [info nameofexecutable] [tidal::path tidal.tcl] char -worker -corner $corner \
                -record $record $cell]
            set channel [open "|$command 2>@1" r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list tidal::char::worker_output $channel $cell $corner]
            incr running
        }
        vwait tidal::char::running
    }
    if {[llength $failures] > 0} {
        tidal::fail "char failed for [join $failures {, }]"
    }
}

proc tidal::char::worker_output {channel cell corner} {
    variable running
    variable failures
    while {[gets $channel line] >= 0} {
        puts "$cell $corner: $line"
    }
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel}]} {
        lappend failures "$cell at $corner"
    }
    incr running -1
}

# corners come from the locked limits file
proc tidal::char::corner {name} {
    variable limits
    set parsed [tidal::library::toml [tidal::path $limits]]
    foreach corner [tidal::library::tables $parsed corner] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    tidal::fail "corner '$name' is not in $limits"
}

# recipe

proc tidal::char::recipe {cell} {
    variable recipe_keys
    variable kinds
    set file [tidal::path cells $cell $cell.char.tcl]
    if {![file exists $file]} {
        tidal::fail "$cell has no recipe (cells/$cell/$cell.char.tcl)"
    }
    return [parse_recipe [tidal::read_file $file] $cell]
}

proc tidal::char::parse_recipe {text cell} {
    variable recipe_keys
    variable kinds
    set lines {}
    foreach line [split $text \n] {
        if {![string match #* [string trim $line]]} {
            lappend lines $line
        }
    }
    set body [join $lines \n]
    if {[catch {dict size $body}]} {
        tidal::fail "the recipe of $cell is not a list of keys and values"
    }
    foreach key [dict keys $body] {
        if {![dict exists $recipe_keys $key]} {
            tidal::fail "the recipe of $cell has an unknown key '$key'"
        }
    }
    dict for {key numeric} $recipe_keys {
        if {![dict exists $body $key]} {
            tidal::fail "the recipe of $cell has no $key"
        }
        if {$numeric} {
            foreach value [dict get $body $key] {
                if {![string is double -strict $value] || $value <= 0} {
                    tidal::fail "the recipe of $cell has '$value' in $key, which is no positive number"
                }
            }
        }
    }
    if {[dict get $body kind] ni $kinds} {
        tidal::fail "$cell is of kind '[dict get $body kind]', which char does not characterise yet"
    }
    foreach {key count} {slews 7 loads 7 constraint_slews 4 pulse_slews 2} {
        if {[llength [dict get $body $key]] != $count} {
            tidal::fail "the recipe of $cell has [llength [dict get $body $key]] $key, the tables take $count"
        }
        set previous 0
        foreach value [dict get $body $key] {
            if {$value <= $previous} {
                tidal::fail "the recipe of $cell has $key that do not rise: [dict get $body $key]"
            }
            set previous $value
        }
    }
    foreach key {resolution_ps fraction first_step_ps most_steps pushout glitch guess_ps} {
        if {![dict exists $body search $key] || ![string is double -strict [dict get $body search $key]]} {
            tidal::fail "the recipe of $cell has no number for search $key"
        }
    }
    set steps [dict get $body search most_steps]
    if {![string is integer -strict $steps] || $steps < 1} {
        tidal::fail "the recipe of $cell has '$steps' for search most_steps, which is no count"
    }
    foreach key {base_ns per_pf_ns} {
        if {![dict exists $body settle $key] || ![string is double -strict [dict get $body settle $key]]} {
            tidal::fail "the recipe of $cell has no number for settle $key"
        }
    }
    foreach key {nodes kit_nodes} {
        if {[catch {dict get [dict get $body leakage] $key} nodes] || [catch {dict size $nodes}] || [dict size $nodes] == 0} {
            tidal::fail "the recipe of $cell has no leakage $key, the storage nets and the levels they take"
        }
    }
    return $body
}

# The most transients that a recipe can take at one corner: every table
# point, two edges of D with GATE low at each slew, and for each constraint
# and pulse point its reference run and the longest search that the recipe
# allows.
proc tidal::char::transient_budget {recipe} {
    set steps [dict get $recipe search most_steps]
    set tables [expr {[llength [dict get $recipe slews]] * [llength [dict get $recipe loads]]}]
    set quiet [expr {2 * [llength [dict get $recipe slews]]}]
    set constraint_points [expr {[llength [dict get $recipe constraint_slews]] ** 2}]
    return [expr {$tables + $quiet + $constraint_points * (1 + $steps) + (1 + $steps)}]
}

proc tidal::char::netlist {cell} {
    set file [tidal::path build extracted $cell.spice]
    if {![file exists $file]} {
        tidal::fail "$cell has no extracted netlist; run 'signoff extract signoff/central.toml $cell' first"
    }
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s" [tidal::read_file $file]]} {
        tidal::fail "build/extracted/$cell.spice holds no .subckt $cell"
    }
    return $file
}

proc tidal::char::lef_area {cell} {
    set file [tidal::path build lef $cell.lef]
    if {![file exists $file]} {
        tidal::fail "$cell has no LEF in build/lef; run 'tclsh tidal.tcl build $cell' first"
    }
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} [tidal::read_file $file] - width height]} {
        tidal::fail "build/lef/$cell.lef has no SIZE"
    }
    return [format %.4f [expr {$width * $height}]]
}

# input waveforms

# Straight ramps, each given by the time of its 50 % point and its 20 % to
# 80 % slew, added up and clipped to the rails. A pulse narrower than its
# ramps so never reaches the rail: it stands at width / ramp of the swing.
# Returns the PWL pairs of the source.
proc tidal::char::pwl {initial edges low high stop} {
    variable ramp_share
    set times [list 0.0 $stop]
    foreach edge $edges {
        lassign $edge time slew
        set ramp [expr {$slew / $ramp_share}]
        lappend times [expr {$time - $ramp / 2}] [expr {$time + $ramp / 2}]
    }
    # times one femtosecond apart are one point, so that no two are written equal
    set times [lsort -real -unique [lmap time $times {expr {round($time * 1e15) / 1e15}}]]
    set pairs {}
    foreach time $times {
        if {$time < 0} {
            tidal::fail "an input edge starts before time zero"
        }
        set level $initial
        set sign [expr {$initial ? -1 : 1}]
        foreach edge $edges {
            lassign $edge edge_time slew
            set ramp [expr {$slew / $ramp_share}]
            set share [expr {min(1.0, max(0.0, ($time - $edge_time) / $ramp + 0.5))}]
            set level [expr {$level + $sign * $share}]
            set sign [expr {-$sign}]
        }
        set level [expr {min(1.0, max(0.0, $level))}]
        lappend pairs [format %.9e $time] [format %.6g [expr {$low + $level * ($high - $low)}]]
    }
    return $pairs
}

# The edges of one pin, in order, from a list of events {time pin slew}.
proc tidal::char::edges_of {events pin} {
    set found {}
    foreach event [lsort -real -index 0 $events] {
        lassign $event time name slew
        if {$name eq $pin} {
            lappend found [list $time $slew]
        }
    }
    return $found
}

# deck and session

proc tidal::char::models {corner} {
    set folder [tidal::pdk libs.tech ngspice models]
    set process [dict get $corner process]
    set diode [expr {$process in {ss ff} ? "dio_$process" : "dio_tt"}]
    return [list \
        ".lib [file join $folder cornerMOSlv.lib] mos_$process" \
        ".lib [file join $folder cornerRES.lib] res_typ" \
        ".lib [file join $folder cornerCAP.lib] cap_typ" \
        ".lib [file join $folder cornerDIO.lib] $diode"]
}

proc tidal::char::deck {cell recipe corner netlist} {
    set vdd [dict get $corner vdd]
    set lines [list "* $cell characterisation at [dict get $corner name]"]
    lappend lines {*}[models $corner]
    lappend lines ".temp [dict get $corner temp]" ".param vdd=$vdd" ".param load=1f"
    lappend lines ".include $netlist"
    set ports {}
    foreach {pin direction} [dict get $recipe pins] {
        lappend ports [string tolower $pin]
    }
    lappend lines "xdut [join $ports] vdd vss $cell" "vvdd vdd 0 {vdd}" "vvss vss 0 0"
    foreach {pin direction} [dict get $recipe pins] {
        set node [string tolower $pin]
        if {$direction eq "input"} {
            lappend lines "v$node $node 0 pwl(0 0 1 0)"
        } else {
            lappend lines "cload_$node $node 0 {load}"
        }
    }
    lappend lines $tidal::char::transient_options
    lappend lines .end
    return "[join $lines \n]\n"
}

proc tidal::char::spiceinit {} {
    set lines {"set num_threads=1" "set ng_nomodcheck" "set norefvalue"}
    foreach osdi [lsort [glob -nocomplain [tidal::pdk libs.tech ngspice osdi *.osdi]]] {
        lappend lines "osdi '$osdi'"
    }
    return "[join $lines \n]\n"
}

# A session is a dict: channel, log channel, count of transients.
proc tidal::char::open_session {dir deck} {
    set here [pwd]
    cd $dir
    try {
        set channel [open "|ngspice -p [file tail $deck] 2>@1" r+]
    } finally {
        cd $here
    }
    fconfigure $channel -buffering line
    set log [open [file join $dir session.log] w]
    # the commands alone, so that ngspice -p DECK < commands.txt replays the run
    set script [open [file join $dir commands.txt] w]
    set session [dict create channel $channel log $log script $script transients 0 seconds 0.0 dir $dir]
    set output [send session [list "echo ready"]]
    if {[set line [solver_error $output]] ne ""} {
        close_session session
        tidal::fail "ngspice could not load [file tail $deck]: '$line' (see [file join $dir session.log])"
    }
    return $session
}

# Sends commands and returns what ngspice printed for them. A session that
# ends before the marker is a truncated run.
proc tidal::char::send {sessionName commands} {
    upvar 1 $sessionName session
    set channel [dict get $session channel]
    set log [dict get $session log]
    try {
        foreach command $commands {
            puts $channel $command
            puts $log "> $command"
            puts [dict get $session script] $command
        }
        puts $channel "echo @@end"
    } trap POSIX {message} {
        flush $log
        return -code error -errorcode {TIDAL TRUNCATED} "ngspice is gone ($message)"
    }
    set output {}
    while {1} {
        if {[gets $channel line] < 0} {
            if {[eof $channel]} {
                flush $log
                return -code error -errorcode {TIDAL TRUNCATED} "ngspice stopped before it answered"
            }
            continue
        }
        puts $log $line
        if {$line eq "@@end"} {
            break
        }
        lappend output $line
    }
    return [join $output \n]
}

proc tidal::char::close_session {sessionName} {
    upvar 1 $sessionName session
    set channel [dict get $session channel]
    catch {puts $channel quit; flush $channel}
    catch {read $channel}
    catch {close $channel}
    close [dict get $session log]
    close [dict get $session script]
}

# Runs one transient with the given sources and load, and the measurements
# (a list of {name command}), and returns the point's values. Errors of the
# solver stop char; the reader judges the values. largest, when given, is
# the longest step in s.
proc tidal::char::transient {sessionName point sources load stop measures {optional {}} {largest {}}} {
    upvar 1 $sessionName session
    set commands [list "alterparam load=${load}p" reset]
    dict for {source pairs} $sources {
        lappend commands "alter @$source\[pwl\] = \[ [join $pairs] \]"
    }
    set step [expr {$stop / 200.0}]
    if {$largest eq ""} {
        lappend commands "tran [format %.4g $step] [format %.6e $stop]"
    } else {
        lappend commands "tran [format %.4g $step] [format %.6e $stop] 0 $largest"
    }
    foreach name $optional {
        lappend commands "let $name = -1"
    }
    set line "echo point $point"
    foreach measure $measures {
        lassign $measure name command offset
        lappend commands "meas tran $name $command"
        # a time is printed against its own origin, so that no digit is lost
        if {$offset ne ""} {
            lappend commands "let $name = $name - $offset"
        }
        append line " $name=\$&$name"
    }
    append line " end"
    lappend commands $line "destroy all"
    set started [clock milliseconds]
    try {
        set output [send session $commands]
    } trap {TIDAL TRUNCATED} {message} {
        tidal::fail "point $point: $message (see [file join [dict get $session dir] session.log])"
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    dict incr session transients
    dict set session seconds [expr {[dict get $session seconds] + $seconds}]
    puts [dict get $session log] "# point $point took $seconds s"
    if {[set line [solver_error $output]] ne ""} {
        tidal::fail "point $point: ngspice says '$line' (see [file join [dict get $session dir] session.log])"
    }
    return [read_point $output $point [lmap measure $measures {lindex $measure 0}]]
}

# The first line of ngspice's output that voids a run, or nothing. A failed
# measurement is left to the reader, which refuses a missing value unless the
# search expected it.
proc tidal::char::solver_error {output} {
    foreach line [split $output \n] {
        set line [string trim $line]
        if {[regexp -nocase {no such (device|vector|variable)} $line]} {
            return $line
        }
        if {[regexp -nocase {meas(ure)?\M} $line]} {
            continue
        }
        if {[regexp -nocase {^(error|fatal)\M|non-increasing|timestep too small|simulation\(s\) aborted|singular matrix|no circuit loaded|aren't any circuits|unknown parameter|could not find|unable to open} $line]} {
            return $line
        }
    }
    return ""
}

# A point is taken only when its line is there once, whole (it ends with the
# word end), and every expected value on it is a number.
proc tidal::char::read_point {text point names} {
    set lines [regexp -all -inline -line "^point [string map {. \\.} $point] .*$" $text]
    if {[llength $lines] == 0} {
        tidal::fail "point $point: no line of measurements"
    }
    if {[llength $lines] > 1} {
        tidal::fail "point $point: more than one line of measurements"
    }
    set words [split [string trim [lindex $lines 0]]]
    if {[lindex $words end] ne "end"} {
        tidal::fail "point $point: the line of measurements is cut short"
    }
    set values [dict create]
    foreach word [lrange $words 2 end-1] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.*)$} $word - name value]} {
            tidal::fail "point $point: cannot read '$word'"
        }
        dict set values $name $value
    }
    tidal::spice::numbers $values $names "point $point"
    if {[dict size $values] != [llength $names]} {
        tidal::fail "point $point: the line holds [dict size $values] values, [llength $names] were asked for"
    }
    return $values
}

# measurements

proc tidal::char::direction {edge} {
    return [expr {$edge ? "rise" : "fall"}]
}

proc tidal::char::measure_delay {name input input_edge output output_edge from vdd} {
    set half [format %.6g [expr {$vdd / 2}]]
    return [list $name "trig v($input) val=$half td=[format %.6e $from] [direction $input_edge]=1 targ v($output) val=$half td=[format %.6e $from] [direction $output_edge]=1"]
}

# the time at which an output crosses half the swing after a nominal edge
# time, -1 less that time when it never does
proc tidal::char::measure_crossing {name output edge from origin vdd} {
    set half [format %.6g [expr {$vdd / 2}]]
    return [list $name "when v($output)=$half td=[format %.6e $from] [direction $edge]=1" [format %.9e $origin]]
}

proc tidal::char::measure_slew {name output edge from vdd} {
    set low [format %.6g [expr {0.2 * $vdd}]]
    set high [format %.6g [expr {0.8 * $vdd}]]
    lassign [expr {$edge ? [list $low $high] : [list $high $low]}] first second
    return [list $name "trig v($output) val=$first td=[format %.6e $from] [direction $edge]=1 targ v($output) val=$second td=[format %.6e $from] [direction $edge]=1"]
}

proc tidal::char::measure_integral {name signal from to} {
    return [list $name "integ $signal from=[format %.6e $from] to=[format %.6e $to]"]
}

proc tidal::char::measure_at {name signal time} {
    return [list $name "find $signal at=[format %.6e $time]"]
}

proc tidal::char::measure_extreme {name kind signal from to} {
    return [list $name "$kind $signal from=[format %.6e $from] to=[format %.6e $to]"]
}

# criteria

# A setup case works when Q ends at the new value and its D to Q delay is at
# most the pushout over the settled delay. When Q ends wrong, its level alone
# decides, whatever crossing the delay found.
proc tidal::char::setup_works {final_share delay settled pushout point} {
    if {$final_share < 0.9} {
        return 0
    }
    if {$delay < 0} {
        tidal::fail "point $point: Q ends at the new value but its delay was not measured"
    }
    return [expr {$delay <= (1.0 + $pushout) * $settled}]
}

# A hold case works when Q ends at the stored value and never moves away from
# it by more than the glitch share of the swing.
proc tidal::char::hold_works {final_share glitch_share glitch} {
    return [expr {$final_share >= 0.9 && $glitch_share <= $glitch}]
}

# share of the swing towards a level: 1 at the level, 0 at the other rail
proc tidal::char::share {volts level vdd} {
    return [expr {$level ? $volts / $vdd : 1.0 - $volts / $vdd}]
}

# bisection

# A search looks for the least passing value. It holds the bracket ends that
# are known, and gives the next value to try until the bracket is narrow
# enough; larger values pass.
proc tidal::char::search_new {guess step resolution fraction most} {
    return [dict create guess $guess step $step resolution $resolution fraction $fraction \
        most $most pass {} fail {} tries 0 next $guess]
}

proc tidal::char::search_done {search} {
    set pass [dict get $search pass]
    set fail [dict get $search fail]
    if {$pass eq "" || $fail eq ""} {
        return 0
    }
    set width [expr {$pass - $fail}]
    set wanted [expr {max([dict get $search resolution], [dict get $search fraction] * abs($pass))}]
    return [expr {$width <= $wanted}]
}

proc tidal::char::search_step {search works} {
    set value [dict get $search next]
    dict incr search tries
    if {$works} {
        dict set search pass $value
    } else {
        dict set search fail $value
    }
    set pass [dict get $search pass]
    set fail [dict get $search fail]
    set step [dict get $search step]
    if {$pass eq ""} {
        dict set search next [expr {$value + $step}]
        dict set search step [expr {2 * $step}]
    } elseif {$fail eq ""} {
        dict set search next [expr {$value - $step}]
        dict set search step [expr {2 * $step}]
    } else {
        dict set search next [expr {($pass + $fail) / 2.0}]
    }
    return $search
}

# a search with the recipe's step and limits
proc tidal::char::search_for {recipe start} {
    set search [dict get $recipe search]
    set step [expr {max([dict get $search first_step_ps] / 1000.0, 0.1 * abs($start))}]
    return [search_new $start $step [expr {[dict get $search resolution_ps] / 1000.0}] \
        [dict get $search fraction] [dict get $search most_steps]]
}

# Steps several searches together, one transient a round, until every
# bracket is narrow enough. trial is a command that is given the session,
# the round and the value to try for each search, and returns whether each
# case worked; a search that is done keeps its passing value. Returns the
# passing values.
proc tidal::char::search_together {sessionName point searches trial} {
    upvar 1 $sessionName session
    set names [dict keys $searches]
    set most [dict get [lindex [dict values $searches] 0] most]
    set round 0
    while {1} {
        set open [lmap name $names {expr {[search_done [dict get $searches $name]] ? [continue] : $name}}]
        if {[llength $open] == 0} {
            break
        }
        incr round
        if {$round > $most} {
            tidal::fail "point $point: [join $open {, }] did not converge in $most steps"
        }
        set values [dict create]
        foreach name $names {
            dict set values $name [dict get $searches $name [expr {$name in $open ? "next" : "pass"}]]
        }
        set verdict [{*}$trial session $round $values]
        foreach name $open {
            dict set searches $name [search_step [dict get $searches $name] [dict get $verdict $name]]
        }
    }
    return [dict map {name search} $searches {dict get $search pass}]
}

# worker, one cell at one corner in one ngspice session

proc tidal::char::worker {cell corner_name record} {
    set corner [corner $corner_name]
    set recipe [recipe $cell]
    set netlist [netlist $cell]
    set dir [tidal::workdir char $cell $corner_name]
    set deck [file join $dir $cell.sp]
    tidal::write_file $deck [deck $cell $recipe $corner $netlist]
    tidal::write_file [file join $dir .spiceinit] [spiceinit]

    set session [open_session $dir $deck]
    try {
        set results [dict create cell $cell corner [dict create name $corner_name \
                process [dict get $corner process] vdd [dict get $corner vdd] temp [dict get $corner temp]]]
        dict set results command "tclsh tidal.tcl char -corner [expr {$record eq "" ? $corner_name : $record}] $cell"
        dict set results area [lef_area $cell]
        foreach key {slews loads constraint_slews pulse_slews} {
            dict set results $key [dict get $recipe $key]
        }
        set results [[dict get $recipe kind]_tables session $recipe $corner $results]
        set results [[dict get $recipe kind]_constraints session $recipe $corner $results]
        set results [[dict get $recipe kind]_pulses session $recipe $corner $results]
    } finally {
        close_session session
    }
    dict set results leakage [tidal::leak::entries $cell $recipe $corner $netlist [file join $dir leakage]]
    set transients [dict get $session transients]
    set seconds [format %.1f [dict get $session seconds]]
    dict set results transients $transients
    dict set results seconds $seconds
    if {$transients > [transient_budget $recipe]} {
        tidal::fail "$cell at $corner_name took $transients transients, more than its recipe allows"
    }
    tidal::write_file [file join $dir results.tcl] "$results\n"
    puts "$transients transients in $seconds s"
}

proc tidal::char::load_results {cell corner} {
    set file [tidal::path build char $cell $corner results.tcl]
    if {![file exists $file]} {
        tidal::fail "$cell has no results at $corner"
    }
    set results [string trim [tidal::read_file $file]]
    if {[catch {dict size $results}]} {
        tidal::fail "build/char/$cell/$corner/results.tcl is garbled"
    }
    return $results
}

# time for an edge of the given slew to finish and the output to settle at a load
proc tidal::char::spacing {recipe slew load} {
    variable ramp_share
    set settle [dict get $recipe settle]
    return [expr {$slew / $ramp_share + [dict get $settle base_ns] + [dict get $settle per_pf_ns] * $load}]
}

proc tidal::char::sources {recipe events stop vdd initial} {
    set sources [dict create]
    foreach {pin direction} [dict get $recipe pins] {
        if {$direction ne "input"} {
            continue
        }
        set seconds {}
        foreach edge [edges_of $events $pin] {
            lassign $edge time slew
            lappend seconds [list [expr {$time * 1e-9}] [expr {$slew * 1e-9}]]
        }
        dict set sources v[string tolower $pin] [pwl [dict get $initial $pin] $seconds 0 $vdd [expr {$stop * 1e-9}]]
    }
    return $sources
}

# The output's max_capacitance: the largest load at which no output slew of
# any delay arc, at any input slew, passes the last slew of the index, and
# never more than the recipe asks. A slew between two loads is read on the
# straight line between them.
proc tidal::char::max_capacitance {timing loads limit most} {
    set found $most
    foreach arc $timing {
        foreach table {rise_transition fall_transition} {
            if {![dict exists $arc tables $table]} {
                continue
            }
            foreach row [dict get $arc tables $table] {
                if {[lindex $row 0] > $limit} {
                    tidal::fail "the output slew is [lindex $row 0] ns at the lightest load, past the index's $limit ns"
                }
                for {set k 1} {$k < [llength $loads]} {incr k} {
                    set low [lindex $row $k-1]
                    set high [lindex $row $k]
                    if {$high > $limit} {
                        set left [lindex $loads $k-1]
                        set right [lindex $loads $k]
                        set load [expr {$left + ($right - $left) * ($limit - $low) / ($high - $low)}]
                        set found [expr {min($found, $load)}]
                        break
                    }
                }
            }
        }
    }
    return [format %.4g $found]
}
