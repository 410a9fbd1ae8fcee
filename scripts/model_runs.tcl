# haapulsewidth model runs
# Parameters of the real-number model from block runs, the model's own runs,
# and the code-density INL.

namespace eval model {}

# Stage delays in ns, stage k taking the ring from phase k to k + 1
#   crossings: times of crossings 1..N from the held phase 4; crossing n takes
#   the ring into phase 4 + n modulo 8
# The first three intervals after the release are left out, because the ring
# is still leaving its held state.
proc model::stage_delays {crossings} {
    hpw::numbers "crossings" $crossings 12
    set sums {0 0 0 0 0 0 0 0}
    set counts {0 0 0 0 0 0 0 0}
    for {set n 4} {$n < [llength $crossings]} {incr n} {
        set interval [expr {[lindex $crossings $n] - [lindex $crossings $n-1]}]
        if {$interval <= 0} {hpw::fail "crossings [expr {$n}] and [expr {$n + 1}] are not in order"}
        set j [expr {(4 + $n) % 8}]
        lset sums $j [expr {[lindex $sums $j] + $interval}]
        lset counts $j [expr {[lindex $counts $j] + 1}]
    }
    set stages {}
    foreach sum $sums count $counts {
        if {$count == 0} {hpw::fail "too few crossings to time every stage"}
        lappend stages [expr {$sum / $count * 1e9}]
    }
    return $stages
}

# Crossing times in s from a deck's figures, which give them after en_rise
proc model::crossings {figures} {
    set en_rise [hpw::figure $figures en_rise]
    set crossings {}
    for {set n 1} {[dict exists $figures crossing_$n]} {incr n} {
        lappend crossings [expr {$en_rise + [hpw::figure $figures crossing_$n]}]
    }
    return $crossings
}

# Relative ring period against the time since EN rose, one point a period
#   crossings: times in s of crossings 1..N from the held phase 4
#   en_rise: time in s at which EN rose; stages: the model's stage delays in ns
# Each period runs over eight intervals from crossing 4 on, the first that
# model::stage_delays keeps, and its point lies at its middle in ns after EN
# rose. The scale is that period over eight of the mean stage delay.
proc model::period_table {crossings en_rise stages} {
    hpw::numbers "crossings" $crossings 12
    hpw::numbers "EN rise" [list $en_rise]
    hpw::numbers "stage delays" $stages 8
    if {[llength $stages] != 8} {hpw::fail "need 8 stage delays, got [llength $stages]"}
    set period [expr {[tcl::mathop::+ {*}$stages]}]
    if {$period <= 0} {hpw::fail "the stage delays must add up to more than zero"}
    set at {}
    set scale {}
    for {set n 3} {$n + 8 < [llength $crossings]} {incr n 8} {
        set start [lindex $crossings $n]
        set end [lindex $crossings $n+8]
        if {$end <= $start} {hpw::fail "crossings [expr {$n + 1}] and [expr {$n + 9}] are not in order"}
        lappend at [expr {(($start + $end) / 2.0 - $en_rise) * 1e9}]
        lappend scale [expr {($end - $start) * 1e9 / $period}]
    }
    return [list $at $scale]
}

# Plus-arguments for a period table
proc model::table_plusargs {table} {
    lassign $table at scale
    if {[llength $at] == 0 || [llength $at] != [llength $scale]} {
        hpw::fail "a period table needs as many times as scales, and at least one"
    }
    return [list +period_at=[join [lmap value $at {format %.4f $value}] ,] \
        +period_scale=[join [lmap value $scale {format %.6f $value}] ,]]
}

# Time in s at which the ring reaches a phase, walking the stage delays from a
# crossing into phase 4 + n
proc model::time_at_phase {crossing n stages elapsed} {
    set t $crossing
    set phase [expr {4 + $n}]
    while {$phase + 1 <= 4 + $elapsed} {
        set t [expr {$t + [lindex $stages [expr {$phase % 8}]] * 1e-9}]
        incr phase
    }
    return [expr {$t + (4 + $elapsed - $phase) * [lindex $stages [expr {$phase % 8}]] * 1e-9}]
}

