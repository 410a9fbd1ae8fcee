# Tests of the model's parameters and code density
source [file join [file dirname [info script]] .. scripts hpw_measure.tcl]
source [file join [file dirname [info script]] .. scripts model_runs.tcl]
source [file join [file dirname [info script]] harness.tcl]

# Make crossings from stage delays in ns, after a slow first transition
proc crossings_for {stages count {first 0.4}} {
    set t [expr {1e-9 + $first * 1e-9}]
    set list [list $t]
    for {set n 1} {$n < $count} {incr n} {
        set t [expr {$t + [lindex $stages [expr {(4 + $n) % 8}]] * 1e-9}]
        lappend list $t
    }
    return $list
}

# Stage delays: each stage lands in its own slot, in both orders of size
set rising {0.20 0.21 0.22 0.23 0.24 0.25 0.26 0.27}
set falling [lreverse $rising]
foreach name {rising falling} {
    set got [model::stage_delays [crossings_for [set $name] 12]]
    foreach k {0 3 7} {
        check "stage delays, $name: stage $k" [lindex $got $k] [lindex [set $name] $k] 1e-9
    }
}
set got [model::stage_delays [crossings_for $rising 20 0.9]]
check "stage delays: slow first transition left out" [lindex $got 5] 0.25 1e-9
check "stage delays: two periods averaged" [lindex $got 1] 0.21 1e-9
check_error "stage delays: too few crossings" {model::stage_delays [crossings_for $rising 8]}
check_error "stage delays: crossings out of order" {model::stage_delays {1 2 3 4 5 4.5 6 7 8 9 10 11}}
check_error "stage delays: garbled crossing" {model::stage_delays {1 2 3 4 5 x 6 7 8 9 10 11}}

# Crossings: printed after en_rise, returned as times
set found [model::crossings [dict create en_rise 1e-9 crossing_1 0.5e-9 crossing_2 0.75e-9]]
check "crossings: first after EN" [lindex $found 0] 1.5e-9 1e-18
check "crossings: second after EN" [lindex $found 1] 1.75e-9 1e-18
check "crossings: stop at the first gap" [llength [model::crossings [dict create en_rise 0 crossing_1 1 crossing_3 3]]] 1
check_error "crossings: no EN rise" {model::crossings [dict create crossing_1 0.5e-9]}

# Period table: a ring whose period grows by 1% every period
proc slowing_crossings {count} {
    set list {}
    set t 2e-9
    for {set n 0} {$n < $count} {incr n} {
        set stage 0.25e-9
        if {$n >= 4} {set stage [expr {0.25e-9 * (1 + 0.01 * (($n - 4) / 8))}]}
        set t [expr {$t + $stage}]
        lappend list $t
    }
    return $list
}
set flat {0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.25}
lassign [model::period_table [slowing_crossings 36] 1e-9 $flat] at scale
check "period table: one point a whole period" [llength $at] 4
check "period table: first period at one" [lindex $scale 0] 1.0 1e-9
check "period table: third period 2% slower" [lindex $scale 2] 1.02 1e-9
check "period table: middle of the first period after EN rose" [lindex $at 0] 3.0 1e-6
lassign [model::period_table [slowing_crossings 36] 1e-9 [lmap x $flat {expr {$x * 2}}]] - scale
check "period table: scale against the stage delays given" [lindex $scale 0] 0.5 1e-9
lassign [model::period_table [lreverse [lmap t [slowing_crossings 36] {expr {-$t}}]] -40e-9 $flat] - falling
check "period table: a ring that speeds up" [expr {[lindex $falling end] < [lindex $falling 0]}] 1
check_error "period table: crossings out of order" {
    model::period_table [lreplace [slowing_crossings 36] 11 11 0] 1e-9 $flat
}
check_error "period table: garbled crossing" {model::period_table [lreplace [slowing_crossings 36] 5 5 x] 1e-9 $flat}
check_error "period table: too few crossings" {model::period_table [slowing_crossings 10] 1e-9 $flat}
check_error "period table: seven stage delays" {model::period_table [slowing_crossings 36] 1e-9 [lrange $flat 0 6]}
check "period table: plus-arguments" [model::table_plusargs {{1.5 3.25} {1.0 1.02}}] \
    {+period_at=1.5000,3.2500 +period_scale=1.000000,1.020000}
