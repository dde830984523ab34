package require tcltest 2.5
set here [file dirname [file normalize [info script]]]
set scratch [file join [file dirname $here] build tests]
file mkdir $scratch
tcltest::configure -testdir $here -tmpdir $scratch {*}$argv

# runAllTests returns 1 when any file had a failure
if {[tcltest::runAllTests]} {
    exit 1
}
