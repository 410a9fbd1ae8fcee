# Tests of the logic leakage and flow figures
source [file join [file dirname [info script]] .. scripts logic_leakage.tcl]
source [file join [file dirname [info script]] .. scripts logic_flow.tcl]
set cases [file join [file dirname [info script]] cases]

source [file join [file dirname [info script]] harness.tcl]

set liberty [leakage::slurp [file join $cases leakage_view.lib]]
set power [leakage::liberty_leakage $liberty]
set counts [dict create sg13g2_inv_1 10 sg13g2_dfrbpq_1 2]

# 10 inverters at 120 pW and 2 flops at 600 pW is 2.4 nW, 2 nA at 1.2 V
check "liberty: cell leakage, not a state's" [dict get $power sg13g2_inv_1] 120e-12
check "liberty: supply" [leakage::liberty_volts $liberty] 1.2
check "sum: 2 nA" [leakage::sum_ua $counts $power 1.2] 0.002 1e-12
check "sum: half the supply doubles the current" [leakage::sum_ua $counts $power 0.6] 0.004 1e-12
check "sum: cell order does not matter" [leakage::sum_ua [dict create sg13g2_dfrbpq_1 2 sg13g2_inv_1 10] $power 1.2] 0.002 1e-12
check_error "sum: unknown cell" {leakage::sum_ua [dict create sg13g2_nand2_1 1] $power 1.2}
check_error "sum: zero supply" {leakage::sum_ua $counts $power 0}
check_error "liberty: no unit" {leakage::liberty_leakage "cell (a) {\n cell_leakage_power : 1;\n}"}
check_error "liberty: no leakage" {leakage::liberty_leakage "leakage_power_unit : \"1pW\";\ncell (a) {\n area : 1;\n}"}
check_error "missing file" {leakage::slurp [file join $cases no_such_file.lib]}

# Read the routed case: nine cells, fill and an escaped flop name among them
set routed [leakage::read_netlist [leakage::slurp [file join $cases routed_case.v]]]
set routed_counts [leakage::netlist_counts $routed]
check "netlist: every instance" [tcl::mathop::+ {*}[dict values $routed_counts]] 9
check "netlist: fill counted" [dict get $routed_counts sg13g2_fill_1] 2
check "netlist: cell types" [dict size $routed_counts] 8
check "netlist: input bits" [lsort [dict get $routed inputs]] [lsort {clk rst_n q[1] q[0]}]
check "netlist: outputs" [dict get $routed outputs] ready
set flop [lsearch -inline -index 0 [dict get $routed instances] sg13g2_dfrbpq_1]
check "netlist: escaped instance name" [lindex $flop 1] {state[0]$_DFF_PN0_}
check "netlist: escaped net name" [dict get [lindex $flop 2] Q] {state[0]}

# 1320 pW over the routed case at 1.2 V is 1.1 nA
set views [list [file join $cases routed_view.lib]]
check "routed: library sum" [leakage::library_ua $routed $views] 0.0011 1e-12
regsub {cell \(sg13g2_fill_1\) \{[^\}]*\}} [leakage::slurp [lindex $views 0]] "" unfilled
catch {leakage::sum_ua $routed_counts [leakage::liberty_leakage $unfilled] 1.2} message
check "routed: fill with no leakage in the view fails" $message "leakage: cell sg13g2_fill_1 has no leakage in the Liberty view"
check_error "netlist: empty" {leakage::read_netlist ""}
check_error "netlist: no cells" {leakage::read_netlist "module empty (a);\n input a;\nendmodule\n"}
check_error "netlist: cut short" {leakage::read_netlist "module cut (a);\n input a;\n sg13g2_inv_1 u1 (.A(a),\n"}
check_error "netlist: two modules" {leakage::read_netlist "module a (x);\n input x;\n sg13g2_inv_1 u1 (.A(x));\nendmodule\nmodule b (y);\n input y;\nendmodule\n"}
check_error "netlist: garbled statement" {leakage::read_netlist "module bad (a);\n input a;\n sg13g2_inv_1 u1 .A(a);\nendmodule\n"}

# Convert the routed case to a deck body
set pins [leakage::subckt_pins [leakage::slurp [file join $cases cells_case.spice]]]
set levels [dict create clk 0 rst_n 1 q\[0\] 1 q\[1\] 0]
set body [split [leakage::spice_body $routed $pins cells.spice 1.32 $levels] "\n"]
check "spice: pins on a continuation line" [dict get $pins sg13g2_nand2_1] {Y A B VDD VSS}
check "spice: input held high" [lsearch -inline $body "vin_rst_n *"] "vin_rst_n n_rst_n 0 1.32"
check "spice: bus bit held low" [lsearch -inline $body "vin_q_1 *"] "vin_q_1 n_q_1_ 0 0"
check "spice: flop in pin order" [lsearch -inline $body "* sg13g2_dfrbpq_1"] "x3 n_state_0_ n_clknet_0_clk n__0_ n_rst_n vdd_logic 0 sg13g2_dfrbpq_1"
check "spice: open output" [lsearch -inline $body "* sg13g2_inv_1"] "x5 open_1 n_clknet_0_clk vdd_logic 0 sg13g2_inv_1"
check "spice: fill on the supplies" [lsearch -inline $body "* sg13g2_fill_2"] "x7 vdd_logic 0 sg13g2_fill_2"
check "spice: output load on its own supply" [lsearch -inline $body "xload1 *"] "xload1 load_1 n_ready vdd_load 0 sg13g2_buf_1"
check "spice: every cell placed" [llength [lsearch -all -regexp $body {^x[0-9]+ }]] 9
check_error "spice: input without a level" {leakage::spice_body $routed $pins cells.spice 1.32 [dict remove $levels clk]}
check_error "spice: cell missing from the library" {leakage::spice_body $routed [dict remove $pins sg13g2_tiehi] cells.spice 1.32 $levels}

