# seq_wake's constraints, for the flow (flow/config.mk) and for its timing in
# flow/seq_flow.tcl. Read before the clock tree, and again once it is built with
# ::clock_tree_built set to 1 (flow/post_cts.tcl, flow/seq_flow.tcl): the clock is then
# propagated.
current_design seq_wake

# The clock is CK1.EN.clk_en from the macro's always-on AND gate (sg13g2_and3_1): 2 MHz,
# high 225 ns of each 500 (CK1 as the benches give it), so that the paths to and from the
# flop on the falling edge (clk_en's) see the shorter half.
create_clock -name ck1_en -period 500 -waveform {0 225} [get_ports clk]
set_driving_cell -lib_cell sg13g2_and3_1 -pin X [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The 5 % derate of sign-off, early and late, on cells and nets.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# en (en_a, from the EN buffer sg13g2_buf_1) and bias_ok (from the core) are asynchronous
# to the clock: they only assert and release the flops' reset, whose release the two-flop
# synchroniser takes in. Asynchronous inputs keep a bound rather than no check: 10 ns from
# the pin to every reset pin, without the clock's latency, and no hold check (input delay
# 0: the bound counts from the pin).
set async_in [get_ports {en bias_ok}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $async_in
set_input_delay 0 -clock ck1_en $async_in
# Asynchronous: bounded from the pin, whatever the clock's latency, with no hold check.
set_max_delay 10 -ignore_clock_latency -from $async_in
set_false_path -hold -from $async_in

# rst_int drives the biquad's four reset switches and their inverter, ready the READY
# isolation gate (sg13g2_and2_1), clk_en the third input of the clock gate (sg13g2_and3_1):
# 10 fF each is more than any. rst_int and ready are captured by no clock; they must
# settle within a fifth of the period after the clock edge. clk_en, launched on the falling
# edge, takes the same bound before the next rising edge: it settles within 175 ns of that
# falling edge, 100 ns before the clock gate's next rising edge.
set outs [get_ports {rst_int ready clk_en}]
set_load 0.010 $outs
set_output_delay 100 -max -clock ck1_en $outs
set_output_delay 0 -min -clock ck1_en $outs
