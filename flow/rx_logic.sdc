# Timing constraints of the slice logic

# Cells named by pattern, an error when a pattern finds none
proc cells_of { pattern } {
  set found [get_cells $pattern]
  if { [llength $found] == 0 } {
    error "no cell matches $pattern"
  }
  return $found
}

# Clocks
# ck200 is timed at 2.5 ns because the ring may run in any band before lock.
create_clock -name ck200 -period 2.5 [get_ports ck200]
create_clock -name ref_clk -period 10.0 [get_ports ref_clk]

# Word clock, ck200 divided by 2
# Defined on the tree's buffer, because a clock on the divider flop's own
# output stops the clock tree builder.
create_generated_clock -name word_clock -source [get_ports ck200] -divide_by 2 \
  [get_pins word_clock_root.buffer/X]

# Forwarded word clock, driven by the second buffer
create_generated_clock -name word_clk -source [get_ports ck200] -divide_by 2 \
  [get_ports word_clk]

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derate of 5% on cell and net delays
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Demux outputs
# dw and ew leave on the falling edge of ck200. The delays are those of the
# demux bench, its latest change at ss (-40 C) and at ff (105 C).
set demux_ports [get_ports {dw[*] ew[*]}]
set_input_delay -clock ck200 -clock_fall -max 0.411 $demux_ports
set_input_delay -clock ck200 -clock_fall -min 0.213 $demux_ports

# Register port and flags of the core, on the reference clock
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set_input_delay -clock ref_clk -max 2.0 $register_inputs
set_input_delay -clock ref_clk -min 0.5 $register_inputs
set reference_outputs [get_ports {reg_rdata[*] lock timeout}]
set_output_delay -clock ref_clk -max 2.0 $reference_outputs
set_output_delay -clock ref_clk -min 0.0 $reference_outputs

# Word and codes, against the forwarded word clock
set word_outputs [get_ports {word[*] band[*] fine[*] boost[*] pd_en}]
set_output_delay -clock word_clk -max 1.0 $word_outputs
set_output_delay -clock word_clk -min -0.2 $word_outputs

# Asynchronous reset
# Each domain releases it through its own synchroniser, so the port only
# needs a bound on its skew to the three synchronisers.
set_input_delay -clock ref_clk 0.0 [get_ports rst_n]
set_max_delay 2.5 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Word register to the word clock
# The word register loads only on the ck200 edge where the word clock falls,
# so its data holds for one ck200 period after each word clock edge.
set word_register [cells_of {capture.data_word* capture.edge_word*}]
set_multicycle_path -hold 1 -start -from $word_register -to [get_clocks word_clock]

# Crossings
# Each keeps a bound on its delay and skew, with no hold check. The ring
# count's Gray bus must settle within one ck200 period, so that the reference
# samples at most one changing bit.
set_max_delay 2.5 -ignore_clock_latency \
  -from [cells_of counter.gray*] -to [cells_of ring_sync.gray_synchroniser.meta*]
set_false_path -hold \
  -from [cells_of counter.gray*] -to [cells_of ring_sync.gray_synchroniser.meta*]

# Handshake buses: the held word and the request toggle one way, the
# acknowledge the other way, each within one word clock period
foreach bus {control_bus status_bus} {
  set held [cells_of $bus.hold*]
  set taken [cells_of $bus.dst_data*]
  set request [cells_of "$bus.request\$*"]
  set request_first [cells_of $bus.request_synchroniser.meta*]
  set acknowledge [cells_of "$bus.acknowledge\$*"]
  set acknowledge_first [cells_of $bus.acknowledge_synchroniser.meta*]
  foreach {from to} [list $held $taken $request $request_first $acknowledge $acknowledge_first] {
    set_max_delay 5.0 -ignore_clock_latency -from $from -to $to
    set_false_path -hold -from $from -to $to
  }
}
