# Logic bench and reset test
# Run from the project root: tclsh scripts/logic_bench.tcl bench|reset

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

proc note {message} {
    puts "  .. $message"
    flush stdout
}

proc fail {message} {
    puts stderr "logic_bench: $message"
    exit 1
}

# Pick the sources and the figures of each test
set tests {
    bench {
        sources {rtl/hpw_ctrl.sv model/hpw_model.sv tests/hpw_ctrl_bench.sv}
        figures {failures checks}
    }
    reset {
        sources {rtl/hpw_ctrl.sv tests/hpw_ctrl_reset.sv}
        figures {unknown_outputs samples}
    }
}
set test [lindex $argv 0]
if {[llength $argv] != 1 || ![dict exists $tests $test]} {
    fail "usage: tclsh scripts/logic_bench.tcl bench|reset"
}
set sources [dict get $tests $test sources]
set figures [dict get $tests $test figures]
foreach source $sources {
    if {![file exists $source]} {fail "$source is missing"}
}

# Build into the run folder, or into build/logic outside signoff
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set dir $::env(SIGNOFF_DIR)
} else {
    set dir [file join $root build logic]
}
file mkdir $dir
set program [file join $dir hpw_ctrl_$test.vvp]
file delete $program

# Compile
# iverilog prints its notes on stderr and still exits 0, so only its status
# decides.
note "compiling [join $sources {, }]"
set status [catch {exec iverilog -g2012 -o $program {*}$sources 2>@1} message]
if {$message ne ""} {puts $message}
if {$status} {fail "iverilog failed on the $test sources"}
if {![file exists $program]} {fail "iverilog wrote no $program"}

# Run, passing every line through as it comes
note "running $test"
set start [clock milliseconds]
set pipe [open "|vvp -n [list $program] 2>@1" r]
set output {}
while {[gets $pipe line] >= 0} {
    puts $line
    flush stdout
    append output $line "\n"
}
if {[catch {close $pipe} message]} {
    fail "vvp stopped with an error: $message"
}
note "$test ran in [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"

# Refuse a run that left out a figure
foreach figure $figures {
    if {![regexp -line "^$figure = \\d+\$" $output]} {
        fail "the $test run printed no '$figure = N' line"
    }
}
