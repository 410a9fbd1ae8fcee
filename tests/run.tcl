# Project tests
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set passed 0
set failed 0

# Run one test program and add up its "N passed, N failed" line
# A listed miss is a check that must fail until its cause is mended, and is
# then taken off the list.
proc run_suite {name command {misses {}}} {
    global passed failed
    puts "== $name"
    set status [catch {exec -ignorestderr {*}$command 2>@1} output]
    puts $output
    set counts [regexp -all -inline -line {^(\d+) passed, (\d+) failed$} $output]
    if {[llength $counts] >= 3} {
        lassign [lrange $counts end-1 end] good bad
        foreach miss $misses {
            if {[string first "\nFAIL  $miss:" "\n$output"] >= 0} {
                incr bad -1
                puts "miss  $miss (listed)"
            } else {
                incr bad
                puts "FAIL  $name: the listed miss '$miss' no longer fails"
            }
        }
        incr passed $good
        incr failed $bad
        if {$status && $bad == 0} {
            incr failed
            puts "FAIL  $name exited with an error"
        }
    } else {
        incr failed
        puts "FAIL  $name printed no count"
    }
}

# Run a test program whose figure must be zero
proc run_figure {name command figure} {
    global passed failed
    puts "== $name"
    set status [catch {exec -ignorestderr {*}$command 2>@1} output]
    puts $output
    if {!$status && [regexp -line "^$figure = 0\$" $output]} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        puts "FAIL  $name: exit status $status, or $figure is not 0"
    }
}

# Check that a script refuses bad input with a message
proc expect_failure {name command pattern} {
    global passed failed
    set env_copy [array get ::env]
    foreach var [array names ::env SIGNOFF_*] {unset ::env($var)}
    set status [catch {exec -ignorestderr {*}$command 2>@1} output]
    array set ::env $env_copy
    if {$status && [regexp $pattern $output]} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        puts "FAIL  $name: status $status, output '$output'"
    }
}

run_suite "measurement procedures" [list tclsh tests/test_measure.tcl]
run_suite "logic leakage" [list tclsh tests/test_leakage.tcl]
run_suite "device voltage probes" [list tclsh tests/test_devices.tcl]
run_suite "phase-node wire load" [list tclsh tests/test_wires.tcl]
run_suite "model parameters and code density" [list tclsh tests/test_model.tcl]
run_suite "datasheet plots" [list tclsh tests/test_plots.tcl]

file mkdir build/rtl
exec iverilog -g2012 -o build/rtl/hpw_ctrl_tb rtl/hpw_ctrl.sv tests/hpw_ctrl_tb.sv 2>@1
run_suite "conversion control" [list vvp -n build/rtl/hpw_ctrl_tb]

run_suite "conversion control around the model" [list tclsh scripts/logic_bench.tcl bench]
run_figure "conversion control out of reset" [list tclsh scripts/logic_bench.tcl reset] unknown_outputs

puts "== bench driver input"
expect_failure "driver without a bench name" [list tclsh scripts/run_bench.tcl] {usage}
expect_failure "driver with an unknown bench" [list tclsh scripts/run_bench.tcl nokit] {unknown bench}
expect_failure "driver outside signoff" [list tclsh scripts/run_bench.tcl chain] {SIGNOFF_DIR is not set}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
