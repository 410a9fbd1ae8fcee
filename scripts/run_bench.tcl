# haapulsewidth command benches
# Run from the project root by signoff: tclsh scripts/run_bench.tcl BENCH

source [file join [file dirname [info script]] hpw_measure.tcl]
source [file join [file dirname [info script]] logic_leakage.tcl]
source [file join [file dirname [info script]] device_voltages.tcl]
source [file join [file dirname [info script]] model_runs.tcl]

namespace eval bench {
    variable root [pwd]
    variable dir ""
    variable header ""
    variable netlist ""
    variable vdd 0
    variable corner ""
    variable target_ua 5.0
    variable retries 0
}

# Say what is going on, without looking like a figure
proc bench::note {message} {
    puts "  .. $message"
    flush stdout
}

# Print one figure
proc bench::emit {name value} {
    puts [format "%s = %.6g" $name $value]
    flush stdout
}

# Read the environment that signoff sets
proc bench::setup {} {
    variable dir; variable header; variable netlist; variable vdd; variable corner
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER PDK_ROOT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            hpw::fail "$name is not set; run this through signoff"
        }
    }
    set dir $::env(SIGNOFF_DIR)
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    set vdd $::env(SIGNOFF_VDD)
    set corner $::env(SIGNOFF_CORNER)
    foreach path [list $dir $header $netlist] {
        if {![file exists $path]} {hpw::fail "$path does not exist"}
    }
    hpw::numbers SIGNOFF_VDD [list $vdd]

    # Load the kit's compact models the way the kit's own .spiceinit does
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set init [open [file join $dir .spiceinit] w]
    puts $init "set num_threads=1"
    puts $init "set ng_nomodcheck"
    puts $init "set numdgt=10"
    variable root
    puts $init "setcs sourcepath = ( \$sourcepath '$root' )"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        set path [file join $osdi $model.osdi]
        if {![file exists $path]} {hpw::fail "kit model $path is missing"}
        puts $init "osdi $path"
    }
    close $init
}

# Read a bench file, drop its title and .end, set the trim code and paths
# An empty trim code is for decks without the bias.
proc bench::body {file trim_code {replace {}}} {
    variable root; variable dir
    set path [file join $root $file]
    if {![file exists $path]} {hpw::fail "bench file $file is missing"}
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines [bench::expand [lrange [split $text "\n"] 1 end]]
    set out {}
    set found_trim 0
    foreach line $lines {
        if {[regexp -nocase {^\s*\.end\s*$} $line]} continue
        if {[regexp -nocase {^\s*\.param\s+trim_code\s*=} $line]} {
            set line ".param trim_code=$trim_code"
            set found_trim 1
        }
        foreach {pattern text} $replace {
            if {[regexp -nocase $pattern $line]} {set line $text}
        }
        regsub -nocase {^(\s*\.include\s+)(benches|spice)/} $line "\\1$root/\\2/" line
        regsub {\$ROOT/build/rtl/hpw_ctrl} $line "$dir/hpw_ctrl.vvp" line
        lappend out $line
    }
    if {!$found_trim && $trim_code ne ""} {hpw::fail "$file has no '.param trim_code=' line"}
    return [join $out "\n"]
}

# Put the bench's own include files in line, so their paths can be set too
proc bench::expand {lines} {
    variable root
    set out {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.include\s+(benches/\S+\.inc)\s*$} $line -> file]} {
            set path [file join $root $file]
            if {![file exists $path]} {hpw::fail "include file $file is missing"}
            set handle [open $path]
            set text [read $handle]
            close $handle
            lappend out "* $file"
            lappend out {*}[split $text "\n"]
        } else {
            lappend out $line
        }
    }
    return $out
}

# Write a deck around a body, run ngspice, return its figures
proc bench::run_deck {name title body} {
    return [lindex [bench::run_decks [list [list $name $title $body]]] 0]
}

