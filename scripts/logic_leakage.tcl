# Logic leakage of the routed netlist

namespace eval leakage {}

proc leakage::fail {message} {
    return -code error "leakage: $message"
}

proc leakage::slurp {path} {
    if {![file exists $path]} {leakage::fail "$path does not exist"}
    set handle [open $path]
    set text [::read $handle]
    close $handle
    return $text
}

# Expand a declaration's names into single bits
proc leakage::bits {range names} {
    set out {}
    foreach name [split $names ","] {
        set name [string trim $name]
        if {$name eq ""} continue
        if {$range eq ""} {
            lappend out $name
            continue
        }
        lassign [split [string trim $range {[] }] ":"] high low
        set step [expr {$high >= $low ? -1 : 1}]
        for {set bit $high} {$bit != $low + $step} {incr bit $step} {
            lappend out "$name\[$bit\]"
        }
    }
    return $out
}

# Turn a net reference into its name: escaped names lose the backslash
proc leakage::net_name {text} {
    set text [string trim $text]
    if {[string index $text 0] eq "\\"} {
        return [string range $text 1 end]
    }
    return $text
}

# Read a flat gate-level netlist: ports, instances and simple assigns
proc leakage::read_netlist {text} {
    regsub -all {/\*.*?\*/} $text "" text
    regsub -all -line {//.*$} $text "" text
    if {[llength [regexp -all -inline {\mmodule\s} $text]] > 1} {
        leakage::fail "the netlist has more than one module; it must be flat"
    }
    if {![regexp {module\s+(\S+)\s*\((.*?)\)\s*;(.*)endmodule} $text -> top - body]} {
        leakage::fail "the netlist has no module ... endmodule"
    }
    set inputs {}
    set outputs {}
    set aliases {}
    set instances {}
    foreach statement [split $body ";"] {
        set statement [string trim $statement]
        if {$statement eq ""} continue
        if {[regexp {^(input|output)\s*(\[[^\]]*\])?\s*(.*)$} $statement -> kind range names]} {
            set bits [leakage::bits $range $names]
            if {$kind eq "input"} {lappend inputs {*}$bits} else {lappend outputs {*}$bits}
        } elseif {[regexp {^wire\s} $statement]} {
            continue
        } elseif {[regexp {^assign\s+(\S+)\s*=\s*(\S+)$} $statement -> left right]} {
            lappend aliases [leakage::net_name $left] [leakage::net_name $right]
        } elseif {[regexp {^(\w+)\s+(\\\S+|\w+)\s*\((.*)\)$} $statement -> cell name connections]} {
            set pins [dict create]
            foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(([^()]*)\)} $connections] {
                dict set pins $pin [leakage::net_name $net]
            }
            lappend instances [list $cell [leakage::net_name $name] $pins]
        } else {
            leakage::fail "cannot read the netlist statement '[string range $statement 0 60]'"
        }
    }
    if {[llength $instances] == 0} {leakage::fail "the netlist of $top has no cell instances"}
    return [dict create top $top inputs $inputs outputs $outputs aliases $aliases instances $instances]
}

# Count the instances of each cell
proc leakage::netlist_counts {netlist} {
    set counts [dict create]
    foreach instance [dict get $netlist instances] {
        dict incr counts [lindex $instance 0]
    }
    return $counts
}

# Leakage power of every cell of a Liberty file, in W
proc leakage::liberty_leakage {text} {
    if {![regexp {leakage_power_unit\s*:\s*"?1(pW|nW|uW)"?} $text -> unit]} {
        leakage::fail "no leakage_power_unit of 1pW, 1nW or 1uW"
    }
    set scale [dict get {pW 1e-12 nW 1e-9 uW 1e-6} $unit]
    set power [dict create]
    set cell ""
    foreach line [split $text "\n"] {
        if {[regexp {^\s*cell\s*\(\s*"?(\w+)"?\s*\)} $line -> name]} {
            set cell $name
        } elseif {$cell ne "" && [regexp {^\s*cell_leakage_power\s*:\s*([-+0-9.eE]+)\s*;} $line -> value]} {
            dict set power $cell [expr {$value * $scale}]
            set cell ""
        }
    }
    if {[dict size $power] == 0} {
        leakage::fail "no cell_leakage_power in the Liberty text"
    }
    return $power
}

# Sum the leakage current of a netlist, in uA
proc leakage::sum_ua {counts power volts} {
    if {![string is double -strict $volts] || $volts <= 0} {
        leakage::fail "supply '$volts' is not a positive number"
    }
    set total 0.0
    dict for {cell count} $counts {
        if {![dict exists $power $cell]} {
            leakage::fail "cell $cell has no leakage in the Liberty view"
        }
        set total [expr {$total + $count * [dict get $power $cell]}]
    }
    return [expr {$total / $volts * 1e6}]
}

