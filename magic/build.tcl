lassign $argv root script output
source [file join $root magic row.tcl]
source [file join $root magic cell.tcl]
source $script
cell::finish $output
