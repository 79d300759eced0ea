# Test driver: tclsh tests/run.tcl [-unit | -signoff], from the repository root

cd [file dirname [file dirname [file normalize [info script]]]]
source tests/driver.tcl

set unit 1
set signoff 1
foreach arg $argv {
    switch -- $arg {
        -unit {set signoff 0}
        -signoff {set unit 0}
        default {
            puts stderr "usage: tclsh tests/run.tcl \[-unit | -signoff\]"
            exit 2
        }
    }
}

set outputs build/test
file mkdir $outputs
set passed 0
set failed 0
set missLines {}
set missSeen {}

proc fail {name why} {
    incr ::failed
    puts "FAILED $name: $why"
}

proc readText {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc tail {text count} {
    return [join [lrange [split [string trimright $text] \n] end-[expr {$count - 1}] end] \n]
}

# Runs a command with its output in a file, and returns the exit status, or
# "timeout" or a message when it was killed or could not start.
proc run {command output} {
    if {![catch {exec {*}$command </dev/null >& $output}]} {
        return 0
    }
    set code $::errorCode
    switch -- [lindex $code 0] {
        CHILDSTATUS {
            set status [lindex $code 2]
            if {$status == 124 && [lindex $command 0] eq "timeout"} {
                return timeout
            }
            return $status
        }
        CHILDKILLED {return "killed by [lindex $code 2]"}
        default {return "could not start [lindex $command 0]: [lindex $code end]"}
    }
}

# Test files

proc runTestFile {path misses} {
    set name [file rootname [file tail $path]]
    set output $::outputs/$name.out
    set channel [open $path]
    set first [gets $channel]
    close $channel

    if {$first eq "# magic"} {
        if {![info exists ::env(PDK_ROOT)]} {
            fail $path "PDK_ROOT is not set"
            return
        }
        # Magic reads only a file ending in .tcl as a script, so it is given a
        # wrapper that sources the test file.
        set wrapper $::outputs/$name.tcl
        set channel [open $wrapper w]
        puts $channel [list source $path]
        puts $channel "quit -noprompt"
        close $channel
        set rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
        set command [list timeout 600 magic -dnull -noconsole -rcfile $rcfile $wrapper]
    } else {
        set command [list timeout 600 tclsh $path]
    }

    set status [run $command $output]
    if {![string is integer -strict $status] && $status ne "timeout"} {
        fail $path $status
        return
    }
    set text [readText $output]
    set result [driver::judgeFile $text $status $misses]

    incr ::passed [dict get $result passed]
    incr ::failed [dict get $result failed]
    set counts [driver::summary $text]
    if {$counts ne {}} {
        puts "$path: Total [dict get $counts total] Passed [dict get $counts passed]\
            Skipped [dict get $counts skipped] Failed [dict get $counts failed]"
    }
    foreach problem [dict get $result problems] {
        puts "FAILED $path: $problem"
    }
    foreach test [dict get $result missed] {
        lappend ::missLines "miss: $test [dict get $misses $test]"
        lappend ::missSeen $test
    }
    foreach test [dict get $result nowPassing] {
        lappend ::missLines "miss now passes: $test"
        lappend ::missSeen $test
    }
    if {[dict get $result failed] > 0} {
        foreach test [driver::failedTests $text] {
            if {![dict exists $misses $test]} {
                puts "FAILED $path: $test"
            }
        }
        if {[string trim $text] ne ""} {
            puts [tail $text 40]
        }
    }
}

if {$unit} {
    set misses [dict create]
    if {[file exists tests/misses]} {
        if {[catch {driver::readMisses [readText tests/misses]} message]} {
            fail tests/misses $message
        } else {
            set misses $message
        }
    }

    set files [lsort [glob -nocomplain tests/*.test]]
    if {[llength $files] == 0} {
        fail tests "no test files"
    }
    foreach path $files {
        runTestFile $path $misses
    }

    # stale entries
    foreach test [dict keys $misses] {
        if {$test ni $missSeen} {
            lappend missLines "miss not seen: $test"
        }
    }
}

# signoff

proc runSignoff {name command verdicts} {
    set output $::outputs/signoff-$name.out
    set status [run $command $output]
    set text ""
    if {[file exists $output]} {
        set text [readText $output]
    }
    lassign [driver::judgeSignoff $text $status $verdicts] ok last
    puts "$command: $last"
    if {$ok} {
        incr ::passed
        return
    }
    if {$status eq "0"} {
        fail $command "no passing verdict on the last line"
    } else {
        fail $command "exit status $status"
    }
    puts [tail $text 40]
}

if {$signoff} {
    runSignoff lock {signoff lock} {{LOCK PASS}}

    set configs {}
    foreach path [lsort [glob -nocomplain signoff/*.toml]] {
        if {![string match *.limits.toml $path]} {
            lappend configs $path
        }
    }
    if {[llength $configs] == 0} {
        fail signoff "no configuration in signoff/"
    }
    foreach config $configs {
        set name [file rootname [file tail $config]]
        runSignoff $name [list signoff run $config] {{SIGNOFF PASS} {SIGNOFF OPEN}}
    }

    puts "signoff/pending:"
    if {![file exists signoff/pending]} {
        fail signoff/pending "missing"
    } else {
        set pending [readText signoff/pending]
        puts [string trimright $pending]
        set blocks {}
        foreach config $configs {
            set block [file rootname [file tail $config]]
            if {[file isdirectory cells/$block]} {
                lappend blocks $block
            }
        }
        set rows [driver::wildcardRows $pending $blocks]
        if {[llength $rows] > 0} {
            fail signoff/pending "wildcard rows for a block with a layout: [join $rows {, }]"
        } else {
            incr passed
        }
    }
}

# Summary

if {[llength $missLines] > 0} {
    puts "known misses:"
    puts [join $missLines \n]
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