# Run decks side by side, one ngspice process each, and return their figures
# A deck that stops with "timestep too small" runs once more with the time-step
# tolerance that ngspice itself picks for decks with XSPICE parts (xtrtol=1),
# which takes about three times the CPU time; the bench prints how often.
proc bench::run_decks {decks} {
    variable retries; variable dir
    set names [bench::start_decks $decks]
    set again {}
    foreach deck $decks name $names {
        lassign $deck - title body
        set status [bench::deck_status $name]
        if {$status eq "timestep"} {
            bench::note "$name stopped with timestep too small; running it again with xtrtol=1"
            incr retries
            regsub -all {set xtrtol=7} $body {set xtrtol=1} body
            lappend again [list ${name}_retry $title $body]
        } elseif {$status ne "ok"} {
            hpw::fail $status
        }
    }
    if {[llength $again]} {
        foreach name [bench::start_decks $again] {
            set status [bench::deck_status $name]
            if {$status ne "ok"} {hpw::fail $status}
            set names [lmap old $names {expr {"${old}_retry" eq $name ? $name : $old}}]
        }
    }

    set results {}
    foreach name $names {
        set handle [open [file join $dir $name.log]]
        set text [read $handle]
        close $handle
        set figures [hpw::parse_figures $text]
        if {![dict exists $figures deck_done]} {hpw::fail "$name stopped before its end; see [file join $dir $name.log]"}
        lappend results $figures
    }
    return $results
}

# Write each deck and run them all at once; return their names
proc bench::start_decks {decks} {
    variable dir; variable header; variable netlist
    set names {}
    set jobs {}
    foreach deck $decks {
        lassign $deck name title body
        set handle [open [file join $dir $name.sp] w]
        puts $handle "* $title"
        puts $handle ".include $header"
        puts $handle ".include $netlist"
        puts $handle $body
        puts $handle ".end"
        close $handle
        file delete [file join $dir $name.status]
        lappend names $name
        lappend jobs "(ngspice -b '$name.sp' > '$name.log' 2>&1; echo \$? > '$name.status') &"
    }
    bench::note "running [join $names {, }]"
    exec -ignorestderr sh -c "cd '$dir' || exit 1; [join $jobs { }] wait"
    return $names
}

# Read how one deck ended: ok, timestep, or the reason it failed
proc bench::deck_status {name} {
    variable dir
    set log [file join $dir $name.log]
    set code_file [file join $dir $name.status]
    if {![file exists $log] || ![file exists $code_file]} {return "ngspice left no log or status for $name"}
    set handle [open $log]
    set text [read $handle]
    close $handle
    set handle [open $code_file]
    set code [string trim [read $handle]]
    close $handle
    if {[regexp -nocase {timestep too small} $text]} {return timestep}
    if {$code ne "0"} {return "ngspice failed on $name (exit $code); see $log"}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*warning} $line]} continue
        if {[regexp -nocase {(^|\s)error\b|aborted|no such vector|failed|mismatched} $line]} {
            return "ngspice reported a problem in $name: [string trim $line]; see $log"
        }
    }
    return ok
}

# Compile the logic into the run folder
proc bench::compile_logic {} {
    variable root; variable dir
    bench::note "compiling rtl/hpw_ctrl.sv"
    exec iverilog -g2012 -o [file join $dir hpw_ctrl.vvp] [file join $root rtl hpw_ctrl.sv] 2>@1
}

# Search the trim code on the bias current at 27 C
proc bench::trim {} {
    variable target_ua
    set figures [bench::run_deck trim "bias trim search" [bench::body benches/bias_trim.sp 0]]
    set currents {}
    for {set code 0} {$code < 8} {incr code} {
        lappend currents [hpw::figure $figures iq_code$code]
    }
    set code [hpw::pick_trim $currents $target_ua]
    bench::emit trim_code $code
    bench::emit bias_ua [lindex $currents $code]
    return $code
}

