# constraint.sdc: the sequencer's clocks and ports for the stock flow (ns, pF).
current_design sequencer

# BENCH_CLK: the 250 kHz bench clock. RING_LS: the start-up ring at its fastest (150 kHz, fast,
# hot, 0.45 V); only SEL's flop takes it, on its falling edge.
create_clock -name BENCH_CLK -period 4000 [get_ports BENCH_CLK]
create_clock -name RING_LS -period 6600 [get_ports RING_LS]

# gclk = hold | BENCH_CLK clocks every other flop. A combinational copy of BENCH_CLK on the OR
# gate's output, so that its latency is traced through the gate alone, never through hold's
# register.
set gclk_driver [get_pins -of_objects [get_nets gclk] -filter "direction == output"]
if { [llength $gclk_driver] != 1 } {
  error "constraint.sdc: the net gclk has [llength $gclk_driver] drivers, not one"
}
create_generated_clock -name gclk -combinational -source [get_ports BENCH_CLK] $gclk_driver

# The two clock gates on BENCH_CLK (kit cells instantiated in rtl/sequencer.sv): SEQ_CLK =
# BENCH_CLK & en and gclk = hold | BENCH_CLK. Both enables move only while BENCH_CLK is low: en so
# that the AND passes whole pulses; hold so that the OR's PMOS on hold turns off while the one on
# BENCH_CLK conducts (rtl/sequencer.sv, header). hold's rise, launched by BENCH_CLK's fall, lifts
# gclk once while BENCH_CLK is low: one rising edge at which every flop on gclk already holds its
# D, and none after it. OpenSTA infers no clock-gating check on either gate, so each is a data check
# against the gate's clock pin: the enable must settle before BENCH_CLK's next rise and must not
# move before its fall (in Yosys's netlist, read by the flow's first step, BENCH_CLK goes to these
# two gates and nowhere else).
set bench_loads [get_pins -of_objects [get_nets BENCH_CLK] -filter "direction == input"]
if { [llength $bench_loads] != 2 } {
  error "constraint.sdc: BENCH_CLK drives [llength $bench_loads] pins, not the two clock gates"
}
foreach clk_pin $bench_loads {
  set gate [get_cells -of_objects $clk_pin]
  set other [list]
  foreach pin [get_pins -of_objects $gate -filter "direction == input"] {
    if { [get_full_name $pin] ne [get_full_name $clk_pin] } { lappend other $pin }
  }
  if { [llength $other] != 1 } {
    error "constraint.sdc: [get_full_name $gate] has [llength $other] other inputs, not one"
  }
  set enable [lindex $other 0]
  set_data_check -rise_from $clk_pin -to $enable -setup 0
  set_data_check -fall_from $clk_pin -to $enable -hold 0
  # A data check is a zero-cycle check: as written, setup is taken against the edge before the
  # launch. Setup against the next edge of the named kind after the launch, hold against the
  # edge that launched the enable (the same clock edge, through the flops' tree). OpenSTA warns
  # that these pins are not valid endpoints (STA-1551) and applies both: sta_<corner>.log shows
  # the edges.
  set_multicycle_path -setup 1 -to $enable
  set_multicycle_path -hold -1 -to $enable
}

# The ring and the bench clock are asynchronous: SEL crosses into the bench domain through
# en_sync's two flops, ready into the ring domain through SEL's flop alone (rtl/sequencer.sv).
set_clock_groups -asynchronous -group {BENCH_CLK gclk} -group {RING_LS}

# PG is an asynchronous reset from pgood's latch; its release is synchronised by the shift
# register's first two stages (sh).
set_false_path -from [get_ports PG]

# Ports: inputs from kit buffers, outputs into one kit gate each and their wires.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]
# SEL, launched by RING_LS's fall, must settle while RING_LS is low: before its next rise, at
# clock_gen's mux. RING_STOP goes to the ring, which it stops within a bench period.
set_output_delay 0 -clock RING_LS [get_ports SEL]
set_output_delay 0 -clock gclk [get_ports RING_STOP]

# On-chip variation: 5 % on every delay, late paths slower and early paths faster.
set_timing_derate -late 1.05
set_timing_derate -early 0.95
