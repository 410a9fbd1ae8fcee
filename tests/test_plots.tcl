# Tests of the datasheet plots
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts plots.tcl]
source [file join $root tests harness.tcl]
set cases [file join $root tests cases]

# Readback: 124 codes per volt above 1.2 V at 27 C, 3% more gain at 85 C, 1% less at -20 C
set figures [plot::log_figures [file join $cases plots_run spec readback tt command.log]]
check "readback: seven excess biases" [plot::bias_names $figures code_27c_] {1v5 1v75 2v0 2v25 2v5 2v75 3v0}
set vex {1.5 1.75 2.0 2.25 2.5 2.75 3.0}
set codes [dict create]
foreach temp {27 -20 85} {
    set list {}
    foreach v $vex {lappend list [dict get $figures code_[string map {- m} $temp]c_[string map {. v} $v]]}
    dict set codes $temp $list
}
set fit [plot::readback_errors $vex $codes]
check "readback: gain of the 27 C line" [dict get $fit gain] [expr {1 / 124.0}] 1e-12
check "readback: offset of the 27 C line" [dict get $fit offset] 1.2 1e-9
check "readback: none at 27 C" [tcl::mathfunc::max {*}[lmap e [dict get $fit errors 27] {expr {abs($e)}}]] 0.0 1e-9
check "readback: 85 C reads 54 mV high at 3.0 V" [lindex [dict get $fit errors 85] end] 54.0 1e-6
check "readback: 85 C reads 9 mV high at 1.5 V" [lindex [dict get $fit errors 85] 0] 9.0 1e-6
check "readback: -20 C reads 18 mV low at 3.0 V" [lindex [dict get $fit errors -20] end] -18.0 1e-6
check_error "readback: no 27 C codes" {plot::readback_errors $vex [dict create 85 [dict get $codes 85]]}
check_error "readback: a code short" {plot::readback_errors $vex [dict create 27 [dict get $codes 27] 85 [lrange [dict get $codes 85] 0 5]]}

# Density: end bins at 2 and 10 and the overrange code 1023 are dropped;
# the double-width code 5 takes the INL to 1, two half-width codes bring it back
set hits [lrepeat 1024 0]
foreach code {2 3 4 5 6 7 8 9 10 1023} count {3 10 10 20 10 5 5 10 4 500} {lset hits $code $count}
set result [plot::density $hits]
check "density: first code kept" [dict get $result first] 3
check "density: last code kept" [dict get $result last] 9
check "density: mean hits" [dict get $result mean] 10.0
set dnl [dict get $result dnl]
set inl [dict get $result inl]
check "density: DNL of the double-width code" [lindex $dnl 2] 1.0
check "density: DNL of a half-width code" [lindex $dnl 4] -0.5
check "density: INL after the double-width code" [lindex $inl 2] 1.0
check "density: INL peak" [tcl::mathfunc::max {*}$inl] 1.0
check "density: INL at the last code" [lindex $inl end] 0.0 1e-12
check "density: one value per code" [llength $inl] 7
check_error "density: too few codes hit" {plot::density [lreplace [lrepeat 1024 0] 4 5 9 9]}
check_error "density: short list" {plot::density [lrepeat 1000 1]}

# Wave file with a time column for every vector
lassign [plot::read_waves [file join $cases plots_waves.txt] 6] time columns
check "waves: three time points" [llength $time] 3
check "waves: time of the last point" [lindex $time end] 2e-9 1e-18
check "waves: enable rises" [lindex $columns 0 1] 1.2
check "waves: anode is the sixth vector" [lindex $columns 5 2] 3.1
check_error "waves: wrong vector count" {plot::read_waves [file join $cases plots_waves.txt] 5}

# Missing inputs
check_error "figure: missing figure names itself" {plot::figure $figures code_85c_3v5 command.log}
if {[catch {plot::figure $figures code_85c_3v5 command.log} message]} {
    check "figure: message names the figure" [string match "*code_85c_3v5*" $message] 1
}
set arguments_file [file join $root build test_plots_arguments.txt]
file mkdir [file dirname $arguments_file]
foreach {name text} {good "+stage0=0.247000\n+period_at=3.3,19.2\n" garbled "+stage0=0.247\nstage1 0.25\n" empty "\n"} {
    set handle [open $arguments_file w]
    puts -nonewline $handle [subst -nocommands -novariables $text]
    close $handle
    if {$name eq "good"} {
        check "model arguments: read one a line" [plot::model_arguments $arguments_file] {+stage0=0.247000 +period_at=3.3,19.2}
    } else {
        check_error "model arguments: $name file" {plot::model_arguments $arguments_file}
    }
}
file delete $arguments_file
check_error "model arguments: missing file" {plot::model_arguments [file join $cases no_such_arguments.txt]}
check_error "file: missing log" {plot::log_figures [file join $cases plots_run spec readback ss_cold command.log]}

# The script as run from make
set output_dir [file join $root build test_plots]
file delete -force $output_dir
set script [file join $root scripts plots.tcl]
set status [catch {exec tclsh $script [file join $cases plots_run] $output_dir --only readback 2>@1} output]
puts $output
check "script: readback drawn" $status 0
check "script: PNG written" [file isfile [file join $output_dir readback.png]] 1
if {[file isfile [file join $output_dir readback.png]]} {
    check "script: PNG under 60 kB" [expr {[file size [file join $output_dir readback.png]] < 60 * 1024}] 1
}
set status [catch {exec tclsh $script [file join $cases plots_missing] $output_dir --only readback 2>@1} output]
puts $output
check "script: missing figure fails" $status 1
check "script: missing figure is named" [string match "*code_85c_2v5*" $output] 1
set status [catch {exec tclsh $script [file join $cases plots_run] $output_dir --only wake 2>@1} output]
puts $output
check "script: missing wave file fails" $status 1
check "script: missing wave file is named" [string match "*wake_waves is missing*" $output] 1
set status [catch {exec tclsh $script [file join $cases no_such_run] $output_dir 2>@1} output]
puts $output
check "script: missing run folder fails" $status 1
check "script: missing run folder is named" [string match "*no_such_run does not exist*" $output] 1
file delete -force $output_dir

finish
