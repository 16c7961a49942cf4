# lovat_top constraints, in ps and fF
current_design lovat_top

# clocks
set ref_period  4000
set pclk_period 10000
set div_period  1075

create_clock -name ref_clk -period $ref_period  [get_ports ref_clk]
create_clock -name pclk    -period $pclk_period [get_ports pclk]
create_clock -name div_clk -period $div_period  [get_ports div_clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ports
set apb_inputs [get_ports {psel penable pwrite paddr* pwdata* presetn}]
set ref_inputs [get_ports {tdc_q* rst_n}]
set apb_outputs [get_ports {prdata* pready pslverr}]
set ref_outputs [get_ports {ldo_en bypass band* sel* fine_t* fine_b* s* restart lock}]

set_input_delay  [expr {0.2 * $pclk_period}] -clock pclk    $apb_inputs
set_input_delay  [expr {0.2 * $ref_period}]  -clock ref_clk $ref_inputs
set_output_delay [expr {0.2 * $pclk_period}] -clock pclk    $apb_outputs
set_output_delay [expr {0.2 * $ref_period}]  -clock ref_clk $ref_outputs

set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [all_inputs -no_clocks]
set_load 2 [all_outputs]

# Clock crossings
# The three clocks are asynchronous, but set_clock_groups is left out because OpenSTA lets a clock group cut the
# max delays below. Every crossing is declared here instead, and an undeclared one is timed edge to edge and fails.
set clocks {ref_clk pclk div_clk}
foreach from $clocks {
  foreach to $clocks {
    if {$from ne $to} {
      set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
    }
  }
}

proc sync_inputs {pattern} {
  return [get_pins -of_objects [get_cells $pattern] -filter "direction == input && name == D"]
}

# synchroniser inputs, one period of the receiving clock
set_max_delay $ref_period  -ignore_clock_latency -to [sync_inputs {regs.config_sync.req_sync_flops.meta*}]
set_max_delay $ref_period  -ignore_clock_latency -to [sync_inputs {regs.status_sync.ack_sync_flops.meta*}]
set_max_delay $ref_period  -ignore_clock_latency -to [sync_inputs {refmon.lost_flops.meta*}]
set_max_delay $pclk_period -ignore_clock_latency -to [sync_inputs {regs.config_sync.ack_sync_flops.meta*}]
set_max_delay $pclk_period -ignore_clock_latency -to [sync_inputs {regs.status_sync.req_sync_flops.meta*}]
set_max_delay $pclk_period -ignore_clock_latency -to [sync_inputs {regs.lock_flops.meta*}]
set_max_delay $pclk_period -ignore_clock_latency -to [sync_inputs {regs.ref_lost_flops.meta*}]
set_max_delay $pclk_period -ignore_clock_latency -to [sync_inputs {regs.rst_flops.meta*}]
set_max_delay $div_period  -ignore_clock_latency -to [sync_inputs {refmon.ack_flops.meta*}]

# word hold registers into the other clock
set_max_delay $ref_period  -ignore_clock_latency -from [get_cells {regs.config_sync.hold*}] \
  -to [get_cells {regs.config_sync.dst_word*}]
set_max_delay $pclk_period -ignore_clock_latency -from [get_cells {regs.status_sync.hold*}] \
  -to [get_cells {regs.status_sync.dst_word*}]

# Gray bits within one div_clk period, so a sample never sees two of them change
set_max_delay $div_period -ignore_clock_latency -to [sync_inputs {refmon.gray_flops.meta*}]
set_max_delay $div_period -ignore_clock_latency -to [sync_inputs {core.fd.gray_meta*}]

# Reset synchronisers assert at once and release through their own two flops. rst_n and presetn keep their input
# delays above, but they reach only the synchronisers, and the synchronised resets are timed on their clocks.
set_false_path -from [get_ports {rst_n presetn}]
set_false_path -to [get_pins {refmon.div_reset.*/RESETN core.fd.div_reset_meta*/RESETN core.fd.div_rst_n*/RESETN}]

# The watchdog's flag clears the lock pin's ref_clk flop at once, because ref_clk has stopped when it rises. It
# falls only while the flop's D is held low, so its release is not timed either.
set_false_path -from [get_clocks div_clk] -to [get_pins {lock$*/RESETN}]
set_false_path -from [get_clocks div_clk] -to [get_ports lock]
