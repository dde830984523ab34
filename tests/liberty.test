source [file join [file dirname [info script]] common.tcl]

set latch [tidal::read_file [case_file results_latch_tt.tcl]]
set slow [tidal::read_file [case_file results_latch_ss.tcl]]
set scratch [makeDirectory liberty]

# the latch as a flip-flop on PC, to give the ff group a second cell
proc flop {results} {
    set results [string map {GATE PC _falling _rising} $results]
    dict set results cell tidal_erff_2
    dict set results command {tclsh tidal.tcl char -corner tt tidal_erff_2}
    dict set results storage {kind ff clocked_on PC next_state D}
    dict set results timing [lmap arc [dict get $results timing] {
        if {[dict get $arc type] eq "combinational"} continue
        set arc
    }]
    dict set results power [lmap power [dict get $results power] {
        if {[dict get $power related] eq "D"} continue
        set power
    }]
    dict set results leakage {{"!D&!PC" 512.4} {"D&!PC" 498.1} {"!D&PC" 530.0} {"D&PC" 541.7}}
    return $results
}

proc written {name text} {
    set file [file join $::scratch $name]
    tidal::write_file $file $text
    return $file
}

proc messages {output} {
    return [regexp -all -nocase -line {warning|error} $output]
}

# OpenSTA reads the library and reports the arcs of one cell (LIBRARY/CELL)
proc sta_read {file cell} {
    set script [written [file rootname [file tail $file]].sta \
        "read_liberty $file\nreport_lib_cell $cell\n"]
    lassign [tool sta -no_init -no_splash -exit $script] status output
    set arcs [regexp -all -inline -line {^  \S.*$} $output]
    set arcs [lsearch -all -inline -not -glob $arcs {*->*}]
    return [list $status [messages $output] [lmap arc $arcs {string trim $arc}]]
}

proc yosys_read {file} {
    lassign [tool yosys -q -p "read_liberty -lib $file"] quiet_status quiet
    lassign [tool yosys -p "read_liberty -lib $file"] status output
    return [list $quiet_status $quiet $status [messages $output]]
}

# Tables of a Liberty text by pin, related pin, group and table name. The
# group is the timing type, or internal_power.
proc liberty_tables {text} {
    set tables [dict create]
    set name ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^pin \((\S+)\)} $line - pin]} {
            set related ""
        } elseif {[regexp {^(timing|internal_power) \(\)} $line - type]} {
            set related ""
        } elseif {[regexp {^related_pin : "(\S+)";} $line - related]} {
        } elseif {[regexp {^timing_type : (\S+);} $line - type]} {
        } elseif {[regexp {^(\w+) \(\w+\) \{$} $line - name]} {
            set rows {}
        } elseif {$name ne "" && [regexp {^values \("(.*)"\);$} $line - row]} {
            dict set tables [list $pin $related $type $name] [string map {, ""} $row]
            set name ""
        } elseif {$name ne "" && [regexp {^"(.*)"} $line - row]} {
            lappend rows [string map {, ""} $row]
        } elseif {$name ne "" && $line eq ");"} {
            dict set tables [list $pin $related $type $name] $rows
            set name ""
        }
    }
    return $tables
}

proc near {value expected} {
    return [expr {abs($value - $expected) <= 1e-6}]
}

set text [tidal::liberty::library tidalclock_tt [list $latch]]
set tables [liberty_tables $text]
set model [tidal::verilog::module $latch]

# readers

test liberty-1 {OpenSTA reads the typical library with no message} -body {
    sta_read [written tidalclock_tt.lib $text] tidalclock_tt/tidal_dlhq_ll_1
} -result {0 0 {setup hold width {Latch D to Q} {Latch En to Q}}}

test liberty-2 {OpenSTA reads the slow library with no message} -body {
    sta_read [written tidalclock_ss.lib [tidal::liberty::library tidalclock_ss [list $slow]]] tidalclock_ss/tidal_dlhq_ll_1
} -result {0 0 {setup hold width {Latch D to Q} {Latch En to Q}}}

test liberty-3 {Yosys reads the typical library with no message} -body {
    yosys_read [file join $scratch tidalclock_tt.lib]
} -result {0 {} 0 0}