check_error "period table: plus-arguments of unequal lists" {model::table_plusargs {{1.5 3.25} {1.0}}}
check_error "period table: empty plus-arguments" {model::table_plusargs {{} {}}}

# Model with a period table: 2% slower from 100 ns on
set root [file normalize [file join [file dirname [info script]] ..]]
set plain [lindex [model::codes [model::run $root +width=200.1]] 0]
set slower [lindex [model::codes [model::run $root +width=200.1 +period_at=99,101 +period_scale=1.0,1.02]] 0]
check "model table: codes before the step agree" \
    [model::codes [model::run $root +width=60.1 +period_at=99,101 +period_scale=1.0,1.02]] [model::codes [model::run $root +width=60.1]]
check "model table: 2% slower over the last 100 ns" [expr {$plain - $slower}] [expr {round(0.02 / 1.02 * 100 / 0.249 * 1)}] 1
set early [lindex [model::codes [model::run $root +width=60.1 +freeze=-0.5]] 0]
set zero [lindex [model::codes [model::run $root +width=60.1 +freeze=0.0]] 0]
check "model freeze: half a nanosecond before EN falls reads two stages fewer" [expr {$zero - $early}] 2 0
check_error "model table: unequal lists" {model::run $root +width=60.1 +period_at=1,2 +period_scale=1.0}
check_error "model table: garbled scale" {model::run $root +width=60.1 +period_at=1,2 +period_scale=1.0,x}

# Ring timing: a ring of 0.25 ns stages frozen at a known phase
proc ring_figures {stages freeze_phase} {
    set crossings [crossings_for $stages 16]
    set figures [dict create en_rise 1e-9]
    set n 1
    foreach t $crossings {dict set figures crossing_$n [expr {$t - 1e-9}]; incr n}
    dict set figures en_fall [expr {[lindex $crossings end] + 0.6e-9}]
    dict set figures done_rise [expr {[lindex $crossings end] + 1.2e-9}]
    dict set figures wr_rise [expr {[lindex $crossings end] + 5.2e-9}]
    dict set figures ck0_rise [expr {[lindex $crossings 11] + 0.075e-9}]
    dict set figures ck2_rise [expr {[lindex $crossings 13] + 0.075e-9}]
    set differences [model_pairs $freeze_phase 1.2]
    foreach k {0 1 2 3} {dict set figures frozen_$k [lindex $differences $k]}
    dict set figures swing 1.2
    return $figures
}

# Pair differences at phase theta, each crossing linear over a stage
proc model_pairs {theta swing} {
    set differences {}
    for {set k 0} {$k < 8} {incr k} {
        set x [expr {fmod($theta - $k + 16.0, 8.0)}]
        if {$x < 1} {set d [expr {$swing * $x}]} elseif {$x < 3} {set d $swing} elseif {$x < 5} {
            set d [expr {$swing * (4 - $x)}]} elseif {$x < 7} {set d [expr {-$swing}]} else {set d [expr {$swing * ($x - 8)}]}
        lappend differences $d
    }
    return $differences
}

set even {0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.25}
# 16 crossings end at phase 20 (4 modulo 8); EN falls 0.6 ns later and the
# ring freezes at phase 4.5 + 16 + 4 = 24.5, 1.125 ns after the last crossing
set timing [model::ring_timing [ring_figures $even 0.5]]
check "ring timing: freeze" [dict get $timing freeze] 0.525 1e-6
check "ring timing: start of the steady ring" [dict get $timing start] 0.15 1e-6
check "ring timing: done" [dict get $timing done_delay] 0.6 1e-6
check "ring timing: write" [dict get $timing wr_delay] 4.0 1e-6
check "ring timing: clock lag in stages" [dict get $timing clock_lag] 0.3 1e-6
set slow [ring_figures $even 0.5]
for {set n 2} {$n <= 16} {incr n} {dict set slow crossing_$n [expr {[dict get $slow crossing_$n] + 0.2e-9}]}
dict set slow en_fall [expr {[dict get $slow en_fall] + 0.2e-9}]
check "ring timing: a slow second transition moves the start" [dict get [model::ring_timing $slow] start] 0.35 1e-6
set late [model::ring_timing [ring_figures $even 1.5]]
check "ring timing: a later freeze reads later" [dict get $late freeze] 0.775 1e-6
check_error "ring timing: missing frozen pair" {
    model::ring_timing [dict remove [ring_figures $even 0.5] frozen_2]
}