# Put a small netlist behind the supply switch
set block [file join [file dirname [info script]] .. spice hpw_logic_power.spice]
set small_text "module small_switched (clk, enable, arm, awake, ready, code);\n input clk;\n input enable;\n output arm;\n output awake;\n output ready;\n output \[9:0\] code;\n sg13g2_inv_1 u1 (.A(enable), .Y(arm));\nendmodule\n"
set small [leakage::read_netlist $small_text]
set small_levels [dict create clk 0]
set off [split [leakage::spice_body $small $pins cells.spice 1.32 $small_levels [dict create block $block mode off]] "\n"]
check "switch: cell library first" [lsearch -inline $off ".include *"] ".include cells.spice"
check "switch: block file included" [llength [lsearch -all $off ".include $block"]] 1
check "switch: VDD feeds the switch" [lsearch -inline $off "vvdd *"] "vvdd vdd 0 1.32"
check "switch: no source on enable" [lsearch -inline $off "vin_enable *"] ""
check "switch: cell on vddl" [lsearch -inline $off "* sg13g2_inv_1"] "x1 n_arm n_enable vdd_logic 0 sg13g2_inv_1"
check "switch: pins in order, code bits by name" [lsearch -inline $off "xpower *"] "xpower ena enb vdd_logic n_enable n_arm n_awake n_ready n_code_9_ n_code_8_ n_code_7_ n_code_6_ n_code_5_ n_code_4_ n_code_3_ n_code_2_ n_code_1_ n_code_0_ vdd 0 hpw_logic_power"
check "switch: held off" [list [lsearch -inline $off "vena *"] [lsearch -inline $off "venb *"]] [list "vena ena 0 0" "venb enb 0 1.32"]
check "switch: operating point" [lsearch -inline $off "op"] "op"
check "switch: every output printed" [llength [lsearch -all $off "echo \"output_*"]] 13
set rise [split [leakage::spice_body $small $pins cells.spice 1.2 $small_levels [dict create block $block mode rise]] "\n"]
check "switch rise: enable steps at 0.5 ns" [lsearch -inline $rise "vena *"] "vena ena 0 pwl(0 0 0.5n 0 0.6n 1.2)"
check "switch rise: vddl at 95%" [lsearch -inline $rise "meas tran vddl_rise *"] "meas tran vddl_rise when v(vdd_logic)=1.14 rise=1"
check "switch rise: enl at half" [lsearch -inline $rise "meas tran enl_rise *"] "meas tran enl_rise when v(n_enable)=0.6 rise=1"
check "switch rise: outputs at their peak" [llength [lsearch -all $rise "meas tran out_* max *"]] 13
check "switch rise: no operating point alone" [lsearch -inline $rise "op"] ""
check_error "switch: missing block file" {leakage::spice_body $small $pins cells.spice 1.32 $small_levels [dict create block [file join $cases no_such_block.spice] mode off]}
check_error "switch: unknown mode" {leakage::spice_body $small $pins cells.spice 1.32 $small_levels [dict create block $block mode on]}
check_error "switch: netlist without enable" {leakage::spice_body $routed $pins cells.spice 1.32 $levels [dict create block $block mode off]}
regsub {output ready;} $small_text "output ready;\n output spare;" spare_text
check_error "switch: output the switch does not clamp" {leakage::spice_body [leakage::read_netlist $spare_text] $pins cells.spice 1.32 $small_levels [dict create block $block mode off]}
regsub {output \[9:0\] code;} $small_text "output \[8:0\] code;" short_text
check_error "switch: clamp with no logic output" {leakage::spice_body [leakage::read_netlist $short_text] $pins cells.spice 1.32 $small_levels [dict create block $block mode off]}

# Read the flow's figures from a report case
set reports [file join $cases flow_reports]
set figures [flow::figures $reports]
check "flow: setup slack" [dict get $figures setup_slack_ns] -0.125
check "flow: hold slack" [dict get $figures hold_slack_ns] 0.0625
check "flow: router violations" [dict get $figures route_violations] 3
check "flow: cells" [dict get $figures cells] 315
check "flow: die area" [dict get $figures die_area_um2] 17107.3
check "flow: a text value is not a number" [dict exists [flow::metrics [leakage::slurp [file join $reports 6_report.json]]] finish__flow__warnings__type_count] 0
check_error "flow: missing report" {flow::figures $cases}
check_error "flow: missing figure" {flow::metric [flow::metrics "\{\n \"finish__timing__hold__ws\": \"N/A\"\n\}"] finish__timing__hold__ws 6_report.json}
check "flow: CPU time" [flow::cpu_seconds "Elapsed\nflow CPU time: user 180.5 sys 12.25\n"] 192.75
check_error "flow: no CPU time" {flow::cpu_seconds "CPU time: user 1.0 sys 0.5\n"}

finish