test liberty-4 {a library of a latch and a flip-flop with leakage reads in both tools} -body {
    set file [written two_cells.lib [tidal::liberty::library tidalclock_tt [list $latch [flop $latch]]]]
    list [sta_read $file tidalclock_tt/tidal_erff_2] [yosys_read $file]
} -result {{0 0 {setup hold width {Reg Clk to Q}}} {0 {} 0 0}}

# contents

test liberty-5 {the first line says which command wrote the library} -body {
    lindex [split $text \n] 0
} -result {/* written by tclsh tidal.tcl char -corner tt,ss tidal_dlhq_ll_1 */}

test liberty-6 {cells from separate runs each name their command} -body {
    set two [tidal::liberty::library tidalclock_tt [list $latch [flop $latch] [dict replace [flop $latch] cell tidal_erff_4]]]
    list {*}[lrange [split $two \n] 0 1] [regexp -all {written by} $two]
} -result {{/* written by tclsh tidal.tcl char -corner tt,ss tidal_dlhq_ll_1 */} {/* written by tclsh tidal.tcl char -corner tt tidal_erff_2 */} 2}

test liberty-7 {the area, corner and latch group are written} -body {
    list [regexp -all -inline {area : [^;]+;} $text] \
        [regexp -all -inline {nom_(?:temperature|voltage) : [^;]+;} $text] \
        [regexp {latch \(IQ,IQN\) \{\s+data_in : "D";\s+enable : "GATE";\s+\}} $text]
} -result {{{area : 29.0304;}} {{nom_temperature : 25;} {nom_voltage : 1.2;}} 1}

test liberty-8 {a delay table keeps its rows and the entry of the third slew and second load} -body {
    set rise [dict get $tables {Q D combinational cell_rise}]
    list [llength $rise] [lsort -unique [lmap row $rise {llength $row}]] [lindex $rise 2 1]
} -result {7 7 0.22191}

test liberty-9 {constraint and pulse tables sit under the constrained pin} -body {
    lsort -unique [lmap key [dict keys $tables] {
        lassign $key pin related type
        if {$type eq "internal_power"} continue
        list $pin $related $type
    }]
} -result {{D GATE hold_falling} {D GATE setup_falling} {GATE GATE min_pulse_width} {Q D combinational} {Q GATE rising_edge}}