# Anode step: 0.05 V at 1.5 V and 0.08 V at 3.0 V, at 0.0326 V/ns and 0.5 ns on
proc above_for {vex drop} { expr {0.5e-9 + ($vex - $drop - 1.1) / 0.0326 * 1e-9} }
lassign [model::anode_drop 0.0326 1.1 [list 1.5 [above_for 1.5 0.05]] [list 3.0 [above_for 3.0 0.08]] 0.5e-9] drop gain
check "anode drop: intercept" $drop 0.02 1e-9
check "anode drop: gain" $gain 0.02 1e-9
check_error "anode drop: avalanches in the wrong order" {
    model::anode_drop 0.0326 1.1 [list 3.0 [above_for 3.0 0.08]] [list 1.5 [above_for 1.5 0.05]] 0.5e-9
}
check_error "anode drop: garbled time" {model::anode_drop 0.0326 1.1 {1.5 x} {3.0 5e-8} 0.5e-9}

# Plus-arguments
check "plusargs: stages and a value" [model::plusargs [dict create stages $even start 1.0]] \
    "+stage0=0.250000 +stage1=0.250000 +stage2=0.250000 +stage3=0.250000 +stage4=0.250000 +stage5=0.250000 +stage6=0.250000 +stage7=0.250000 +start=1.000000"

# Model output
check "codes: read in order" [model::codes "vex = 1.5 V  width = 10 ns  code = 38\nvex = 3.0 V  width = 56 ns  code = 227"] {38 227}
check_error "codes: none printed" {model::codes "error: give +vex"}
set text ""
for {set k 0} {$k < 1024} {incr k} {append text "hits $k [expr {$k == 5 ? 3 : 16}]\n"}
check "hits: read" [lindex [model::hits $text] 5] 3
check_error "hits: a code missing" {model::hits [string map {"hits 700 16\n" ""} $text]}

# Hits of two parts of a ramp
set low [lrepeat 1024 0]
set high [lrepeat 1024 0]
lset low 10 7
lset high 10 9
lset high 500 16
check "add hits: one code from both parts" [lindex [model::add_hits $low $high] 10] 16
check "add hits: other order" [lindex [model::add_hits $high $low] 10] 16
check "add hits: a code from one part" [lindex [model::add_hits $low $high] 500] 16
check_error "add hits: short list" {model::add_hits [lrange $low 0 1000] $high}
check_error "add hits: not a count" {model::add_hits [lreplace $low 3 3 x] $high}

# Code density: one code at double width and its neighbour at nothing
set hits [lrepeat 1024 0]
for {set k 4} {$k <= 1019} {incr k} {lset hits $k 16}
lset hits 1023 50
check "density: even hits" [dict get [model::density $hits] inl] 0.0 1e-9
set wide $hits
lset wide 300 32
lset wide 301 8
lset wide 302 8
set result [model::density $wide]
check "density: INL of a double-width code" [dict get $result inl] 1.0 1e-9
check "density: DNL of a double-width code" [dict get $result dnl] 1.0 1e-9
check "density: end bins dropped" "[dict get $result first] [dict get $result last]" "5 1018"
set narrow $hits
lset narrow 600 8
lset narrow 601 24
check "density: INL of a narrow code, other sign" [dict get [model::density $narrow] inl] -0.5 1e-9
set gap $hits
lset gap 500 0
check_error "density: a missing code inside the ramp" {model::density $gap}
check_error "density: short list" {model::density [lrange $hits 0 999]}

finish