# Supply voltage of a Liberty view
proc leakage::liberty_volts {text} {
    if {![regexp {nom_voltage\s*:\s*([0-9.]+)\s*;} $text -> volts]} {
        leakage::fail "no nom_voltage in the Liberty text"
    }
    return $volts
}

# Report the largest library sum over the views
proc leakage::library_ua {netlist views} {
    set counts [leakage::netlist_counts $netlist]
    set worst 0.0
    foreach view $views {
        set text [leakage::slurp $view]
        set current [leakage::sum_ua $counts [leakage::liberty_leakage $text] [leakage::liberty_volts $text]]
        puts [format "  .. %s: %.4f uA" [file tail $view] $current]
        set worst [expr {max($worst, $current)}]
    }
    return $worst
}

# Pin order of every subcircuit in a SPICE library
proc leakage::subckt_pins {text} {
    regsub -all {\n\+} $text " " text
    set pins [dict create]
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            dict set pins $name [lsearch -all -inline -not -regexp [split [string trim $rest]] {=|^$}]
        }
    }
    if {[dict size $pins] == 0} {leakage::fail "the SPICE library defines no subcircuits"}
    return $pins
}

# SPICE node of a net, named once, after any assign
proc leakage::node {net nodes_var used_var aliases} {
    upvar 1 $nodes_var nodes $used_var used
    set hops 0
    while {[dict exists $aliases $net]} {
        set net [dict get $aliases $net]
        if {[incr hops] > 100} {leakage::fail "the assigns of net $net form a loop"}
    }
    if {$net eq "1'b0"} {return 0}
    if {$net eq "1'b1"} {return vdd_logic}
    if {[dict exists $nodes $net]} {return [dict get $nodes $net]}
    regsub -all {[^A-Za-z0-9_]} $net _ base
    set name n_$base
    set suffix 1
    while {[dict exists $used $name]} {set name n_${base}_[incr suffix]}
    dict set used $name 1
    dict set nodes $net $name
    return $name
}

# One subcircuit call, its nodes in the library's pin order
proc leakage::call {name cell pins nodes} {
    if {![dict exists $pins $cell]} {leakage::fail "cell $cell has no subcircuit in the SPICE library"}
    dict for {pin node} $nodes {
        if {$pin ni [dict get $pins $cell]} {leakage::fail "$cell has no pin $pin in the SPICE library"}
    }
    set line $name
    foreach pin [dict get $pins $cell] {
        if {![dict exists $nodes $pin]} {leakage::fail "pin $pin of $name ($cell) is not connected"}
        append line " [dict get $nodes $pin]"
    }
    return "$line $cell"
}

# Deck body that holds the netlist at fixed input levels for an operating point
# Each output drives a buffer on a supply of its own, so that the load's gate
# leakage is seen but not counted. With a switch dict (block: the supply
# switch's SPICE file, mode: off or rise) the logic's VDD pins sit on the
# switch's vddl, its enable input on the switch's enl, and the figure is the
# current that VDD feeds to both.
proc leakage::spice_body {netlist pins library vdd levels {switch {}}} {
    set nodes [dict create]
    set used [dict create 0 1 vdd_logic 1 vdd_load 1 vdd 1]
    set aliases [dict create {*}[dict get $netlist aliases]]
    set switched [expr {[dict size $switch] > 0}]
    if {$switched} {
        set mode [dict get $switch mode]
        if {$mode ni {off rise}} {leakage::fail "switch mode '$mode' is neither off nor rise"}
        if {"enable" ni [dict get $netlist inputs]} {leakage::fail "the netlist has no enable input for the switch"}
        set block [dict get $switch block]
        set out [list ".include $library" ".include $block" "vvdd vdd 0 $vdd" "vload vdd_load 0 $vdd"]
    } else {
        set out [list ".include $library" "vvdd vdd_logic 0 $vdd" "vload vdd_load 0 $vdd"]
    }

    # Drive the inputs
    foreach input [dict get $netlist inputs] {
        if {$switched && $input eq "enable"} continue
        if {![dict exists $levels $input]} {leakage::fail "no power-down level for input $input"}
        set level [expr {[dict get $levels $input] ? $vdd : 0}]
        set node [leakage::node $input nodes used $aliases]
        lappend out "vin_[string map {[ _ ] {}} $input] $node 0 $level"
    }

    # Place the cells, with a node of its own on every open pin
    set index 0
    set open 0
    foreach instance [dict get $netlist instances] {
        lassign $instance cell - connections
        set map [dict create VDD vdd_logic VSS 0]
        dict for {pin net} $connections {
            if {$net eq ""} {
                dict set map $pin open_[incr open]
            } else {
                dict set map $pin [leakage::node $net nodes used $aliases]
            }
        }
        if {[dict exists $pins $cell]} {
            foreach pin [dict get $pins $cell] {
                if {![dict exists $map $pin]} {dict set map $pin open_[incr open]}
            }
        }
        lappend out [leakage::call x[incr index] $cell $pins $map]
    }

    # Load the outputs
    set count 0
    set loaded {}
    foreach output [dict get $netlist outputs] {
        set node [leakage::node $output nodes used $aliases]
        incr count
        set map [dict create A $node X load_$count VDD vdd_load VSS 0]
        lappend out [leakage::call xload$count sg13g2_buf_1 $pins $map]
        lappend loaded $output $node
    }

    if {!$switched} {
        set probes {}
        set count 0
        foreach {output node} $loaded {
            incr count
            lappend probes "let out_$count = v($node)"
            lappend probes "echo \"output_[string map {[ _ ] {}} $output] = \$&out_$count\""
        }

        # Take the operating point
        lappend out ".control" "op" "let logic_spice_ua = -i(vvdd) * 1e6"
        lappend out "echo \"logic_spice_ua = \$&logic_spice_ua\""
        lappend out {*}$probes
        lappend out "echo \"deck_done = 1\"" ".endc"
        return [join $out "\n"]
    }

    lappend out {*}[leakage::switch_lines $block $loaded [leakage::node enable nodes used $aliases] $vdd $mode]
    return [join $out "\n"]
}