test liberty-10 {passive power is a list over the slews with its state} -body {
    list [llength [dict get $tables {D {} internal_power rise_power}]] \
        [regexp {pin \(D\).*internal_power \(\) \{\s+when : "!GATE";} $text]
} -result {7 1}

test liberty-11 {without leakage no leakage group is written} -body {
    regexp -all {leakage_power \(\)|\mcell_leakage_power :} $text
} -result 0

test liberty-12 {leakage is written by state, with the mean as the cell's} -body {
    set cell [tidal::liberty::cell [flop $latch]]
    list [regexp -all -inline {cell_leakage_power : [^;]+;} $cell] [regexp -all {leakage_power \(\)} $cell] \
        [regexp {leakage_power \(\) \{\s+value : 512.4;\s+when : "!D&!PC";} $cell]
} -result {{{cell_leakage_power : 520.55;}} 4 1}

# refusals

test liberty-13 {a table missing a row fails} -body {
    set broken $latch
    set arc [lindex [dict get $broken timing] 0]
    dict set arc tables cell_rise [lrange [dict get $arc tables cell_rise] 0 end-1]
    dict set broken timing [lreplace [dict get $broken timing] 0 0 $arc]
    fails {tidal::liberty::library tidalclock_tt [list $broken]}
} -result {fails: tidal_dlhq_ll_1 Q from D (combinational) cell_rise has 6 rows, not 7}

test liberty-14 {a row one value short fails} -body {
    set broken $latch
    set arc [lindex [dict get $broken timing] 2]
    dict set arc tables rise_constraint [lreplace [dict get $arc tables rise_constraint] 1 1 {0.1 0.2}]
    dict set broken timing [lreplace [dict get $broken timing] 2 2 $arc]
    fails {tidal::liberty::library tidalclock_tt [list $broken]}
} -result {fails: tidal_dlhq_ll_1 D from GATE (setup_falling) rise_constraint has a row of 2 values, not 3}

test liberty-15 {a value that is not a number fails} -body {
    set broken $latch
    set arc [lindex [dict get $broken timing] 1]
    set rows [dict get $arc tables cell_fall]
    lset rows 4 3 fast
    dict set arc tables cell_fall $rows
    dict set broken timing [lreplace [dict get $broken timing] 1 1 $arc]
    fails {tidal::liberty::library tidalclock_tt [list $broken]}
} -result {fails: tidal_dlhq_ll_1 Q from GATE (rising_edge) cell_fall has 'fast', which is not a number}

test liberty-16 {a passive power value that is NaN fails} -body {
    set broken $latch
    set power [lindex [dict get $broken power] 2]
    set values [dict get $power tables fall_power]
    lset values 0 NaN
    dict set power tables fall_power $values
    dict set broken power [lreplace [dict get $broken power] 2 2 $power]
    fails {tidal::liberty::library tidalclock_tt [list $broken]}
} -result {fails: tidal_dlhq_ll_1 D power fall_power has 'NaN', which is not a number}

test liberty-17 {an empty results list fails} -body {
    fails {tidal::liberty::library tidalclock_tt {}}
} -result {fails: no cells to write into tidalclock_tt}

test liberty-18 {cells at two corners fail} -body {
    fails {tidal::liberty::library tidalclock_tt [list $latch [dict replace $slow cell tidal_dllq_ll_1]]}
} -result {fails: tidal_dllq_ll_1 has the corner 'ss ss 1.08 125', tidal_dlhq_ll_1 has 'tt tt 1.2 25'}

test liberty-19 {a cell given twice fails} -body {
    fails {tidal::liberty::library tidalclock_tt [list $latch $latch]}
} -result {fails: tidal_dlhq_ll_1 is given twice for tidalclock_tt}

test liberty-20 {an unknown table name fails} -body {
    set broken $latch
    set arc [lindex [dict get $broken timing] 4]
    dict set arc tables rise_width {0.1 0.2}
    dict set broken timing [lreplace [dict get $broken timing] 4 4 $arc]
    fails {tidal::liberty::library tidalclock_tt [list $broken]}
} -result {fails: tidal_dlhq_ll_1 GATE from GATE (min_pulse_width) has an unknown table rise_width}

test liberty-21 {results without their timing, a corner without vdd and a corner that is no dict each fail} -body {
    set found {}
    set broken $latch
    dict unset broken timing
    lappend found [fails {tidal::liberty::library tidalclock_tt [list $broken]}]
    set broken $latch
    dict unset broken corner vdd
    lappend found [fails {tidal::liberty::library tidalclock_tt [list $broken]}]
    set broken $latch
    dict set broken corner "tt \{"
    lappend found [fails {tidal::liberty::library tidalclock_tt [list $broken]}]
} -result {{fails: the result set of tidal_dlhq_ll_1 has no timing} {fails: the corner of tidal_dlhq_ll_1 has no vdd} {fails: the corner of tidal_dlhq_ll_1 has no name}}

test liberty-22 {an arc without its tables and a power entry without its when fail} -body {
    set found {}
    set broken $latch
    set arc [lindex [dict get $broken timing] 0]
    dict unset arc tables
    dict set broken timing [lreplace [dict get $broken timing] 0 0 $arc]
    lappend found [fails {tidal::liberty::library tidalclock_tt [list $broken]}]
    set broken $latch
    set power [lindex [dict get $broken power] 0]
    dict unset power when
    dict set broken power [lreplace [dict get $broken power] 0 0 $power]
    lappend found [fails {tidal::liberty::library tidalclock_tt [list $broken]}]
} -result {{fails: a timing arc of tidal_dlhq_ll_1 has no tables} {fails: a power entry of tidal_dlhq_ll_1 has no when}}

test liberty-23 {the errors carry the TIDAL code} -body {
    tidal::liberty::library tidalclock_tt {}
} -returnCodes error -errorCode TIDAL -result {no cells to write into tidalclock_tt}

# reading

test liberty-24 {a written library reads back with its leakage entries} -body {
    set top [tidal::liberty::parse [tidal::liberty::library tidalclock_tt [list [flop $latch]]] written]
    set cell [lindex [tidal::liberty::groups $top cell] 0]
    list [dict get $top args] [tidal::liberty::attribute $top nom_voltage top] [dict get $cell args] \
        [lmap entry [tidal::liberty::groups $cell leakage_power] {tidal::liberty::attribute $entry when entry}]
} -result {tidalclock_tt 1.2 tidal_erff_2 {!D&!PC D&!PC !D&PC D&PC}}

test liberty-25 {garbled Liberty text fails with its line} -body {
    lmap text {
        "library (x) \{\n  a : 1;\n"
        "library (x) \{\n  a : 1\n\}\n"
        "library (x \{\n\}\n"
        "library (x) \{\n\}\nstray\n"
        "cell (x) \{\n\}\n"
        "library (x) \{\n  a : 1;\n  ~ : 2;\n\}\n"
        ""
    } {
        fails {tidal::liberty::parse $text case}
    }
} -result {{fails: case:1: group 'library' is not closed} {fails: case:2: attribute 'a' is not closed by ';'} {fails: case:1: the parentheses after 'library' do not close} {fails: case:3: text after the library group} {fails: case: no library group} {fails: case:3: cannot read '~ : 2;'} {fails: case: no library group}}

test liberty-26 {an attribute given twice or not at all fails} -body {
    set top [tidal::liberty::parse "library (x) \{\n  a : 1;\n  a : 2;\n\}\n" case]
    list [fails {tidal::liberty::attribute $top a top}] [fails {tidal::liberty::attribute $top b top}]
} -result {{fails: top has 2 entries of a} {fails: top has no b}}

# Verilog

test verilog-1 {the model says which command wrote it} -body {
    lrange [split $model \n] 0 1
} -result {{// written by tclsh tidal.tcl char -corner tt,ss tidal_dlhq_ll_1} {`timescale 1ns/1ps}}

test verilog-2 {iverilog compiles the model with no message} -body {
    set file [written tidal_dlhq_ll_1.v $model]
    tool iverilog -g2012 -o [file join $scratch model.vvp] $file
} -result {0 {}}

test verilog-3 {the model holds while GATE is low, starts at x and keeps its specify delay} -body {
    set bench [written bench.v {`timescale 1ns/1ps
module bench;
    reg D = 0, GATE = 0;
    wire Q;
    tidal_dlhq_ll_1 under_test (.D(D), .GATE(GATE), .Q(Q));
    initial begin
        #1 $write("%b", Q);
        GATE = 1; D = 1;
        #1 $write(" %b", Q);
        GATE = 0;
        #1 D = 0;
        #1 $write(" %b", Q);
        GATE = 1;
        #0.1 $write(" %b", Q);
        #1 $display(" %b", Q);
        $finish;
    end
endmodule
}]
    set program [file join $scratch bench.vvp]
    # iverilog warns that it skips the timing checks; the path delays are kept
    tool iverilog -g2012 -gspecify -o $program [file join $scratch tidal_dlhq_ll_1.v] $bench
    lindex [split [lindex [tool vvp -n $program] 1] \n] 0
} -result {x 1 1 1 0}

test verilog-4 {the D to Q delays are the Liberty entries of the third slew and second load} -body {
    regexp {\(D => Q\) = \((\S+), (\S+)\);} $model - rise fall
    list [tidal::verilog::position $latch] \
        [expr {$rise == [lindex [dict get $tables {Q D combinational cell_rise}] 2 1]}] \
        [expr {$fall == [lindex [dict get $tables {Q D combinational cell_fall}] 2 1]}] \
        [expr {$rise == [tidal::verilog::specify_value $latch Q D cell_rise]}]
} -result {{2 1} 1 1 1}

test verilog-5 {the GATE to Q delays come from the rising_edge arc} -body {
    regexp {\(posedge GATE => \(Q \+: D\)\) = \((\S+), (\S+)\);} $model - rise fall
    list [expr {$rise == [lindex [dict get $tables {Q GATE rising_edge cell_rise}] 2 1]}] \
        [expr {$fall == [lindex [dict get $tables {Q GATE rising_edge cell_fall}] 2 1]}]
} -result {1 1}

# 0.174 ns is halfway between the first two constraint slews, 0.0186 and 0.3294
test verilog-6 {setup and hold are the larger constraint at the specify slew on both pins} -body {
    regexp {\$setuphold\(negedge GATE, D, (\S+), (\S+)\);} $model - setup hold
    set expected {}
    foreach type {setup_falling hold_falling} {
        set values {}
        foreach table {rise_constraint fall_constraint} {
            set rows [dict get $tables [list D GATE $type $table]]
            lappend values [expr {([lindex $rows 0 0] + [lindex $rows 0 1] + [lindex $rows 1 0] + [lindex $rows 1 1]) / 4.0}]
        }
        lappend expected [tcl::mathfunc::max {*}$values]
    }
    list [near $setup [lindex $expected 0]] [near $hold [lindex $expected 1]]
} -result {1 1}

test verilog-7 {the high pulse width is interpolated over the pulse slews} -body {
    regexp {\$width\(posedge GATE, (\S+)\);} $model - width
    lassign [dict get $tables {GATE GATE min_pulse_width rise_constraint}] narrow wide
    near $width [expr {$narrow + ($wide - $narrow) * (0.174 - 0.0186) / (2.5074 - 0.0186)}]
} -result 1

test verilog-8 {a low pulse width is a negedge width check} -body {
    set results $latch
    set arc [lindex [dict get $results timing] 4]
    dict set arc tables fall_constraint {0.2 0.4}
    dict set results timing [lreplace [dict get $results timing] 4 4 $arc]
    regexp -all -inline {\$width\((\S+) GATE, } [tidal::verilog::module $results]
} -result {{$width(posedge GATE, } posedge {$width(negedge GATE, } negedge}

test verilog-9 {a flip-flop model captures on the clock edge} -body {
    set text [tidal::verilog::module [flop $latch]]
    list [regexp {always @\(posedge PC\)\s+IQ <= D;} $text] \
        [regexp {\(posedge PC => \(Q \+: D\)\)} $text] [regexp {\$setuphold\(posedge PC, D, } $text] \
        [lindex [tool iverilog -g2012 -o [file join $scratch flop.vvp] [written tidal_erff_2.v $text]] 0]
} -result {1 1 1 0}

test verilog-10 {slews without 0.174 ns fail} -body {
    set results $latch
    dict set results slews {0.0186 0.0966 0.18 0.3294 0.6408 1.263 2.5074}
    fails {tidal::verilog::module $results}
} -result {fails: the slews of tidal_dlhq_ll_1 do not hold 0.174 ns, which the specify delays are read at}

test verilog-11 {a delay the cell does not have fails} -body {
    fails {tidal::verilog::specify_value $latch Q D_N cell_rise}
} -result {fails: tidal_dlhq_ll_1 has no delay from D_N to Q}

test verilog-12 {one load fails, naming the two that the specify delays need, and two loads pass} -body {
    set results $latch
    dict set results loads {0.001}
    set one [fails {tidal::verilog::position $results}]
    dict set results loads {0.001 0.0234}
    list $one [tidal::verilog::position $results]
} -result {{fails: tidal_dlhq_ll_1 has fewer than 2 loads} {2 1}}

# interpolation

set axis {0.0186 0.3294 2.5074}

test interpolate-1 {a value rising along the axis} -body {
    list [near [tidal::verilog::interpolate $axis {0.1 0.3 2.0} 0.174] 0.2] \
        [near [tidal::verilog::interpolate $axis {0.1 0.3 2.0} 1.263] 1.02870523]
} -result {1 1}

test interpolate-2 {a value falling along the axis} -body {
    list [near [tidal::verilog::interpolate $axis {0.4 0.1 0.0} 0.174] 0.25] \
        [near [tidal::verilog::interpolate $axis {0.4 0.1 0.0} 1.263] 0.05713499]
} -result {1 1}

test interpolate-3 {the end points give the end values, and beyond them the end segment is extended} -body {
    list [near [tidal::verilog::interpolate $axis {0.4 0.1 0.0} 0.0186] 0.4] \
        [near [tidal::verilog::interpolate $axis {0.1 0.3 2.0} 2.5074] 2.0] \
        [near [tidal::verilog::interpolate $axis {0.1 0.3 2.0} 3.0] 2.38449]
} -result {1 1 1}

test interpolate-4 {bilinear interpolation takes rows along the first axis} -body {
    set rows {{0.2 0.1 0.0} {0.6 0.3 0.1} {1.0 0.8 0.5}}
    list [near [tidal::verilog::bilinear $axis $axis $rows 0.174 0.174] 0.3] \
        [near [tidal::verilog::bilinear $axis $axis $rows 0.0186 0.174] 0.15] \
        [near [tidal::verilog::bilinear $axis $axis $rows 0.174 0.0186] 0.4]
} -result {1 1 1}


# the clock gate

set gate [tidal::read_file [case_file results_clock_gate_tt.tcl]]
set gate_text [tidal::liberty::library tidalclock_tt [list $gate]]
set gate_tables [liberty_tables $gate_text]
set gate_model [tidal::verilog::module $gate]

# the cell group of one cell as text
proc cell_text {text cell} {
    regexp "\n  cell \\($cell\\) \\{\n.*?\n  \\}\n" $text group
    return $group
}

test clockgate-liberty-1 {OpenSTA and Yosys read the clock gate's library with no message} -body {
    set file [written gate_tt.lib $gate_text]
    list [sta_read $file tidalclock_tt/tidal_icg_ll_2] [yosys_read $file]
} -result {{0 0 {width setup hold combinational}} {0 {} 0 0}}

test clockgate-liberty-2 {Yosys takes the cell as a rising-edge integrated clock gate} -body {
    set design [written gated.v "module gated (input clk, input en, input d, output reg q);\n    always @(posedge clk) if (en) q <= d;\nendmodule\n"]
    lassign [tool yosys -p "read_verilog $design; proc; opt; clockgate -liberty [file join $scratch gate_tt.lib]"] status output
    list $status [regexp -all -line {^Selected rising edge ICG \\tidal_icg_ll_2 from Liberty file$} $output]
} -result {0 1}

test clockgate-liberty-3 {the cell is written in the kit's form of an integrated clock gate} -body {
    set cell [cell_text $gate_text tidal_icg_ll_2]
    list [regexp {\n    clock_gating_integrated_cell : "latch_posedge";\n} $cell] \
        [regexp {statetable \("CLK E", "IQ"\) \{\s+table : "L L : - : L ,\\\s+L H : - : H ,\\\s+H - : - : N ";\s+\}} $cell] \
        [regexp {pin \(IQ\) \{\s+direction : "internal";\s+internal_node : "IQ";\s+\}} $cell] \
        [regexp {pin \(CLK\) \{\s+direction : "input";\s+clock : true;\s+clock_gate_clock_pin : true;} $cell] \
        [regexp {pin \(E\) \{\s+direction : "input";\s+clock_gate_enable_pin : true;} $cell] \
        [regexp {pin \(GCLK\) \{\s+direction : "output";\s+clock_gate_out_pin : true;\s+state_function : "CLK \* IQ";} $cell] \
        [regexp -all {\mfunction :|latch \(|ff \(} $cell]
} -result {1 1 1 1 1 1 0}

test clockgate-liberty-4 {both pulse widths sit on CLK, setup and hold of E on rising CLK, and E's power is split by CLK} -body {
    list [lsort -unique [lmap key [dict keys $gate_tables] {
        lassign $key pin related type
        if {$type eq "internal_power"} continue
        list $pin $related $type
    }]] [regexp -all -inline {when : "[^"]*";} [cell_text $gate_text tidal_icg_ll_2]] \
        [dict get $gate_tables {CLK CLK min_pulse_width rise_constraint}] \
        [dict get $gate_tables {CLK CLK min_pulse_width fall_constraint}]
} -result {{{CLK CLK min_pulse_width} {E CLK hold_rising} {E CLK setup_rising} {GCLK CLK combinational}} {{when : "!CLK&!E&!GCLK";} {when : "!CLK&E&!GCLK";} {when : "CLK&!E&!GCLK";} {when : "CLK&!E&GCLK";} {when : "CLK&E&!GCLK";} {when : "CLK&E&GCLK";} {when : "!E";} {when : "!CLK";} {when : "CLK";}} {0.0585 4.179} {0.261 4.179}}

# the clock gate on the latch case's three constraint slews, its second row and column dropped
proc three_slews {results} {
    dict set results constraint_slews [dict get $::latch constraint_slews]
    dict set results timing [lmap arc [dict get $results timing] {
        if {[string match *_rising [dict get $arc type]]} {
            dict set arc tables [dict map {name rows} [dict get $arc tables] {
                lmap row [lreplace $rows 1 1] {lreplace $row 1 1}
            }]
        }
        set arc
    }]
    return $results
}

test clockgate-liberty-5 {the latch's cell is written alike beside the clock gate, and both read in OpenSTA} -body {
    set both [tidal::liberty::library tidalclock_tt [list $latch [three_slews $gate]]]
    set file [written both_tt.lib $both]
    set alone [tidal::liberty::library tidalclock_tt [list $latch]]
    list [expr {[cell_text $both tidal_dlhq_ll_1] eq [cell_text $alone tidal_dlhq_ll_1]}] \
        [sta_read $file tidalclock_tt/tidal_icg_ll_2] [lindex [yosys_read $file] end]
} -result {1 {0 0 {width setup hold combinational}} 0}

test clockgate-liberty-6 {the statetable reads back with the library's own parser} -body {
    set top [tidal::liberty::parse $gate_text written]
    set cell [lindex [tidal::liberty::groups $top cell] 0]
    set table [lindex [tidal::liberty::groups $cell statetable] 0]
    list [dict get $table args] [regsub -all {\s+} [tidal::liberty::attribute $table table written] " "]
} -result {{{CLK E} IQ} {L L : - : L , L H : - : H , H - : - : N }}

proc broken_gate {script} {
    set results $::gate
    eval $script
    fails {tidal::liberty::library tidalclock_tt [list $results]}
}

test clockgate-liberty-7 {an output with a function in place of its state_function, or with both, or with neither, fails} -body {
    list [broken_gate {dict set results pins GCLK [dict create direction output function {CLK * IQ} max_capacitance 0.3]}] \
        [broken_gate {dict set results pins GCLK function IQ}] \
        [broken_gate {dict unset results pins GCLK state_function}]
} -result {{fails: tidal_icg_ll_2 output GCLK of a clock_gate needs a state_function and no function} {fails: tidal_icg_ll_2 output GCLK of a clock_gate needs a state_function and no function} {fails: tidal_icg_ll_2 output GCLK of a clock_gate needs a state_function and no function}}

test clockgate-liberty-8 {a state_function other than the clock and IQ fails, and so does a latch output with a state_function} -body {
    list [broken_gate {dict set results pins GCLK state_function {E * IQ}}] \
        [fails {tidal::liberty::library tidalclock_tt [list [dict replace $latch pins [dict replace [dict get $latch pins] Q {direction output state_function IQ max_capacitance 0.3}]]]}]
} -result {{fails: tidal_icg_ll_2 output GCLK has the state_function 'E * IQ', not 'CLK * IQ'} {fails: tidal_dlhq_ll_1 output Q of a latch needs a function and no state_function}}

test clockgate-liberty-9 {a clock gate whose clock or enable is no input, or who lacks its enable, or an unknown kind, fails} -body {
    list [broken_gate {dict set results storage enable GCLK}] [broken_gate {dict set results storage clock X}] \
        [broken_gate {dict unset results storage enable}] [broken_gate {dict set results storage kind icg}]
} -result {{fails: tidal_icg_ll_2 clock_gate enable 'GCLK' is not an input pin} {fails: tidal_icg_ll_2 clock_gate clock names 'X', which is not a pin} {fails: tidal_icg_ll_2 clock_gate has no enable} {fails: tidal_icg_ll_2 storage is 'icg', not latch, ff or clock_gate}}

test clockgate-verilog-1 {the clock gate's model latches E while CLK is low and gives GCLK = CLK & IQ} -body {
    list [regexp {always @\(CLK or E\)\s+if \(~CLK\)\s+IQ <= E;} $gate_model] [regexp {assign GCLK = CLK & IQ;} $gate_model] \
        [tool iverilog -g2012 -o [file join $scratch gate.vvp] [written tidal_icg_ll_2.v $gate_model]]
} -result {1 1 {0 {}}}

test clockgate-verilog-2 {GCLK follows CLK with E latched while CLK is low, E changing while CLK is high leaves GCLK alone} -body {
    set bench [written gate_bench.v {`timescale 1ns/1ps
module gate_bench;
    reg CLK = 0, E = 0;
    wire GCLK;
    tidal_icg_ll_2 under_test (.CLK(CLK), .E(E), .GCLK(GCLK));
    initial begin
        #1 E = 1;
        #1 $write("%b", GCLK);
        CLK = 1;
        #1 $write(" %b", GCLK);
        E = 0;
        #1 $write(" %b", GCLK);
        CLK = 0;
        #1 $write(" %b", GCLK);
        CLK = 1;
        #1 $write(" %b", GCLK);
        E = 1;
        #1 $display(" %b", GCLK);
        $finish;
    end
endmodule
}]
    set program [file join $scratch gate_bench.vvp]
    tool iverilog -g2012 -gspecify -o $program [file join $scratch tidal_icg_ll_2.v] $bench
    lindex [split [lindex [tool vvp -n $program] 1] \n] 0
} -result {0 1 1 0 0 0}

test clockgate-verilog-3 {the specify block has the Liberty's CLK to GCLK delays, setup and hold on rising CLK and both widths of CLK} -body {
    regexp {\(CLK => GCLK\) = \((\S+), (\S+)\);} $gate_model - rise fall
    regexp {\$setuphold\(posedge CLK, E, (\S+), (\S+)\);} $gate_model - setup hold
    regexp {\$width\(posedge CLK, (\S+)\);} $gate_model - high
    regexp {\$width\(negedge CLK, (\S+)\);} $gate_model - low
    set expected_setup [tidal::verilog::constraint_value $gate [lindex [dict get $gate timing] 1]]
    list [expr {$rise == [lindex [dict get $gate_tables {GCLK CLK combinational cell_rise}] 2 1]}] \
        [expr {$fall == [lindex [dict get $gate_tables {GCLK CLK combinational cell_fall}] 2 1]}] \
        [expr {$setup == $expected_setup}] [near $high [tidal::verilog::interpolate {0.0186 2.5074} {0.0585 4.179} 0.174]] \
        [near $low [tidal::verilog::interpolate {0.0186 2.5074} {0.261 4.179} 0.174]] \
        [regexp -all {\$width\(} $gate_model]
} -result {1 1 1 1 1 2}

# the committed views that char wrote
test views-1 {OpenSTA and Yosys read the committed libraries with no message} -body {
    set found {}
    foreach corner {tt ss} {
        set file [file join $root views lib tidalclock_$corner.lib]
        lappend found [lrange [sta_read $file tidalclock_$corner/tidal_dlhq_ll_1] 0 1] [yosys_read $file]
    }
    set found
} -result {{0 0} {0 {} 0 0} {0 0} {0 {} 0 0}}

test views-2 {each committed specify delay is the typical Liberty entry of the third slew and second load} -body {
    set model [tidal::read_file [file join $root views verilog tidal_dlhq_ll_1.v]]
    set committed [liberty_tables [tidal::read_file [file join $root views lib tidalclock_tt.lib]]]
    regexp {\(D => Q\) = \((\S+), (\S+)\);} $model - d_rise d_fall
    regexp {\(posedge GATE => \(Q \+: D\)\) = \((\S+), (\S+)\);} $model - g_rise g_fall
    list [expr {$d_rise == [lindex [dict get $committed {Q D combinational cell_rise}] 2 1]}] \
        [expr {$d_fall == [lindex [dict get $committed {Q D combinational cell_fall}] 2 1]}] \
        [expr {$g_rise == [lindex [dict get $committed {Q GATE rising_edge cell_rise}] 2 1]}] \
        [expr {$g_fall == [lindex [dict get $committed {Q GATE rising_edge cell_fall}] 2 1]}]
} -result {1 1 1 1}

cleanupTests
