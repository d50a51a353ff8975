# calstep_ctrl constraints

current_design calstep_ctrl

# Clock
# The comparator takes CLK from the same net as this port, so every port
# budget counts from the port edge and not from the registers' tree. The
# slews are clk_slew_ns of the decision testbench, 0.093 ns at ss_cold and
# 0.062 ns at ff_cold (signoff sim of decision, tree of 2026-12-25).
create_clock -name clk -period 5.0 -waveform {0 2.5} [get_ports clk]
set_input_transition -max 0.093 [get_ports clk]
set_input_transition -min 0.062 [get_ports clk]

# Stand in for the tree until it is built
# The EN outputs launch through the whole tree, about 0.8 ns at the slow
# corner, and are captured at the port edge. On an ideal clock, placement and
# its repair took those paths as 0.8 ns shorter and left an EN flop far from
# its pin with all its loads on Q, which failed setup after routing. The
# latency goes on the register clock pins only, as the tree adds it, and is
# cleared once the tree is built, because a pin latency overrides the
# propagated one.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    unset_clock_latency [all_registers -clock_pins]
    set_propagated_clock [all_clocks]
} else {
    set_clock_latency 0.8 [all_registers -clock_pins]
}

# Decision input
# CLK rise to DEC at half VIN in the same runs of the decision testbench is
# latest at ss_cold with 1 mV overdrive and the worst trim code (dec_1mv_ns
# 2.777 ns). Its fastest case (dec_fast_ns, 50 mV overdrive) is 1.680 ns at
# ss_cold and 1.022 ns at ff_cold. A start-up or load step overdrives further
# and decides sooner still, so the minimum is the 0.3 ns floor of the
# comparator and latch delays.
set_input_delay -clock clk -max 2.777 [get_ports dec]
set_input_delay -clock clk -min 0.3 [get_ports dec]

# DEC slews (20 to 80 %) of the same runs, up to 0.212 ns rising and 0.140 ns
# falling at ss_cold, and down to 0.147 ns and 0.091 ns at ff_cold
set_input_transition -rise -max 0.212 [get_ports dec]
set_input_transition -fall -max 0.140 [get_ports dec]
set_input_transition -rise -min 0.147 [get_ports dec]
set_input_transition -fall -min 0.091 [get_ports dec]

# Reset
# RST_N is released at any time against CLK. The falling-edge registers wait
# for dec_valid, which is set at a rising edge, so the release only needs to
# reach every register within half a period.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]
set_max_delay 2.5 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Pass unit and discharge drivers
# Each EN bit drives one pass-unit driver inverter, with 20 fF of wire taken
# as for DEC in the top level. DIS drives the discharge driver pair and its
# 5 fF of wire. The inputs draw 1.94 fF and 1.63 fF at ff_cold (charge of one
# edge over VIN, in the driver runs below), more than at ss_cold.
set_load 0.022 [get_ports {en[*]}]
set_load 0.0066 [get_ports dis]

# The unit gate must settle before the comparator samples at the next rising
# edge. Driver delays, input edge to the unit or sink gate at half VIN, come
# from ngspice 45 runs of the two drivers with the kit's models and VOUT at
# 1.40 V (tree of 2026-12-25). The input edges bound the output slews of the
# routed design, the slowest at the slow corner and the fastest at the fast one:
#   ss, 1.7 V, -40 C, EN 0.31 ns, DIS 0.14 ns: EN 0.136 on and 0.203 off,
#   DIS 0.137 on and 0.154 off
#   ff, 1.9 V, -40 C, EN 0.025 ns, DIS 0.03 ns: EN 0.028 on and 0.049 off,
#   DIS 0.056 on and 0.059 off
# The slow delay is the setup budget. The fast one, taken negative, holds each
# output still for that long after the rising edge.
set_output_delay -clock clk -max 0.203 [get_ports {en[*]}]
set_output_delay -clock clk -min -0.028 [get_ports {en[*]}]
set_output_delay -clock clk -max 0.154 [get_ports dis]
set_output_delay -clock clk -min -0.056 [get_ports dis]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