# Chain: widths, stage delay and codes of the whole circuit
proc bench::chain {trim_code} {
    bench::compile_logic
    set figures [bench::run_deck chain "whole-circuit chain" [bench::body benches/chain.sp $trim_code]]
    set stage_delay [hpw::figure $figures stage_delay]
    set names {1 2 3 q 4 5}
    set widths {}
    set codes {}
    foreach k $names {
        lappend widths [hpw::figure $figures width_$k]
        lappend codes [expr {round([hpw::figure $figures code_$k])}]
    }
    set error [hpw::code_error [lrange $codes 0 2] [lrange $widths 0 2] $stage_delay]

    # Count conversions that came out right
    set expected [llength $names]
    set right 0
    foreach k {0 1 2 3 4 5} {
        set width [lindex $widths $k]
        set code [lindex $codes $k]
        if {$width / $stage_delay >= 1020} {
            if {$code == 1023} {incr right}
        } elseif {abs([hpw::code_error [list $code] [list $width] $stage_delay]) <= 2} {
            incr right
        }
    }
    set half [hpw::figure $figures half_vdd]
    set extra [expr {round([hpw::figure $figures ready_edges]) - $expected}]
    if {round([hpw::figure $figures code_held]) != [lindex $codes 0]} {incr extra}
    if {[hpw::figure $figures ready_held] < $half} {incr extra}
    if {[hpw::figure $figures ready_gap] > $half} {incr extra}

    bench::emit code_error_lsb [expr {abs($error)}]
    bench::emit lsb_ps [expr {$stage_delay * 1e12}]
    # Take the 1.5 V width from the avalanche at re-arming, which has no
    # afterpulses: where the first one's EN is still high at the afterpulse
    # 11.5 ns later (ss_cold), EN runs on through it.
    bench::emit width_1v5_ns [expr {[lindex $widths 3] * 1e9}]
    bench::emit width_1v5_first_ns [expr {[lindex $widths 0] * 1e9}]
    bench::emit width_2v25_ns [expr {[lindex $widths 1] * 1e9}]
    bench::emit width_3v0_ns [expr {[lindex $widths 2] * 1e9}]
    bench::emit span_ns [expr {([lindex $widths 2] - [lindex $widths 3]) * 1e9}]
    foreach k $names code $codes {bench::emit code_$k $code}
    bench::emit conversions_expected $expected
    bench::emit conversions_right $right
    bench::emit conversions_wrong [expr {$expected - $right + abs($extra)}]
}

# Device ratings: probe lines for every MOS of the macro, flattened from the
# netlist that the run simulates
proc bench::probe_lines {} {
    variable root; variable netlist
    set defined {}
    foreach path [list $netlist [file join $root spice hpw_logic_power.spice] [file join $root spice hpw_macro.spice]] {
        set handle [open $path]
        set defined [devices::subcircuits [read $handle] $defined]
        close $handle
    }
    set top "xm anode vref enable trim2 trim1 trim0 arm en busy done wr ck0 ck2 q0 q1 q2 q3 q4 q5 q6 q7 enl awake ready c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 vddl vddh vdd 0 hpw_macro"
    set found [devices::flatten $defined $top "" {}]
    set hv [llength [lsearch -all -index 0 $found hv]]
    set lv [llength [lsearch -all -index 0 $found lv]]
    if {$hv == 0 || $lv == 0} {hpw::fail "the flattened macro has $hv hv and $lv lv devices"}
    bench::note "probing $hv hv and $lv lv devices"
    return [devices::probes $found]
}

# Pass a deck's own figures through
proc bench::passthrough {file trim_code names {logic 0}} {
    if {$logic} {bench::compile_logic}
    set name [file rootname [file tail $file]]
    set figures [bench::run_deck $name $name [bench::body $file $trim_code]]
    foreach figure $names {bench::emit $figure [hpw::figure $figures $figure]}
    return $figures
}