# Supply switch, its enables and the analysis of a switched deck
# The switch's output pins name the logic's outputs, with cN for code[N].
proc leakage::switch_lines {block loaded enable_node vdd mode} {
    set pins [leakage::subckt_pins [leakage::slurp $block]]
    if {![dict exists $pins hpw_logic_power]} {leakage::fail "$block does not define hpw_logic_power"}
    set outputs [dict create {*}$loaded]
    set call xpower
    set probed {}
    foreach pin [dict get $pins hpw_logic_power] {
        switch -- $pin {
            ena - enb {append call " $pin"}
            vddl {append call " vdd_logic"}
            enl {append call " $enable_node"}
            vdd {append call " vdd"}
            vss {append call " 0"}
            default {
                set output $pin
                regexp {^c([0-9]+)$} $pin -> bit
                if {[info exists bit]} {set output "code\[$bit\]"; unset bit}
                if {![dict exists $outputs $output]} {leakage::fail "switch pin $pin has no logic output $output"}
                append call " [dict get $outputs $output]"
                lappend probed $output [dict get $outputs $output]
            }
        }
    }
    dict for {output node} $outputs {
        if {$output ni $probed} {leakage::fail "logic output $output is not clamped by the switch"}
    }
    set out [list "$call hpw_logic_power"]

    # Hold the switch off and take the operating point
    if {$mode eq "off"} {
        lappend out "vena ena 0 0" "venb enb 0 $vdd"
        lappend out ".control" "op" "let logic_spice_ua = -(i(vvdd) + i(venb)) * 1e6"
        lappend out "echo \"logic_spice_ua = \$&logic_spice_ua\""
        set count 0
        foreach {output node} $probed {
            incr count
            lappend out "let out_$count = v($node)"
            lappend out "echo \"output_[string map {[ _ ] {}} $output] = \$&out_$count\""
        }
        lappend out "echo \"deck_done = 1\"" ".endc"
        return $out
    }

    # Raise enable at 0.5 ns and watch vddl, enl and the outputs
    lappend out "vena ena 0 pwl(0 0 0.5n 0 0.6n $vdd)" "venb enb 0 pwl(0 $vdd 0.5n $vdd 0.6n 0)"
    lappend out ".control" "set num_threads=1"
    lappend out "save v(vdd_logic) v($enable_node) [join [lmap {output node} $probed {string cat v($node)}]]"
    lappend out "tran 50p 9n"
    lappend out "meas tran vddl_rise when v(vdd_logic)=[expr {0.95 * $vdd}] rise=1"
    lappend out "meas tran enl_rise when v($enable_node)=[expr {0.5 * $vdd}] rise=1"
    lappend out "let vddl_rise_ns = vddl_rise * 1e9 - 0.5" "let enl_rise_ns = enl_rise * 1e9 - 0.5"
    lappend out "echo \"vddl_rise_ns = \$&vddl_rise_ns\"" "echo \"enl_rise_ns = \$&enl_rise_ns\""
    set count 0
    foreach {output node} $probed {
        incr count
        lappend out "meas tran out_$count max v($node)"
        lappend out "echo \"output_[string map {[ _ ] {}} $output] = \$&out_$count\""
    }
    lappend out "echo \"deck_done = 1\"" ".endc"
    return $out
}
