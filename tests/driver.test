# Parsing of the test driver

package require tcltest
namespace import ::tcltest::*
tcltest::configure -verbose {pass fail error}

source [file join [file dirname [file normalize [info script]]] driver.tcl]

proc summaryLine {total passed skipped failed} {
    return "x.test:\tTotal\t$total\tPassed\t$passed\tSkipped\t$skipped\tFailed\t$failed"
}

proc counts {result} {
    return [list [dict get $result passed] [dict get $result failed]]
}

set failingRun [join [list \
    "++++ ring-1 PASSED" \
    "==== ring-2 open segment found FAILED" \
    "---- Result was:" \
    "closed" \
    "==== ring-2 FAILED" \
    "" \
    "==== ring-3  FAILED" \
    "==== ring-3 FAILED" \
    [summaryLine 3 1 0 2]] \n]

# tcltest summary

test summary-1 {a summary line parses to its counts} -body {
    driver::summary "noise\n[summaryLine 7 4 1 2]\n"
} -result {total 7 passed 4 skipped 1 failed 2}

test summary-2 {a garbled summary gives nothing} -body {
    driver::summary "x.test:\tTotal x Passed\t3\tSkipped\t0\tFailed\t0"
} -result {}

test summary-3 {a summary whose counts do not add up gives nothing} -body {
    driver::summary [summaryLine 3 1 0 1]
} -result {}

test summary-4 {failed and passed test names} -body {
    list [driver::failedTests $failingRun] [driver::passedTests $failingRun]
} -result {{ring-2 ring-3} ring-1}

# One test file

test file-1 {a clean file counts its passes} -body {
    counts [driver::judgeFile [summaryLine 5 5 0 0] 0 {}]
} -result {5 0}

test file-2 {a garbled summary is one failure} -body {
    set result [driver::judgeFile "x.test: Total x Passed" 0 {}]
    list {*}[counts $result] [dict get $result problems]
} -result {0 1 {{no tcltest summary line}}}

test file-3 {a missing summary is one failure} -body {
    counts [driver::judgeFile "" 0 {}]
} -result {0 1}

test file-4 {a non-zero exit with no failed test is one failure} -body {
    counts [driver::judgeFile [summaryLine 4 4 0 0] 1 {}]
} -result {4 1}

test file-5 {a non-zero exit with failed tests adds nothing} -body {
    counts [driver::judgeFile $failingRun 1 {}]
} -result {1 2}

test file-6 {a time-out is one failure} -body {
    counts [driver::judgeFile "" timeout {}]
} -result {0 1}

test file-7 {a time-out after the summary adds one failure} -body {
    counts [driver::judgeFile [summaryLine 2 2 0 0] timeout {}]
} -result {2 1}

test file-8 {a failure listed in misses is not counted as failed} -body {
    set result [driver::judgeFile $failingRun 0 {ring-3 {layout not drawn yet}}]
    list {*}[counts $result] [dict get $result missed]
} -result {1 1 ring-3}

test file-9 {a listed miss that passes is reported} -body {
    set result [driver::judgeFile $failingRun 0 {ring-1 {layout not drawn yet}}]
    list {*}[counts $result] [dict get $result nowPassing]
} -result {1 2 ring-1}

test file-10 {a listed miss in a file with no summary still fails} -body {
    counts [driver::judgeFile "==== ring-3 FAILED" 0 {ring-3 {layout not drawn yet}}]
} -result {0 1}

# Known misses

test misses-1 {comments and blank lines are skipped} -body {
    driver::readMisses "# open items\n\nring-3   layout not drawn yet\n"
} -result {ring-3 {layout not drawn yet}}

test misses-2 {a miss without a reason is an error} -body {
    driver::readMisses "ring-3\n"
} -returnCodes error -match glob -result {*without a reason*}

# signoff verdicts

set verdicts {{SIGNOFF PASS} {SIGNOFF OPEN}}

test signoff-1 {SIGNOFF FAIL on the last line fails} -body {
    lindex [driver::judgeSignoff "pass drc\nfail spec\nSIGNOFF FAIL\n" 0 $verdicts] 0
} -result 0

test signoff-2 {empty output fails} -body {
    driver::judgeSignoff "" 0 $verdicts
} -result {0 {}}

test signoff-3 {SIGNOFF OPEN passes} -body {
    driver::judgeSignoff "fail spec: vout8\nSIGNOFF OPEN: 1 pending\n" 0 $verdicts
} -result {1 {SIGNOFF OPEN: 1 pending}}

test signoff-4 {a passing verdict with a non-zero exit fails} -body {
    lindex [driver::judgeSignoff "SIGNOFF PASS\n" 1 $verdicts] 0
} -result 0

test signoff-5 {a verdict that is not on the last line fails} -body {
    lindex [driver::judgeSignoff "SIGNOFF PASS\nTraceback\n" 0 $verdicts] 0
} -result 0

test signoff-6 {the lock verdict} -body {
    list [lindex [driver::judgeSignoff "LOCK PASS\n" 0 {{LOCK PASS}}] 0] \
        [lindex [driver::judgeSignoff "LOCK N/A: nothing was compared\n" 0 {{LOCK PASS}}] 0]
} -result {1 0}

# Pending rows

set pending [join {
    "rectifier:spec:vout8     below 1.2 V at ss_cold"
    "rectifier:*              still being drawn"
    "chopper:*                not built yet"
    "*:study                  not run yet"
    "# rect*:spec"
} \n]

test pending-1 {wildcards of a block with a layout are found} -body {
    driver::wildcardRows $pending rectifier
} -result {rectifier:* *:study}

test pending-2 {wildcards of blocks without a layout are allowed} -body {
    driver::wildcardRows "chopper:*   not built yet\nrectifier:spec:vout8  open" rectifier
} -result {}

cleanupTests