# Release, freeze, flag and clock timing of the core, in ns, from one EN pulse
# The crossings are printed as times after en_rise.
proc model::ring_timing {figures} {
    set en_rise [hpw::figure $figures en_rise]
    set crossings [model::crossings $figures]
    set stages [model::stage_delays $crossings]
    set count [llength $crossings]
    set en_fall [hpw::figure $figures en_fall]
    set last [lindex $crossings end]
    if {$en_fall <= $last} {hpw::fail "EN falls before the last timed crossing"}

    # Frozen phase, unwrapped against the count of stages since the release
    set differences {}
    foreach k {0 1 2 3} {lappend differences [hpw::figure $figures frozen_$k]}
    foreach k {0 1 2 3} {lappend differences [expr {-[lindex $differences $k]}]}
    set theta [hpw::frozen_theta $differences [hpw::figure $figures swing]]
    set mean [expr {[tcl::mathop::+ {*}$stages] / 8.0}]
    set estimate [expr {$count + ($en_fall + 1e-9 - $last) * 1e9 / $mean}]
    set elapsed [hpw::unwrap_phase $theta $estimate 4]
    if {$elapsed < $count} {hpw::fail "the frozen phase lies before the last timed crossing"}
    set t_freeze [model::time_at_phase $last $count $stages $elapsed]

    # Extrapolate the steady ring back from crossing 4, into phase 8, so that the
    # slow first transitions after the release shift the start and not the ring
    set start [expr {([lindex $crossings 3] - $en_rise) * 1e9 - [tcl::mathop::+ {*}[lrange $stages 4 7]]}]
    set done_rise [hpw::figure $figures done_rise]
    set lag0 [expr {([hpw::figure $figures ck0_rise] - [lindex $crossings 11]) * 1e9 / [lindex $stages 0]}]
    set lag2 [expr {([hpw::figure $figures ck2_rise] - [lindex $crossings 13]) * 1e9 / [lindex $stages 2]}]
    return [dict create stages $stages start $start \
        freeze [expr {($t_freeze - $en_fall) * 1e9}] \
        done_delay [expr {($done_rise - $en_fall) * 1e9}] \
        wr_delay [expr {([hpw::figure $figures wr_rise] - $done_rise) * 1e9}] \
        clock_lag [expr {($lag0 + $lag2) / 2.0}]]
}

# Anode step as the SPAD stops, as drop + gain * Vex in V, from the time
# that a short and a long avalanche keep the anode above VREF
#   short, long: {Vex above_s}; conducting: the SPAD's on time in s
proc model::anode_drop {slope vref short long conducting} {
    hpw::numbers "slope and VREF" [list $slope $vref $conducting]
    hpw::numbers "short avalanche" $short 2
    hpw::numbers "long avalanche" $long 2
    set drops {}
    foreach pulse [list $short $long] {
        lassign $pulse vex above
        lappend drops [expr {$vex - $vref - $slope * ($above - $conducting) * 1e9}]
    }
    set vex_short [lindex $short 0]
    set vex_long [lindex $long 0]
    if {$vex_long <= $vex_short} {hpw::fail "the long avalanche's Vex must be above the short one's"}
    set gain [expr {([lindex $drops 1] - [lindex $drops 0]) / ($vex_long - $vex_short)}]
    return [list [expr {[lindex $drops 0] - $gain * $vex_short}] $gain]
}

# Plus-arguments for the model from a dictionary of parameters
proc model::plusargs {parameters} {
    set args {}
    dict for {name value} $parameters {
        if {$name eq "stages"} {
            for {set k 0} {$k < 8} {incr k} {lappend args [format "+stage%d=%.6f" $k [lindex $value $k]]}
        } else {
            lappend args [format "+%s=%.6f" $name $value]
        }
    }
    return $args
}

# Run the built model and return its output
proc model::run {root args} {
    set binary [file join $root build model hpw_model]
    if {![file executable $binary]} {hpw::fail "the model is not built ($binary); run make model"}
    if {[catch {exec $binary {*}$args 2>@1} output]} {hpw::fail "the model failed: $output"}
    if {[regexp -line {^error:.*$} $output line]} {hpw::fail "the model stopped: $line"}
    return $output
}

