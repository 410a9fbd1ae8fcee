# hpw_ctrl constraints

# Set the write budget
# LATCH_NS and SCHMITT_NS are placeholders until the core bench measures them.
set RING_PERIOD_NS 1.39
set DONE_TO_WRITE_NS 3.74
set LATCH_NS 0.8
set SCHMITT_NS 1.0
set WRITE_BUDGET_NS [expr {$DONE_TO_WRITE_NS - $LATCH_NS - $SCHMITT_NS}]
set CLK_PERIOD_NS 20.0
set WRITE_PERIOD_NS 8.0

# Create the clocks
create_clock -name ck0 -period $RING_PERIOD_NS [get_ports ck0]
create_clock -name ck2 -period $RING_PERIOD_NS \
    -waveform [list [expr {$RING_PERIOD_NS / 4}] [expr {$RING_PERIOD_NS * 3 / 4}]] [get_ports ck2]
create_clock -name clk -period $CLK_PERIOD_NS [get_ports clk]
# wr pulses once per conversion, and the core re-arms only through clk after
# ack, so two writes are always much more than 8 ns apart.
create_clock -name wr -period $WRITE_PERIOD_NS [get_ports wr]

# Derate every cell and net
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Separate clk from the ring clocks
# Only full crosses into clk, at ready's synchroniser. Signals from clk reach the
# ring clocks' registers only as asynchronous clears, which release while those
# clocks are still.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks {ck0 ck2 wr}]

# Bound the decode into the result register
# The count, the carry, the overflow and the flag stop at the freeze, and the
# latches resolve after it, so each has the write budget from its own edge to wr.
set_input_delay 0 -clock wr [get_ports {q[*]}]
set_max_delay $WRITE_BUDGET_NS -from [get_clocks {ck0 ck2}] -to [get_clocks wr]
set_max_delay $WRITE_BUDGET_NS -from [get_ports {q[*]}] -to [get_clocks wr]
set_false_path -hold -from [get_clocks {ck0 ck2}] -to [get_clocks wr]
set_false_path -hold -from [get_ports {q[*]}] -to [get_clocks wr]

# Time the counter clear against the ring's first edges
# busy releases the ring's hold four stages before its first ck0 edge and six
# before its first ck2 edge, which puts it a quarter period after a ck2 edge.
set_input_delay [expr {$RING_PERIOD_NS / 4}] -clock ck2 [get_ports busy]

# Cut the asynchronous inputs
# en reaches only the first stage of its synchroniser, and rst_n and enable only
# the clear of the reset synchroniser, which releases on clk.
set_false_path -from [get_ports {en rst_n enable}]

# Set the clk domain's ports
set_input_delay [expr {$CLK_PERIOD_NS * 0.2}] -clock clk [get_ports ack]
set_output_delay [expr {$CLK_PERIOD_NS * 0.2}] -clock clk [get_ports {arm awake ready}]

# Bound the code outputs
# code is read on clk once ready has passed two flops, so it has one clk period.
set_max_delay $CLK_PERIOD_NS -from [get_clocks wr] -to [get_ports {code[*]}]
set_output_delay 0 -clock wr [get_ports {code[*]}]
set_false_path -hold -to [get_ports {code[*]}]

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
