# Dolmen read logic constraints

set clk_period 8.0
set wclk_period 3.875

# Clocks
create_clock -name clk -period $clk_period [get_ports clk]
for {set i 0} {$i < 16} {incr i} {
  create_clock -name wclk$i -period $wclk_period [get_ports "wclk\[$i\]"]
}

# Allow for the system clock's jitter. The wclk window below is measured at the deser's outputs
# on the same edges, so it carries its jitter already.
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

source /opt/signoff/sdc.tcl

# Deser groups against their own wclk
# The deser shows a group from 45 ps before its wclk edge until 3,623 ps after it. Launched from
# the previous edge, the next group therefore arrives between 3.623 ns and one period less 45 ps,
# so -max is 3.875 - 0.045 and -min 3.623, from the wclk port edge. The wclk tree's insertion
# delay then adds to setup and comes out of hold.
for {set i 0} {$i < 16} {incr i} {
  set group [get_ports "half\[$i\]"]
  for {set bit 0} {$bit < 8} {incr bit} {
    lappend group [get_ports "d\[[expr {8 * $i + $bit}]\]"]
  }
  set_input_delay -clock wclk$i -max [expr {$wclk_period - 0.045}] $group
  set_input_delay -clock wclk$i -min 3.623 $group
}

# Ports on the system clock, 30 % of the period from the mean arrival at the registers
set outside [at_mean_arrival clk]
set clk_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*] dfi_rddata_en[*]}]
set clk_outputs [get_ports {prdata[*] pready pslverr dfi_rddata[*] dfi_rddata_valid tphy_rdlat[*]
  term_code[*] pd rd rd_word[*] rd_phase[*] irq}]
set_input_delay {*}$outside -max [expr {0.3 * $clk_period}] $clk_inputs
set_input_delay {*}$outside -min 0.0 $clk_inputs
set_output_delay {*}$outside -max [expr {0.3 * $clk_period}] $clk_outputs
set_output_delay {*}$outside -min 0.0 $clk_outputs

# Gate and strobe delay controls, bounded from their registers
# arm and the codes leave on the clock edge that raises arm, and the gate and the delay lines take
# them as levels, on no clock edge. Each is bounded to 30 % of the period from its register's
# clock pin, as the other outputs are from the mean arrival; timed against the next rising edge
# instead, a control launched on the falling edge would have had half a period less. A code must
# also settle before the gate can open, a whole timer after arm reaches it: the flow bench prints
# how far the codes settle behind arm at each corner.
set controls [get_ports {arm[*] clr[*] ctle_code[*] dly_code[*] skip[*]}]
set_output_delay -clock clk -max 0.0 $controls
set_output_delay -clock clk -min 0.0 $controls
set_max_delay -ignore_clock_latency -from [get_clocks clk] -to $controls \
  [expr {0.3 * $clk_period}]

# Choice between the rising and falling copies of the codes
# Each byte's choice between the rising and falling copies of its codes switches on a falling
# edge, at which the falling copies take the rising ones. Either both copies then hold the same
# codes, or the falling copy brings the codes that change at that edge, so the outputs settle
# through the copies' own paths, and the choice has half a period more, up to the next edge at
# which a rising copy can change.
set copy_choices [get_cells -quiet {*from_rise*}]
if {[llength $copy_choices] != 2} {
  error "found [llength $copy_choices] registers choosing the codes' copies, not 2"
}
set_max_delay -ignore_clock_latency -from $copy_choices -to $controls [expr {0.8 * $clk_period}]

# Codes held in the registers
# The registers' delay, skip and CTLE codes change only while no read is in flight: a forced
# write waits for a quiet bus, and trained codes are written after a stage's last read. The next
# arm rises at least two clocks after the next read leaves, so these paths have a period more.
set register_codes [get_cells -quiet {*u_regs.dly_codes* *u_regs.skips* *u_regs.ctle_codes*}]
if {[llength $register_codes] != 152} {
  error "found [llength $register_codes] registers holding codes, not 152"
}
set_max_delay -ignore_clock_latency -from $register_codes -to $controls \
  [expr {1.3 * $clk_period}]

# Reset, asserted asynchronously
# The clk registers are released through two-register reset synchronisers, and the wclk registers
# take rst_n raw, as no burst arrives while it is asserted or just released. The port's paths are
# therefore bounded to one clk period at every register, with no hold check.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency -from [get_ports rst_n] $clk_period
set_false_path -hold -from [get_ports rst_n]

# Gate open, asynchronous into its synchroniser
# open rises and falls with the strobe, on no edge of clk. Its first synchroniser register takes
# it within a bound of one clk period, and a hold check against clk means nothing.
set_input_delay -clock clk 0.0 [get_ports {open[*]}]
set_max_delay -ignore_clock_latency -from [get_ports {open[*]}] $clk_period
set_false_path -hold -from [get_ports {open[*]}]

# Fan-out limit
# Buffer reset and the other wide nets as trees. Without a limit the repair chained ten buf_16
# on the reset net.
set_max_fanout 16 [current_design]

# FIFO crossings from each wclk to clk
# The Gray write pointers and the slots they cover cross to clk. The pointer takes two clk
# registers to be seen, so a bound of one wclk period keeps its bits in order and the slot
# settled, and the hold check is meaningless between unrelated clocks.
for {set i 0} {$i < 16} {incr i} {
  set_max_delay -ignore_clock_latency -from [get_clocks wclk$i] -to [get_clocks clk] $wclk_period
  set_false_path -hold -from [get_clocks wclk$i] -to [get_clocks clk]
}
