#!/usr/bin/env tclsh
set root [file dirname [file normalize [info script]]]
lappend auto_path [file join $root lib]
package require tidal
exit [tidal::main $root $argv]
