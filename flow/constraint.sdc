# aucbidi logic constraints, ps

current_design aucbidi_logic

# clocks
set word_period   1000
set serial_period 500
set rx_period     500

create_clock -name clk_word -period $word_period   [get_ports clk_word]
create_clock -name clk_ser  -period $serial_period [get_ports clk_ser]
create_clock -name clk_rx   -period $rx_period     [get_ports clk_rx]

# Bound the receive FIFO's crossings rather than cutting them. The write pointer
# is Gray-coded into two clk_ser flops and each entry is read a word after it
# was written at the earliest, so one receive period is the budget of both.
set_max_delay $rx_period -ignore_clock_latency -from [get_clocks clk_rx] -to [get_clocks {clk_word clk_ser}]
set_false_path -hold -from [get_clocks clk_rx] -to [get_clocks {clk_word clk_ser}]

# Asynchronous reset assertion; each clock's release comes from its own synchroniser
set_false_path -from [get_ports rst_n]

# on-chip variation
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# Count port budgets from each clock's mean arrival at its registers, so that
# the analog blocks and the register host see the clock as the tree delivers it
source /opt/signoff/sdc.tcl
set word_clock   [at_mean_arrival clk_word]
set serial_clock [at_mean_arrival clk_ser]
set rx_clock     [at_mean_arrival clk_rx]

# ports, a fifth of their clock's period outside
set io_fraction 0.2
set serial_inputs  [get_ports {det}]
set rx_inputs      [get_ports {rx_d*}]
set serial_outputs [get_ports {tx_d*}]
set word_inputs    [get_ports {role_strap reg_write reg_address* reg_write_data* tx_data*}]
set word_outputs   [get_ports {reg_read_data* rx_data* lane_en* lane_mute* lane_rmute* cm_code* code* tap_code*
                                trim_a* trim_b* clock_en clock_mute clock_rmute clock_code* clock_short det_phase*
                                trim_d* ready flag}]

set_input_delay  [expr {$serial_period * $io_fraction}] {*}$serial_clock $serial_inputs
set_input_delay  [expr {$rx_period * $io_fraction}]     {*}$rx_clock     $rx_inputs
set_input_delay  [expr {$word_period * $io_fraction}]   {*}$word_clock   $word_inputs
set_output_delay [expr {$serial_period * $io_fraction}] {*}$serial_clock $serial_outputs
set_output_delay [expr {$word_period * $io_fraction}]   {*}$word_clock   $word_outputs
