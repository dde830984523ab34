source [file join [file dirname [info script]] common.tcl]

# a stand-in for signoff whose run prints a verdict, exits with the status
# given and writes a report only when it is given one
proc fake_signoff {dir status report} {
    file mkdir $dir
    set script [file join $dir signoff]
    tidal::write_file $script [string map [list @STATUS@ $status @REPORT@ $report] {#!/bin/sh
[ "$1" = run ] || exit 0
if [ -n '@REPORT@' ]; then
    mkdir -p build/signoff/central
    printf '%s' '@REPORT@' > build/signoff/central/report.json
fi
echo "SIGNOFF STAND-IN"
exit @STATUS@
}]
    file attributes $script -permissions 0755
}

# check in a copy, with the stand-in first on PATH
proc check_in {copy} {
    set saved $::env(PATH)
    set ::env(PATH) "[file join $copy bin]:$saved"
    try {
        return [tool tclsh [file join $copy tidal.tcl] check tidal_dlhq_ll_1]
    } finally {
        set ::env(PATH) $saved
    }
}

test check-1 {check fails when signoff writes no report, even with exit status 0} -body {
    set copy [project_copy check1]
    fake_signoff [file join $copy bin] 0 ""
    check_in $copy
} -cleanup {file delete -force $copy} -match glob -result {1 {tidal: signoff wrote no report (SIGNOFF STAND-IN), see *check_run.log}}

test check-2 {check exits with signoff's status and prints the cell's items} -body {
    set copy [project_copy check2]
    set report {{"checks": {"lvs": {"items": [{"name": "tidal_dlhq_ll_1", "status": "fail", "text": "planted"}, {"name": "other", "status": "pass"}]}}}}
    fake_signoff [file join $copy bin] 1 $report
    check_in $copy
} -cleanup {file delete -force $copy} -result [list 1 "lvs       fail   tidal_dlhq_ll_1              planted\nSIGNOFF STAND-IN"]

cleanupTests
