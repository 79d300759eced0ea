package require tcltest 2
namespace import ::tcltest::*

# Tests of the study scripts' shared helper (cells/rectifier/study/runs.tcl), without simulation

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root cells rectifier study runs.tcl]
set work [file join $root build test runs]
file delete -force $work
file mkdir $work

proc put {name text} {
    runs::write_file [file join $::work $name] $text
    return [file join $::work $name]
}

# names
test runs-name-1.1 {a band edge is named in whole MHz, rounded} -body {
    list [runs::name rect8 ss_cold 860e6] [runs::mhz 959.6e6] [runs::mhz 959.4e6]
} -result {rect8_ss_cold_860 960 959}

# files
test runs-file-2.1 {a file is written with its folder and read back as written} -body {
    set path [file join $work deep folder text.txt]
    runs::write_file $path "one\ntwo"
    runs::read_file $path
} -result "one\ntwo"

test runs-file-2.2 {a missing file can't be read} -body {
    runs::read_file [file join $work none.txt]
} -returnCodes error -match glob -result {couldn't open *none.txt*}

test runs-file-2.3 {the first unreadable path is named, and none where all are there} -body {
    set there [put there.txt x]
    list [runs::unreadable [list $there [file join $work gone.txt] [file join $work lost.txt]]] \
        [runs::unreadable [list $there]]
} -match glob -result {*gone.txt {}}

# configurations
test runs-config-3.1 {without a folder the configuration is the bench's own} -body {
    expr {[runs::config gen.tcl name bench rect8 "tclsh x" 10] eq [bench::sim_config gen.tcl name bench rect8 "tclsh x" 10]}
} -result 1

test runs-config-3.2 {a candidate's folder replaces the library} -body {
    set text [runs::config gen.tcl name hold rect8 "tclsh x" 180 {rect8 rect16} build/test/candidate]
    lsearch -all -inline -regexp [split $text \n] {^(cells|layout|schematic|cell|command|minutes) = }
} -result {{cells = ["rect8", "rect16"]} {layout = "build/test/candidate/gds/{cell}.gds"} {schematic = "build/test/candidate/{cell}.spice"} {cell = "rect8"} {command = "tclsh x"} {minutes = 180}}

# exit status of background runs
test runs-status-4.1 {a run with no exit status file still runs, and never counts as passed} -body {
    runs::status [file join $work never]
} -result {}

test runs-status-4.2 {an empty exit status file means the run is still writing it} -body {
    put empty.rc ""
    runs::status [file join $work empty]
} -result {}

test runs-status-4.3 {an exit status is read without its newline} -body {
    put ok.rc "0\n"
    put bad.rc "1\n"
    list [runs::status [file join $work ok]] [runs::status [file join $work bad]]
} -result {0 1}

test runs-status-4.4 {a garbled exit status is returned as it is, so no caller takes it for 0} -body {
    put garbled.rc "O\n"
    runs::status [file join $work garbled]
} -result O

test runs-status-4.5 {a started command leaves its output and exit status} -body {
    set base [file join $work started]
    put started.rc "stale\n"
    runs::start $base {sh -c 'echo hello; exit 3'}
    list [runs::wait $base 20] [string trim [runs::read_file $base.out]]
} -result {3 hello}

# runs left by an earlier invocation
test runs-alive-5.1 {a run whose shell is alive and has no exit status still runs} -body {
    put left.pid "[pid]\n"
    runs::alive [file join $work left]
} -result 1

test runs-alive-5.2 {one with an exit status, a dead or garbled pid, or no pid file does not} -body {
    put done.pid "[pid]\n"
    put done.rc "0\n"
    put dead.pid "999999999\n"
    put garbled_pid.pid "12x4\n"
    lmap name {done dead garbled_pid no_pid} {runs::alive [file join $work $name]}
} -result {0 0 0 0}

# the queue of jobs
test runs-schedule-6.1 {jobs run at most so many at once, and those that end queue more} -setup {
    set ::started {}
    set ::most 0
    proc begin {job} {
        lappend ::started $job
        set base [file join $::work job_$job]
        runs::write_file $base.rc [expr {$job eq "b" ? 1 : 0}]\n
        return [list [list $base $job]]
    }
    proc end {entry code} {
        set job [lindex $entry 1]
        return [list [expr {$code eq "0"}] {} [expr {$job eq "a" ? {a2} : {}}]]
    }
} -body {
    set outcome [runs::schedule {a b c} 2 begin end 0]
    list $::started [lmap entry [dict get $outcome done] {lindex $entry 1}] \
        [lmap entry [dict get $outcome failed] {lindex $entry 1}]
} -result {{a b c a2} {a c a2} b}

test runs-schedule-6.2 {a job that starts nothing takes no slot, and an entry can go on running} -setup {
    set ::ends 0
    proc begin {job} {
        if {$job eq "skip"} {
            return {}
        }
        set base [file join $::work step_$job]
        runs::write_file $base.rc 0\n
        return [list [list $base $job first]]
    }
    proc end {entry code} {
        incr ::ends
        lassign $entry base job step
        if {$step eq "first"} {
            return [list 1 [list [list $base $job second]]]
        }
        return 1
    }
} -body {
    set outcome [runs::schedule {skip x} 1 begin end 0]
    list $::ends [lmap entry [dict get $outcome done] {lindex $entry 2}]
} -result {2 {first second}}

# figures a bench printed
test runs-figures-7.1 {named figures are read and others left} -body {
    runs::figures "vout = 1.25\nq = x\ncp = 0.5\nnote: vout = 3\n" {vout cp} log
} -result {vout 1.25 cp 0.5}

test runs-figures-7.2 {a garbled figure fails} -body {
    runs::figures "vout = 1.2O\ncp = 0.5\n" {vout cp} "run log x"
} -returnCodes error -result {run log x: vout is not a number: "1.2O"}

test runs-figures-7.3 {a figure that is not finite fails} -body {
    runs::figures "vout = nan\ncp = 0.5\n" {vout cp} log
} -returnCodes error -result {log: vout is not a number: "nan"}

test runs-figures-7.4 {a missing figure fails} -body {
    runs::figures "vout = 1.2\n" {vout cp} log
} -returnCodes error -result {log has no cp}

test runs-figures-7.5 {the CPU seconds of the bench's note are read} -body {
    runs::noted_cpu "note: first rising pair 2; ngspice 81.4 CPU-s\n" log
} -result 81.4

test runs-figures-7.6 {a log with no CPU note fails} -body {
    runs::noted_cpu "vout = 1.2\ncp = 0.5\nnote: ngspice CPU-s\n" log
} -returnCodes error -result {log has no note with the CPU seconds}

# timing files
test runs-time-8.1 {CPU seconds are user and system time, the peak is in kB} -body {
    set log [put timed.log ""]
    put timed.log.time "cpu_seconds 10.5 0.25 rss_kb 42160\n"
    list [runs::cpu_seconds $log] [runs::peak_kb $log]
} -result {10.75 42160}

test runs-time-8.2 {a failed command's first line is passed over} -body {
    set log [put failed.log ""]
    put failed.log.time "Command exited with non-zero status 1\ncpu_seconds 1.0 2.0 rss_kb 7\n"
    runs::cpu_seconds $log
} -result 3.0

test runs-time-8.3 {a missing timing file fails, unless the caller names what stands for it} -body {
    set log [file join $work untimed.log]
    list [catch {runs::cpu_seconds $log} message] $message [runs::cpu_seconds $log -1] [runs::peak_kb $log 0.0]
} -match glob -result {1 {no timing file *untimed.log.time} -1 0.0}

test runs-time-8.4 {a timing file with no CPU line or no peak fails} -body {
    set log [put short.log ""]
    put short.log.time "cpu_seconds 1.0\n"
    list [catch {runs::cpu_seconds $log} message] $message [catch {runs::peak_kb $log} message] $message
} -match glob -result {1 {*short.log.time has no CPU seconds} 1 {*short.log.time has no peak memory}}

test runs-time-8.5 {the CPU seconds under a folder add up, sub-folders too} -body {
    put tree/a.log.time "cpu_seconds 1.0 0.5 rss_kb 1\n"
    put tree/sub/b.log.time "cpu_seconds 2.0 0.0 rss_kb 1\n"
    put tree/sub/c.log.time "garbled\n"
    runs::folder_cpu [file join $work tree]
} -result 3.5

test runs-time-8.6 {a folder with no timed run gives -1} -body {
    file mkdir [file join $work untimed_tree]
    list [runs::folder_cpu [file join $work untimed_tree]] [runs::folder_cpu [file join $work no_such_tree]]
} -result {-1 -1}

# decks and netlists
test runs-deck-9.1 {a free deck starts every node at its level and saves the storage nodes} -body {
    set lines [runs::free_deck "title" rect8 h.spice n.spice 0.375 860e6 {1 2 3 4 5 6 7 8} {0 1 2 3 4 5 6 7} 1e-5]
    list [lindex $lines 0] [lindex $lines 6] [lrange [lindex $lines 8] 0 2] [lindex $lines 9] \
        [llength [lindex $lines 10]] [lindex $lines end]
} -result {title {rload vout 0 100e6} {.ic v(xdut.s1)=1 v(xdut.p1)=0} {.options reltol=1e-5 interp} 9 .control}

test runs-netlist-10.1 {a whole W is written as an integer, any other as it is} -body {
    list [runs::total_width 3 12] [runs::total_width 1.5 3] [runs::total_width 0.42 5]
} -result {36 4.5 2.1}

test runs-netlist-10.2 {the stages run from vin to vout, the pump plate on rf as drawn} -body {
    proc stage {stage} {
        dict with stage {}
        return [list "$k $up $pump $down {$plates} $total"]
    }
    runs::netlist cellx gen.tcl {stages 3 w 2 nf 2 pump_plate top} stage
} -result "* cellx written by gen.tcl\n.subckt cellx rf vin vout vss\n\n1 vin p1 s1 {rf p1} 4\n\n2 s1 p2 s2 {rf p2} 4\n\n3 s2 p3 vout {rf p3} 4\n\n.ends cellx\n"

# the command line
test runs-main-11.1 {a variable that is missing, or empty where that is refused, stops the program} -body {
    set script [file join $work environment.tcl]
    runs::write_file $script "source [list [file join $root cells rectifier study runs.tcl]]
set ::env(RUNS_EMPTY) {}
runs::environment tool RUNS_EMPTY
puts passed
runs::environment tool RUNS_EMPTY 0\n"
    set code [catch {exec tclsh $script} message options]
    list $code [lindex [dict get $options -errorcode] 2] $message
} -result {1 2 {passed
tool: RUNS_EMPTY is not set}}

test runs-main-11.2 {an error is printed under the program's name and ends it with status 1} -body {
    set script [file join $work attempt.tcl]
    runs::write_file $script "source [list [file join $root cells rectifier study runs.tcl]]
set value 7
puts \[runs::attempt tool {expr {\$value * 2}}\]
runs::attempt tool {error \"no such cell\"}
puts unreached\n"
    set code [catch {exec tclsh $script} message options]
    list $code [lindex [dict get $options -errorcode] 2] $message
} -result {1 1 {14
tool: no such cell}}

cleanupTests
