# hpw_ctrl place and route

namespace eval flow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable platform ihp-sg13g2
    variable design hpw_ctrl
}

proc flow::fail {message} {
    return -code error "logic flow: $message"
}

proc flow::note {message} {
    puts "  .. $message"
    flush stdout
}

proc flow::emit {name value} {
    puts [format "%s = %.6g" $name $value]
    flush stdout
}

proc flow::slurp {path} {
    if {![file exists $path]} {flow::fail "$path is missing"}
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Read the numeric entries of an ORFS metrics file
proc flow::metrics {text} {
    set metrics [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*"([^"]+)"\s*:\s*([-+0-9.eE]+)\s*,?\s*$} $line -> key value]
                && [string is double -strict $value]} {
            dict set metrics $key $value
        }
    }
    return $metrics
}

# Fetch one metric, or fail naming the file
proc flow::metric {metrics key file} {
    if {![dict exists $metrics $key]} {flow::fail "$file has no number for $key"}
    return [dict get $metrics $key]
}

# Collect the figures from the flow's last reports
proc flow::figures {logs} {
    set finish_file [file join $logs 6_report.json]
    set route_file [file join $logs 5_2_route.json]
    set finish [flow::metrics [flow::slurp $finish_file]]
    set route [flow::metrics [flow::slurp $route_file]]
    set figures [dict create]
    dict set figures setup_slack_ns [flow::metric $finish finish__timing__setup__ws $finish_file]
    dict set figures hold_slack_ns [flow::metric $finish finish__timing__hold__ws $finish_file]
    dict set figures route_violations [flow::metric $route detailedroute__route__drc_errors $route_file]
    dict set figures cells [flow::metric $finish finish__design__instance__count $finish_file]
    dict set figures fill_cells [flow::metric $finish finish__design__instance__count__class:fill_cell $finish_file]
    dict set figures die_area_um2 [flow::metric $finish finish__design__die__area $finish_file]
    return $figures
}

# CPU seconds of make and every tool under it
proc flow::cpu_seconds {text} {
    if {![regexp -line {^flow CPU time: user ([0-9.]+) sys ([0-9.]+)$} $text -> user system]} {
        flow::fail "the flow log has no CPU time"
    }
    return [expr {$user + $system}]
}

# Run ORFS with its outputs under work, and print its steps as they start
# make runs from work, so that files the tools leave in their working folder
# land there and not in FLOW_HOME. The flow's make must not join the job server
# of a make that called this script: run in parallel, its floorplan steps race.
proc flow::run_orfs {work} {
    variable root
    set command [list env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
        time -f {flow CPU time: user %U sys %S} make --file=[file join $::env(FLOW_HOME) Makefile] \
        FLOW_HOME=$::env(FLOW_HOME) WORK_HOME=$work \
        DESIGN_CONFIG=[file join $root flow config.mk] NUM_CORES=2]
    set log [open [file join $work flow.log] w]
    set pipe [open "| [list {*}$command 2>@1]" r]
    while {[gets $pipe line] >= 0} {
        puts $log $line
        if {[regexp {^Running (\S+)\.tcl, stage (\S+)} $line -> script stage]} {
            flow::note "$stage ($script)"
        } elseif {[regexp {scripts/synth\.sh \S+/(\w+)\.tcl} $line -> script]} {
            flow::note "yosys ($script)"
        } elseif {[regexp {klayout\.sh} $line]} {
            flow::note "merging the GDS"
        }
    }
    close $log
    if {[catch {close $pipe}]} {
        set errors [regexp -all -inline -line {^.*\m(?:Error|ERROR)\M.*$} [flow::slurp [file join $work flow.log]]]
        flow::fail "the flow failed at '[string trim [lindex $errors 0]]'; see [file join $work flow.log]"
    }
}

proc flow::main {argv} {
    variable root; variable platform; variable design
    if {[llength $argv] != 1} {flow::fail "usage: tclsh scripts/logic_flow.tcl WORKDIR"}
    if {![info exists ::env(FLOW_HOME)] || ![file exists [file join $::env(FLOW_HOME) Makefile]]} {
        flow::fail "FLOW_HOME does not point at ORFS's flow folder"
    }
    set work [file normalize [lindex $argv 0]]
    file mkdir $work

    # Clear the last run, so that no old report can stand in for a new one
    foreach folder {logs objects reports results} {
        file delete -force [file join $work $folder]
    }
    file delete -force [file join $work $design.routed.v]

    # Run the stock flow
    flow::note "running ORFS on rtl/$design.sv into $work"
    set start [clock milliseconds]
    cd $work
    flow::run_orfs $work
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]
    set cpu [flow::cpu_seconds [flow::slurp [file join $work flow.log]]]
    flow::note [format "flow took %.0f s wall and %.0f s CPU" $wall $cpu]

    # Keep the routed netlist with its fill
    set results [file join $work results $platform $design base]
    set netlist [file join $results 6_final_all_cells.v]
    if {![file exists $netlist]} {flow::fail "the flow wrote no $netlist"}
    file copy -force $netlist [file join $work $design.routed.v]
    flow::note "routed netlist in [file join $work $design.routed.v]"

    # Print the figures
    set figures [flow::figures [file join $work logs $platform $design base]]
    dict for {name value} $figures {flow::emit $name $value}
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
