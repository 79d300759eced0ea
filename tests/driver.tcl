# Parsing for tests/run.tcl, kept apart so that tests/driver.test can feed it text

namespace eval driver {}

# tcltest summary

proc driver::summary {text} {
    set pattern {(?n)^[^\n]*:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$}
    set found [regexp -all -inline $pattern $text]
    if {[llength $found] == 0} {
        return {}
    }
    lassign [lrange $found end-4 end] line total passed skipped failed
    if {$total != $passed + $skipped + $failed} {
        return {}
    }
    return [dict create total $total passed $passed skipped $skipped failed $failed]
}

proc driver::testNames {text marker word} {
    set names {}
    foreach {line name} [regexp -all -inline "(?n)^$marker (\\S+) $word\\s*\$" $text] {
        if {$name ni $names} {
            lappend names $name
        }
    }
    return $names
}

proc driver::failedTests {text} {
    return [testNames $text ==== FAILED]
}

proc driver::passedTests {text} {
    return [testNames $text {\+{4}} PASSED]
}

# Known misses

proc driver::readMisses {text} {
    set misses [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(.+)$} $line -> name reason]} {
            error "known miss without a reason: $line"
        }
        dict set misses $name $reason
    }
    return $misses
}

# One test file

# The status is the exit code of the file's process, or "timeout".
proc driver::judgeFile {text status misses} {
    set result [dict create passed 0 failed 0 problems {} missed {} nowPassing {}]
    set counts [summary $text]

    if {$status eq "timeout"} {
        dict lappend result problems "timed out"
        dict incr result failed
    }

    if {$counts eq {}} {
        if {$status ne "timeout"} {
            dict lappend result problems "no tcltest summary line"
            dict incr result failed
        }
        return $result
    }

    set failed [dict get $counts failed]
    foreach name [failedTests $text] {
        if {[dict exists $misses $name]} {
            dict lappend result missed $name
            incr failed -1
        }
    }
    foreach name [passedTests $text] {
        if {[dict exists $misses $name]} {
            dict lappend result nowPassing $name
        }
    }
    dict incr result passed [dict get $counts passed]
    dict incr result failed [expr {max($failed, 0)}]

    if {$status ne "timeout" && $status != 0 && [dict get $counts failed] == 0} {
        dict lappend result problems "exited with status $status and no failed test"
        dict incr result failed
    }
    return $result
}

# signoff verdicts

# Returns whether the run passed, and its last line.
proc driver::judgeSignoff {text status verdicts} {
    set last [lindex [split [string trimright $text] \n] end]
    if {$status ne "0"} {
        return [list 0 $last]
    }
    foreach verdict $verdicts {
        if {[string match "$verdict*" $last]} {
            return [list 1 $last]
        }
    }
    return [list 0 $last]
}

# Pending rows of blocks with a layout

# A block whose layout has landed lists its open items one by one, because a
# wildcard row covers nothing itself and would hide a regression.
proc driver::wildcardRows {pending blocks} {
    set rows {}
    foreach line [split $pending \n] {
        set key [lindex [regexp -inline {^\S+} [string trim $line]] 0]
        if {$key eq "" || [string index $key 0] eq "#" || [string first * $key] < 0} {
            continue
        }
        set block [lindex [split $key :] 0]
        foreach name $blocks {
            if {[string match $block $name]} {
                lappend rows $key
                break
            }
        }
    }
    return $rows
}
