# Word clock buffers
# The tree's generated clock is defined on the first and the port is driven by
# the second, so neither may be resized, removed or buffered around.
foreach buffer {word_clock_root.buffer word_clock_port.buffer} {
  set instance [get_cells $buffer]
  if { [llength $instance] != 1 } {
    error "word clock buffer $buffer not found in the netlist"
  }
  set_dont_touch $instance
}