# Wake: release to the first code, twice
proc bench::wake {trim_code} {
    bench::compile_logic
    set body [bench::body benches/wake.sp $trim_code]

    # Probe the device ratings at ff_hot over the whole run: power-down, release,
    # wake, conversions and the enable dropped mid-pulse
    variable corner
    set probed [expr {$corner eq "ff_hot"}]
    if {$probed} {
        set cut [string first {echo "deck_done = 1"} $body]
        if {$cut < 0} {hpw::fail "benches/wake.sp has no deck_done line"}
        set probes [join [bench::probe_lines] "\n"]
        set body "[string range $body 0 $cut-1]$probes\n[string range $body $cut end]"
        if {![regsub -line {^save .*$} $body "save all" body]} {hpw::fail "benches/wake.sp has no save line"}
        if {![regsub -line {^tran 100p } $body "tran 10p " body]} {hpw::fail "benches/wake.sp has no 'tran 100p' line"}
    }
    set figures [bench::run_deck wake "whole-circuit wake" $body]
    if {$probed} {
        foreach category {hv_gate hv_ds lv_gate lv_ds} {
            bench::emit ${category}_max_v [hpw::figure $figures ${category}_max]
        }
    }
    set wake_1 [hpw::figure $figures wake_1]
    set wake_2 [hpw::figure $figures wake_2]
    set code_1 [expr {round([hpw::figure $figures code_1])}]
    set code_2 [expr {round([hpw::figure $figures code_2])}]
    bench::emit wake_ns [expr {max($wake_1, $wake_2) * 1e9}]
    bench::emit wake_first_ns [expr {$wake_1 * 1e9}]
    bench::emit wake_anode_high_ns [expr {$wake_2 * 1e9}]
    bench::emit anode_at_release_v [hpw::figure $figures anode_at_release]
    bench::emit code_first $code_1
    bench::emit code_after_release $code_2
    bench::emit code_change_lsb [expr {abs($code_1 - $code_2)}]
    set half [hpw::figure $figures half_vdd]
    set dropped [expr {[hpw::figure $figures ready_dropped] > $half ? 1 : 0}]
    incr dropped [expr {[hpw::figure $figures ready_in_timer] > $half ? 1 : 0}]
    set missing [expr {[hpw::figure $figures awake_1] < $half ? 1 : 0}]
    incr missing [expr {[hpw::figure $figures awake_2] < $half ? 1 : 0}]
    bench::emit writes_in_power_down $dropped
    bench::emit awake_missing $missing
}

# INL from the unquantized ring phase at each freeze
proc bench::inl {trim_code} {
    set slope [hpw::figure [bench::run_deck slope "quench slope" [bench::body benches/slope.sp $trim_code]] slope_v_per_ns]
    bench::emit quench_slope_v_per_ns $slope
    bench::compile_logic
    set body [bench::body benches/inl.sp $trim_code [list {^\s*\.param\s+quench_slope\s*=} ".param quench_slope=$slope"]]
    set figures [bench::run_deck inl "whole-circuit INL" $body]
    set swing [hpw::figure $figures swing]
    set stage_delay [hpw::figure $figures stage_delay]
    set widths {4.1 12.7 21.3 29.9 38.6 47.2 55.8 63.9}
    set phases {}
    set misses 0
    for {set k 1} {$k <= 8} {incr k} {
        set differences {}
        foreach j {0 1 2 3} {lappend differences [hpw::figure $figures pulse_d${j}_$k]}
        foreach j {0 1 2 3} {lappend differences [expr {-[lindex $differences $j]}]}
        set theta [hpw::frozen_theta $differences $swing]
        set estimate [expr {[hpw::figure $figures pulse_en_width_$k] / $stage_delay}]
        set phase [hpw::unwrap_phase $theta $estimate 4]
        set code [expr {round([hpw::figure $figures pulse_code_$k])}]
        lappend phases $phase
        if {$code != int(floor($phase + 0.1)) && $code != int(floor($phase - 0.1))} {incr misses}
        bench::emit phase_$k $phase
        bench::emit code_$k $code
    }
    set inl [hpw::endpoint_inl $widths $phases]
    bench::emit inl_lsb [expr {abs([hpw::worst $inl])}]
    bench::emit floor_misses $misses
}

