# ----------------------------------------------------------------------------
# digital.sdc  clock, port budgets and asynchronous inputs of digital
# ----------------------------------------------------------------------------

current_design digital

# ------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------

set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------

set synchronous [get_ports {gate[*] tail[*] replica}]
set asynchronous [get_ports {pd cal}]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.010 $outputs

# ------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max 2.0 $synchronous
set_input_delay  {*}$outside -min 0.1 $synchronous
set_output_delay {*}$outside -max 2.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# ------------------------------------------------------------------
# Asynchronous inputs
# ------------------------------------------------------------------

# PD reaches the clock gate's latch and the clears of the captures, the
# code and the trim window; CAL reaches its two-stage synchroniser. Each
# keeps a bound of one period and no hold check.
set_max_delay -ignore_clock_latency $period -from $asynchronous
set_false_path -hold -from $asynchronous

# ------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
