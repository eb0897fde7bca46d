# ==============================================================================
# assira_logic.sdc    clock, port budgets and exceptions of the ASSIRA logic
# ==============================================================================

source /opt/signoff/sdc.tcl

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set controller_inputs  [get_ports {start e1[*] rst_n}]
set sar_inputs         [get_ports {sar_valid sar_code[*]}]
set controller_outputs [get_ports {code[*] code_valid overrun ready busy}]
set phase1_enables     [get_ports {samp zero strb}]
set phase2_enables     [get_ports {rst shrt dac trk}]

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [concat $phase1_enables $phase2_enables]
set_load 0.020 $controller_outputs

# ------------------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------------------

# Budgets count from the mean clock arrival at the registers, so they move
# with the tree once it is built.
set outside [at_mean_arrival clk]

# The microcontroller and the SAR drive their lines from registers on CLK and
# are left two thirds of the period. START and SAR_VALID are sampled without a
# synchroniser, E1 is static but still timed, and RST_N is released on the
# clock, so its recovery and removal are timed like data.
set_input_delay  {*}$outside -max 30 [concat $controller_inputs $sar_inputs]
set_input_delay  {*}$outside -min 0  [concat $controller_inputs $sar_inputs]
set_output_delay {*}$outside -max 30 $controller_outputs
set_output_delay {*}$outside -min 0  $controller_outputs

# D settles within 20 ns of the rising edge (clock generator, comparator and
# SR latch) and is taken on the falling edge.
set_input_delay  {*}$outside -max 20 [get_ports d]
set_input_delay  {*}$outside -min 0  [get_ports d]

# The clock generator's latches take the phase-1 enables up to the rising edge
# and the phase-2 enables up to the falling edge, so both are half-cycle paths.
# 5 ns before the edge is left for the wiring and the latch.
set_output_delay {*}$outside -max 5 $phase1_enables
set_output_delay {*}$outside -min 0 $phase1_enables
set_output_delay {*}$outside -clock_fall -max 5 $phase2_enables
set_output_delay {*}$outside -clock_fall -min 0 $phase2_enables

# ------------------------------------------------------------------------------
# Exceptions
# ------------------------------------------------------------------------------

# PD is asynchronous. It sets the synchroniser and clears the start request
# directly, and both are released on the clock (two stages, and WAKE_CYCLES
# edges before READY lets the request be read), so these paths keep a bound of
# a tenth of the period and no hold or removal check. The zero input delay
# only gives the paths a start, and the bound replaces the clocked check.
set_input_delay {*}$outside 0 [get_ports pd]
set_max_delay 10 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