# Readback: one line fitted at 27 C, read at -20 and 85 C
proc bench::readback {trim_code} {
    bench::compile_logic
    set vex {1.5 1.75 2.0 2.25 2.5 2.75 3.0}
    set codes [dict create]
    set temps {27 -20 85}
    set decks {}
    foreach temp $temps {
        set name readback_[string map {- m} $temp]
        set body [bench::body benches/readback.sp $trim_code [list {^\s*option\s+temp\s*=} "option temp=$temp"]]
        lappend decks [list $name "whole-circuit readback at $temp C" $body]
    }
    foreach temp $temps figures [bench::run_decks $decks] {
        set list {}
        for {set k 1} {$k <= 7} {incr k} {lappend list [expr {round([hpw::figure $figures step_code_$k])}]}
        dict set codes $temp $list
        foreach code $list v $vex {bench::emit code_[string map {- m} $temp]c_[string map {. v} $v] $code}
    }
    set error [hpw::readback_error $vex [dict get $codes 27] [list [dict get $codes -20] [dict get $codes 85]]]
    lassign [hpw::fit_line [dict get $codes 27] $vex] offset gain
    bench::emit error_mv [expr {abs($error) * 1e3}]
    bench::emit gain_mv_per_code [expr {$gain * 1e3}]
}

# Short run: codes for three avalanches
proc bench::sim {trim_code} {
    bench::compile_logic
    set figures [bench::run_deck sim "whole-circuit short run" [bench::body benches/sim.sp $trim_code]]
    foreach k {1 2 3} {
        bench::emit code_$k [expr {round([hpw::figure $figures code_$k])}]
        bench::emit en_width_ns_$k [expr {[hpw::figure $figures en_width_$k] * 1e9}]
    }
}

# Power while converting, power-down current
proc bench::power {trim_code} {
    bench::compile_logic
    set figures [bench::run_deck power "whole-circuit power" [bench::body benches/power.sp $trim_code]]
    bench::emit analog_mw [hpw::figure $figures analog_mw]
    bench::emit idle_mw [hpw::figure $figures idle_mw]
}

