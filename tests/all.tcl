set tests [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $tests -- *.test */*.test]]
set passed 0
set failed 0

if {[llength $files] == 0} {
    puts "no test files under $tests"
    incr failed
}

# Each file runs in its own tclsh, so that one that fails to load still leaves a count.
foreach file $files {
    set name [file join [file tail [file dirname $file]] [file tail $file]]
    set summary {}
    set pipe [open |[list [info nameofexecutable] $file 2>@1] r]
    while {[gets $pipe line] >= 0} {
        if {[regexp {^[^:]+:\tTotal\t\d+\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} $line -> filePassed fileSkipped fileFailed]} {
            set summary [list $filePassed $fileSkipped $fileFailed]
        }
        puts $line
    }
    set status [catch {close $pipe} message]

    if {$status || $summary eq ""} {
        puts "$name: did not finish ([expr {$status ? $message : {no summary line}}])"
        incr failed
    }
    if {$summary ne ""} {
        lassign $summary filePassed fileSkipped fileFailed

        # A skipped test is a check that did not run, so it counts as failed.
        if {$fileSkipped > 0} {
            puts "$name: $fileSkipped skipped, counted as failed"
        }
        incr passed $filePassed
        incr failed [expr {$fileSkipped + $fileFailed}]
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
