# The sinc3 decimator's constraints (rtl/sinc3.sv), for the stock flow on sky130hd and for the
# routed block's timing in flow/sinc3_flow.sh. Units: ns and pF, as in the kit's Liberty.
current_design sinc3

# The modulator's 1 MHz clock. At the top, the decimator's clk is the modulator's clk inverted.
set period 1000.0
create_clock -name clk -period $period [get_ports clk]

# What drives the inputs and what the outputs drive at the top: a small buffer, and 10 fF of
# wire and the next flip-flop's pin.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n bs}]
set_load 0.010 [get_ports {dout[*] dvalid}]

# 5% derate, early and late, on cells and nets, as the specification's acceptance check times it.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets count from the registers' mean clock arrival: '-clock clk' before the tree, with
# a reference pin after it (flow/post_cts.tcl sources this file again with the tree built).
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# bs, the modulator's bit. The architecture's phase plan: the comparator decides D[n] when pc
# rises, after phi2 falls (the modulator's clk rising, this clk's falling edge), and the SR latch
# holds it through the next phi2; sampled here at this clk's rising edge (the modulator's falling
# edge), half a period later. Counted from this clk's falling edge: pc rises 5 to 30 ns after phi2
# falls (clkgen's non-overlap gap), the StrongARM decides in 20 ns at ss_cold for 1 mV, then the
# SR latch and the wire: 50 ns at most; 100 ns is budgeted, twice that. It can change no sooner
# than pc rises: 0 ns is the earliest, with the gap as margin.
set_input_delay {*}$outside -clock_fall -max 100.0 [get_ports bs]
set_input_delay {*}$outside -clock_fall -min 0.0 [get_ports bs]

# dout and dvalid go to the next stage's registers on this clk's rising edge: the outside's wire,
# logic and setup get a fifth of the period (200 ns), and its hold needs nothing after the edge.
set_output_delay {*}$outside -max [expr {0.2 * $period}] [get_ports {dout[*] dvalid}]
set_output_delay {*}$outside -min 0.0 [get_ports {dout[*] dvalid}]

# rst_n is asynchronous: it clears every register at once, and its release passes the two-flop
# synchroniser rst_q inside, which the first stage may meet metastable. Its path to rst_q's clear
# pins keeps a bound (10 ns from the pin, clock latency aside) instead of a recovery check on a
# clock edge that it has no relation to, and no removal (hold) check.
set_input_delay {*}$outside 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency 10.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
