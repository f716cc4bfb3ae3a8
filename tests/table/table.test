source [file join [file dirname [file normalize [info script]]] .. common.tcl]
source [file join $root meas table.tcl]
make_scratch table

proc write_log {bench corner text} {
    set directory [file join $::scratch spec $bench $corner]
    file mkdir $directory
    set channel [open [file join $directory run.log] w]
    puts $channel $text
    close $channel
}

# SYNTHETIC LOGS
write_log op slow "Doing analysis at TEMP = -20.000000\nforce_offset_mv_low = 2.96686\nmcopy_ua_low = 17.5\nunity               =  1.366390e+06"
write_log op fast "force_offset_mv_low = 5.2172\nmcopy_ua_low = 23.25\nunity               =  2.737600e+06"
write_log op short "force_offset_mv_low = 5.2172"
write_log op empty "minref_margin_mv_low = "
write_log op garbled "force_offset_mv_low = 5.2x\nmcopy_ua_low = 23.25"
write_log op twice "force_offset_mv_low = 5.2\nforce_offset_mv_low = 5.3"

test figures-1 {each name keeps its number, in the order printed} -body {
    knivel::table::figures [file join $scratch spec op slow run.log]
} -result {force_offset_mv_low 2.96686 mcopy_ua_low 17.5 unity 1.366390e+06}

test markdown-1 {a row a figure and a column a corner, in the order given} -body {
    knivel::table::markdown $scratch op {slow fast}
} -result "| Figure | slow | fast |\n|---|---|---|\n| force_offset_mv_low | 2.967 | 5.217 |\n| mcopy_ua_low | 17.5 | 23.25 |\n| unity | 1.366e+06 | 2.738e+06 |"

test markdown-2 {the corners swapped swap the columns} -body {
    lindex [split [knivel::table::markdown $scratch op {fast slow}] \n] 2
} -result {| force_offset_mv_low | 5.217 | 2.967 |}

test markdown-3 {a figure missing at one corner fails} -body {
    knivel::table::markdown $scratch op {slow short}
} -returnCodes error -match glob -result {short: figures not printed at every corner: mcopy_ua_low, unity}

test markdown-4 {a figure missing at the first corner fails too} -body {
    knivel::table::markdown $scratch op {short slow}
} -returnCodes error -match glob -result {slow: figures not printed at every corner: mcopy_ua_low, unity}

test markdown-5 {a missing run log fails} -body {
    knivel::table::markdown $scratch op {slow typical}
} -returnCodes error -match glob -result {*typical/run.log: file not found}

test figures-2 {a name with no number fails} -body {
    knivel::table::figures [file join $scratch spec op empty run.log]
} -returnCodes error -match glob -result {*minref_margin_mv_low has no number ('')}

test figures-3 {a garbled number fails} -body {
    knivel::table::figures [file join $scratch spec op garbled run.log]
} -returnCodes error -match glob -result {*force_offset_mv_low has no number ('5.2x')}

test figures-4 {one name printed with two numbers fails} -body {
    knivel::table::figures [file join $scratch spec op twice run.log]
} -returnCodes error -match glob -result {*force_offset_mv_low printed twice, as 5.2 and 5.3}

test markdown-6 {no corners fails} -body {
    knivel::table::markdown $scratch op {}
} -returnCodes error -result {no corners}

test script-1 {the script exits non-zero on a missing log} -body {
    catch {exec [info nameofexecutable] [file join $root meas table.tcl] $scratch op slow typical 2>@1} message options
    list [lindex [dict get $options -errorcode] 0] [string match {*typical/run.log: file not found*} $message]
} -result {CHILDSTATUS 1}

finish