# Run the built model once for each argument list, side by side, and return
# their outputs in order
proc model::run_parallel {root runs} {
    set binary [file join $root build model hpw_model]
    if {![file executable $binary]} {hpw::fail "the model is not built ($binary); run make model"}
    set pipes {}
    foreach arguments $runs {lappend pipes [open |[list $binary {*}$arguments 2>@1] r]}
    set outputs {}
    set failures {}
    foreach pipe $pipes {
        set output [read $pipe]
        if {[catch {close $pipe} message]} {lappend failures $message}
        if {[regexp -line {^error:.*$} $output line]} {lappend failures $line}
        lappend outputs $output
    }
    if {[llength $failures]} {hpw::fail "the model failed: [join $failures {; }]"}
    return $outputs
}

# Add two lists of hits per code
proc model::add_hits {first second} {
    if {[llength $first] != 1024 || [llength $second] != 1024} {
        hpw::fail "need hits for 1024 codes in both lists, got [llength $first] and [llength $second]"
    }
    set sum {}
    foreach a $first b $second {
        if {![string is integer -strict $a] || ![string is integer -strict $b]} {hpw::fail "hits must be whole numbers, got '$a' and '$b'"}
        lappend sum [expr {$a + $b}]
    }
    return $sum
}

# Codes that the model printed for a list run
proc model::codes {output} {
    set codes [regexp -all -inline -line {code = (\d+)$} $output]
    set list {}
    foreach {- code} $codes {lappend list $code}
    if {[llength $list] == 0} {hpw::fail "the model printed no codes"}
    return $list
}

# Hits per code that the model printed for a density run
proc model::hits {output} {
    set hits [lrepeat 1024 0]
    set found 0
    foreach {- code count} [regexp -all -inline -line {^hits (\d+) (\d+)$} $output] {
        if {$code > 1023} {hpw::fail "the model printed a code of $code"}
        lset hits $code $count
        incr found
    }
    if {$found != 1024} {hpw::fail "the model printed hits for $found codes, not 1024"}
    return $hits
}

# Code-density DNL and INL in LSB over the codes inside the ramp, the worst of
# each and each code's (dnl_codes, inl_codes)
# The first and last codes with hits are end bins that the ramp covers only in
# part, and 1023 holds everything past full scale, so all three are dropped.
# Every code in between must have been hit.
proc model::density {hits} {
    if {[llength $hits] != 1024} {hpw::fail "need hits for 1024 codes, got [llength $hits]"}
    hpw::numbers "hits" $hits 1024
    set codes {}
    for {set k 0} {$k < 1023} {incr k} {
        if {[lindex $hits $k] > 0} {lappend codes $k}
    }
    if {[llength $codes] < 3} {hpw::fail "the ramp hit fewer than three codes"}
    set first [expr {[lindex $codes 0] + 1}]
    set last [expr {[lindex $codes end] - 1}]
    set total 0
    for {set k $first} {$k <= $last} {incr k} {
        if {[lindex $hits $k] == 0} {hpw::fail "code $k has no hits inside the ramp"}
        incr total [lindex $hits $k]
    }
    set mean [expr {double($total) / ($last - $first + 1)}]
    set inl 0.0
    set worst_inl 0.0
    set worst_dnl 0.0
    set dnl_codes {}
    set inl_codes {}
    set fewest [lindex $hits $first]
    for {set k $first} {$k <= $last} {incr k} {
        set dnl [expr {[lindex $hits $k] / $mean - 1}]
        set inl [expr {$inl + $dnl}]
        lappend dnl_codes $dnl
        lappend inl_codes $inl
        if {abs($dnl) > abs($worst_dnl)} {set worst_dnl $dnl}
        if {abs($inl) > abs($worst_inl)} {set worst_inl $inl}
        set fewest [expr {min($fewest, [lindex $hits $k])}]
    }
    return [dict create inl $worst_inl dnl $worst_dnl first $first last $last mean $mean fewest $fewest \
        dnl_codes $dnl_codes inl_codes $inl_codes]
}
