lassign $argv root script output expected
source [file join $root magic row.tcl]
source [file join $root magic cell.tcl]
set cell::expected $expected
source $script
cell::finish $output