proc bench::powerdown {trim_code} {
    variable root; variable corner; variable vdd
    set routed [file join $root build flow hpw_ctrl.routed.v]
    if {![file exists $routed]} {hpw::fail "$routed is missing; run make flow"}
    set netlist [leakage::read_netlist [leakage::slurp $routed]]
    bench::compile_logic
    set decks [list [list powerdown "whole-circuit power-down" [bench::body benches/powerdown.sp $trim_code]]]

    # Simulate the routed netlist behind the supply switch, held off
    # One operating point suffices, because the resets hold every register in power-down.
    set library [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set block [file join $root spice hpw_logic_power.spice]
    set pins [leakage::subckt_pins [leakage::slurp $library]]
    set levels [dict create rst_n 1 clk 0 ck0 0 ck2 1 busy 0 wr 0 ack 0 en 0]
    foreach bit {0 1 2 3 4 5 6 7} level {0 1 1 1 1 0 0 0} {dict set levels q\[$bit\] $level}
    set body [leakage::spice_body $netlist $pins $library $vdd $levels [dict create block $block mode off]]
    lappend decks [list logic_leakage "routed logic behind the supply switch in power-down" $body]
    set results [bench::run_decks $decks]
    set figures [lindex $results 0]
    set analog [hpw::figure $figures analog_ua]

    # Sum the library leakage of every routed cell
    set lib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
    set views [list [file join $lib sg13g2_stdcell_fast_1p32V_m40C.lib] [file join $lib sg13g2_stdcell_slow_1p08V_125C.lib]]
    set counts [leakage::netlist_counts $netlist]
    bench::note "summing the library leakage of [tcl::mathop::+ {*}[dict values $counts]] routed cells"
    set logic [leakage::library_ua $netlist $views]
    bench::emit logic_library_ua $logic

    # Check the simulated state and take the larger figure
    set simulation [lindex $results 1]
    bench::outputs_low $netlist $simulation "the simulated power-down state"
    set spice [hpw::figure $simulation logic_spice_ua]
    bench::emit logic_spice_ua $spice
    set logic [expr {max($logic, $spice)}]

    # Check at tt that vddl is up before enl releases the logic's resets
    if {$corner eq "tt"} {
        set body [leakage::spice_body $netlist $pins $library $vdd $levels [dict create block $block mode rise]]
        set rise [bench::run_deck logic_rise "routed logic behind the supply switch at enable" $body]
        set vddl_rise [hpw::figure $rise vddl_rise_ns]
        set enl_rise [hpw::figure $rise enl_rise_ns]
        bench::emit vddl_rise_ns $vddl_rise
        bench::emit enl_rise_ns $enl_rise
        if {$enl_rise <= $vddl_rise} {
            hpw::fail "enl crosses VDD/2 at $enl_rise ns, before vddl reaches 95% of VDD at $vddl_rise ns"
        }
        bench::outputs_low $netlist $rise "the supply ramp at enable"
    }

    bench::emit current_ua [expr {$analog + $logic}]
    bench::emit logic_ua $logic
    bench::emit analog_ua $analog
    bench::emit vdd_ua [hpw::figure $figures vdd_ua]
    bench::emit vddh_ua [hpw::figure $figures vddh_ua]
}

# Fail when a logic output in a simulation's figures rose past VDD/2
proc bench::outputs_low {netlist figures what} {
    variable vdd
    foreach output [dict get $netlist outputs] {
        set name output_[string map {[ _ ] {}} $output]
        if {[hpw::figure $figures $name] > $vdd / 2} {
            hpw::fail "$output is high in $what"
        }
    }
}

# Density: code-density INL of the model with this sample's stage delays,
# taken against the time since release over the full scale
proc bench::density {trim_code} {
    variable root
    set figures [bench::run_deck model_long "ring over the full scale" [bench::body benches/model_long.sp $trim_code]]
    set en_rise [hpw::figure $figures en_rise]
    set crossings [model::crossings $figures]
    set stages [model::stage_delays $crossings]
    set table [model::period_table $crossings $en_rise $stages]
    for {set k 0} {$k < 8} {incr k} {bench::emit stage${k}_ps [expr {[lindex $stages $k] * 1e3}]}
    lassign $table at scale
    bench::emit crossings [llength $crossings]
    bench::emit table_end_ns [lindex $at end]
    bench::emit period_first_scale [lindex $scale 0]
    bench::emit period_last_scale [lindex $scale end]
    bench::emit period_drift_pct [expr {([tcl::mathfunc::max {*}$scale] - [tcl::mathfunc::min {*}$scale]) * 100}]

    # Ramp the EN width from 1.5 ns past full scale, 17.37 steps an LSB
    # The quench and comparator keep the model's typical parameters: the ramp
    # is set in EN width, and they only map it to an excess bias. A whole
    # number of steps to the period would put the ramp in step with the ring,
    # so every code would get the same count whatever its width.
    set mean [expr {[tcl::mathop::+ {*}$stages] / 8.0}]
    set step [expr {$mean / 17.37}]
    set to [expr {1030 * $mean}]
    set widths [expr {int(floor(($to - 1.5) / $step)) + 1}]
    if {[lindex $at end] < $to - 5} {
        hpw::fail "the ring was timed to [format %.1f [lindex $at end]] ns after EN rose, short of the ramp's end at [format %.1f $to] ns"
    }

    # Interleave the ramp over four runs of the model side by side
    # Each run takes every fourth width, so that all four carry as many ring
    # periods.
    set parameters [concat [model::plusargs [dict create stages $stages]] [model::table_plusargs $table]]
    set runs {}
    set parts 4
    set end [expr {1.5 + ($widths - 0.5) * $step}]
    for {set part 0} {$part < $parts} {incr part} {
        lappend runs [list {*}$parameters +density_step=[format %.9f [expr {$parts * $step}]] \
            +density_from=[format %.9f [expr {1.5 + $part * $step}]] +density_to=[format %.9f $end]]
    }
    bench::note "running the model over $widths widths in $parts parts"
    set started [clock milliseconds]
    set outputs [model::run_parallel $root $runs]
    set seconds [expr {max(0.001, ([clock milliseconds] - $started) / 1000.0)}]
    set conversions 0
    set hits [lrepeat 1024 0]
    foreach output $outputs {
        if {![regexp -line {^conversions = (\d+)$} $output -> count]} {hpw::fail "the model printed no conversion count"}
        incr conversions $count
        set hits [model::add_hits $hits [model::hits $output]]
    }
    if {$conversions != $widths} {hpw::fail "the model made $conversions conversions of $widths widths"}

    # Keep the summed hits in the model's own format, for the datasheet's plot
    set handle [open [file join $::bench::dir model_density.txt] w]
    for {set k 0} {$k < 1024} {incr k} {puts $handle "hits $k [lindex $hits $k]"}
    puts $handle "conversions = $conversions"
    close $handle
    set result [model::density $hits]
    bench::emit conversions $conversions
    bench::emit conversions_per_s [expr {$conversions / $seconds}]
    bench::emit fewest_hits [dict get $result fewest]
    bench::emit first_code [dict get $result first]
    bench::emit last_code [dict get $result last]
    bench::emit dnl_lsb [expr {abs([dict get $result dnl])}]
    bench::emit inl_lsb [expr {abs([dict get $result inl])}]
}

# Agreement: the model's codes against the whole circuit's at the same excess biases
proc bench::agreement {trim_code} {
    variable root
    bench::compile_logic

    # Split the excess biases over two whole-circuit decks, each slot the EN
    # width at tt plus 110 ns, and hold one avalanche at 2.0 V for 215 ns in a
    # third, which keeps EN high for about 240 ns, near the full scale
    set runs {
        agreement_a {1.53 1.91 2.98} {121.4 133.1} {0.45 110}
        agreement_b {2.29 2.66} {144.6 156.0} {0.45 110}
        agreement_c {2.0} {400 10} {215 300}
    }
    set decks [list [list model_macro "model parameters" [bench::body benches/model_macro.sp $trim_code]] \
        [list model_long "ring over the full scale" [bench::body benches/model_long.sp $trim_code]]]
    foreach {name levels slots times} $runs {
        set padded [concat $levels [lrepeat [expr {3 - [llength $levels]}] [lindex $levels end]]]
        lassign $padded vex1 vex2 vex3
        lassign $slots slot1 slot2
        lassign $times hold tail
        set params ".param vex1=$vex1 vex2=$vex2 vex3=$vex3 slot1=${slot1}n slot2=${slot2}n count=[llength $levels]\
            hold1=${hold}n tail=${tail}n"
        lappend decks [list $name "whole-circuit agreement" \
            [bench::body benches/agreement.sp $trim_code [list {^\s*\.param\s+vex1\s*=} $params]]]
    }
    set results [bench::run_decks $decks]
    lassign $results blocks ring

    # Gather the circuit's codes and widths by excess bias, and the held pulse's
    set circuit [dict create]
    foreach {name levels slots times} [lrange $runs 0 7] figures [lrange $results 2 3] {
        foreach level $levels k {1 2 3} {
            if {$level eq ""} break
            dict set circuit $level [list [hpw::figure $figures code_$k] [hpw::figure $figures en_width_$k]]
        }
    }
    set figures [lindex $results 4]
    set full_code [expr {round([hpw::figure $figures code_1])}]
    set full_width [expr {[hpw::figure $figures en_width_1] * 1e9}]

    # Take the parameters from the block runs
    set parameters [model::ring_timing $blocks]
    set slope [hpw::figure $blocks slope_v_per_ns]
    dict set parameters quench_slope $slope
    set vref [hpw::figure $blocks vref_level]
    set vex_long [hpw::figure $blocks vex_long]
    set vex_short [hpw::figure $blocks vex_short]
    lassign [model::anode_drop $slope $vref \
        [list $vex_short [hpw::figure $blocks above_short]] [list $vex_long [hpw::figure $blocks above_long]] 0.5e-9] drop gain
    dict set parameters quench_drop $drop
    dict set parameters quench_drop_gain $gain
    dict set parameters vref $vref
    dict set parameters comparator_rise_short [expr {[hpw::figure $blocks rise_short] * 1e9}]
    dict set parameters comparator_rise_long [expr {[hpw::figure $blocks rise_long] * 1e9}]
    dict set parameters comparator_overdrive_short [expr {$vex_short - $vref}]
    dict set parameters comparator_overdrive_long [expr {$vex_long - $vref}]
    dict set parameters comparator_fall_short [expr {[hpw::figure $blocks fall_short] * 1e9}]
    dict set parameters comparator_fall_long [expr {[hpw::figure $blocks fall_long] * 1e9}]
    dict set parameters comparator_width_short [expr {[hpw::figure $blocks above_short] * 1e9}]
    dict set parameters comparator_width_long [expr {[hpw::figure $blocks above_long] * 1e9}]

    # Time the stages against the time since release over the full scale
    set en_rise [hpw::figure $ring en_rise]
    set crossings [model::crossings $ring]
    dict set parameters stages [model::stage_delays $crossings]
    set table [model::period_table $crossings $en_rise [dict get $parameters stages]]
    lassign $table at scale
    bench::emit period_first_scale [lindex $scale 0]
    bench::emit period_last_scale [lindex $scale end]
    dict for {name value} $parameters {
        if {$name eq "stages"} {
            for {set k 0} {$k < 8} {incr k} {bench::emit stage${k}_ps [expr {[lindex $value $k] * 1e3}]}
        } else {
            bench::emit $name $value
        }
    }

    # Run the model at the same excess biases and at the held pulse's EN width
    # The datasheet's plot runs it again from the arguments kept here.
    set vex {1.53 1.91 2.29 2.66 2.98}
    set arguments [concat [model::plusargs $parameters] [model::table_plusargs $table]]
    set handle [open [file join $::bench::dir model_arguments.txt] w]
    puts $handle [join $arguments "\n"]
    close $handle
    set output [model::run $root {*}$arguments +vex=[join $vex ,]]
    set model_codes [model::codes $output]
    if {[llength $model_codes] != [llength $vex]} {hpw::fail "the model gave [llength $model_codes] codes for [llength $vex] excess biases"}
    set worst 0
    foreach v $vex model_code $model_codes {
        if {![dict exists $circuit $v]} {hpw::fail "no whole-circuit deck converted $v V"}
        lassign [dict get $circuit $v] code width
        set code [expr {round($code)}]
        bench::emit code_[string map {. v} $v] $code
        bench::emit model_code_[string map {. v} $v] $model_code
        bench::emit en_width_[string map {. v} $v]_ns [expr {$width * 1e9}]
        set worst [expr {max($worst, abs($model_code - $code))}]
    }
    set output [model::run $root {*}$arguments +width=[format %.4f $full_width]]
    set model_code [lindex [model::codes $output] 0]
    bench::emit code_full $full_code
    bench::emit model_code_full $model_code
    bench::emit en_width_full_ns $full_width
    set worst [expr {max($worst, abs($model_code - $full_code))}]
    bench::emit code_diff_lsb $worst
}

# Place and route the logic, and pass the flow's figures through
proc bench::flow {} {
    variable root
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        hpw::fail "SIGNOFF_DIR is not set; run this through signoff"
    }
    set work [file join $::env(SIGNOFF_DIR) flow]
    set pipe [open "| [list tclsh [file join $root scripts logic_flow.tcl] $work] 2>@1" r]
    set text ""
    while {[gets $pipe line] >= 0} {
        puts $line
        flush stdout
        append text $line "\n"
    }
    if {[catch {close $pipe}]} {hpw::fail "the logic flow failed"}
    set figures [hpw::parse_figures $text]
    foreach name {setup_slack_ns hold_slack_ns route_violations} {hpw::figure $figures $name}
}

proc bench::main {argv} {
    if {[llength $argv] != 1} {hpw::fail "usage: tclsh scripts/run_bench.tcl BENCH"}
    set name [lindex $argv 0]
    set benches {chain wake inl readback power powerdown startup sim agreement density flow}
    if {$name ni $benches} {hpw::fail "unknown bench '$name'; one of: $benches"}
    if {$name eq "flow"} {
        bench::flow
        return
    }
    bench::setup

    set trim_code [bench::trim]
    switch -- $name {
        startup {bench::passthrough benches/startup.sp $trim_code {settle_ns iref_ua}}
        default {bench::$name $trim_code}
    }
    variable retries
    bench::emit decks_rerun $retries
}

if {[catch {bench::main $argv} message]} {
    puts stderr $message
    exit 1
}
