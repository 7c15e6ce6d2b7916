current_design wh_control

# CLOCKS
set ck_period  36.87
set ref_period 73.75

create_clock -name CK  -period $ck_period  [get_ports CK]

# REF is defined on its two flops' clock pins. On the port it would also reach the
# sampler's logic, which the tree builder then buffers as clock nets.
create_clock -name REF -period $ref_period \
  [get_pins {pfd_up_flop/CLK ref_toggle$_DFF_PP0_/CLK}]

# CLKOUT is defined only once the tree is built, because a generated clock on the
# divider's own Q pin stops the tree builder. Before that the DN flop is unclocked.
set ck_domain [get_clocks CK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  create_generated_clock -name CLKOUT -source [get_ports CK] -divide_by 2 \
    [get_pins {CLKOUT$_DFF_PP0_/Q}]
  set ck_domain [get_clocks {CK CLKOUT}]
}

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]
set_clock_transition 0.15 [get_clocks {CK REF}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PD and LOCKD are asynchronous: PD releases every register at once and LOCKD goes
# through its synchroniser flop. Bound their delay and skip the hold check.
set_input_delay 0 -clock CK [get_ports {PD LOCKD}]
set_max_delay 10 -ignore_clock_latency -from [get_ports {PD LOCKD}]
set_false_path -hold -from [get_ports {PD LOCKD}]

# Outputs drive the pump, the lock detector and the VCO buffer, which capture
# nothing on a clock, so they get no output delay.

# REF and SENSE are asynchronous to CK. The REF toggle is registered once on CK falling,
# SENSE once on each CK edge, and the PFD resets cross between REF, CK and CLKOUT. SENSE
# comes from the same carrier as REF, so it is timed against the REF clock. These
# crossings are bound to a quarter CK period and have no hold check.
set crossing [expr {$ck_period / 4.0}]
set_input_delay 0 -clock REF [get_ports {REF SENSE}]
set_max_delay $crossing -ignore_clock_latency -from [get_clocks REF] -to $ck_domain
set_max_delay $crossing -ignore_clock_latency -from $ck_domain -to [get_clocks REF]
set_false_path -hold -from [get_clocks REF] -to $ck_domain
set_false_path -hold -from $ck_domain -to [get_clocks REF]

# PFD CLEAR
# The clear is held by a C-element (a majority gate fed back on its C input) until both
# flops read low, so its width needs no timing and no delay cells. Cut the C-element's
# feedback arc and the flops' reset to Q arcs, which close the two loops, so that the
# clear is timed only as recovery and removal at RESET_B.
set pfd_flops [get_cells {pfd_up_flop pfd_down_flop}]
set_disable_timing -from C -to X [get_cells pfd_hold_gate]
set_disable_timing -from RESET_B -to Q $pfd_flops

# UP and DN have D tied high, so a clock edge can only raise them. A falling Q
# launched by their clock is false, and its removal check would only add delay
# gates to the reset loop.
set_false_path -from $pfd_flops -fall_through [get_pins {pfd_up_flop/Q pfd_down_flop/Q}]
