# =============================================================
# constraint.sdc  Timing constraints of the March C- engine
# =============================================================
source /opt/signoff/sdc.tcl

# -------------------------------------------------------------
# Clock and derates
# -------------------------------------------------------------
create_clock -name clk -period 20.0 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -------------------------------------------------------------
# Ports
# -------------------------------------------------------------
set outside [at_mean_arrival clk]

set user_inputs [get_ports {user_cs user_we user_pd user_addr[*] user_din[*]}]
set mem_outputs [get_ports {mem_cs mem_we mem_pd mem_addr[*] mem_din[*]}]
set mem_access  [get_ports {mem_cs mem_we mem_addr[*] mem_din[*]}]

# mem_dout is valid at most 5 ns after the edge that starts a read, and holds
# the last word read until the next read's edge.
set_input_delay {*}$outside -max 5.0 [get_ports {mem_dout[*]}]
set_input_delay {*}$outside -min 0.0 [get_ports {mem_dout[*]}]

# The user's access reaches the macro through the multiplexer alone, so the
# user's logic must launch it from the falling edge (10 ns) as the engine does,
# with up to 2 ns of clock-to-output and wire.
set_input_delay {*}$outside -max 12.0 $user_inputs
set_input_delay {*}$outside -min 10.0 $user_inputs

# macro setup 0.5 ns and hold 1.0 ns
set_output_delay {*}$outside -max  0.5 $mem_access
set_output_delay {*}$outside -min -1.0 $mem_outputs

# pd must fall at least 5 ns before the edge of the next access (t_wake),
# so it is given that as its setup.
set_output_delay {*}$outside -max  5.0 [get_ports mem_pd]

# rst_n is asynchronous and reaches the registers only through the reset
# synchroniser, and the status outputs are static once the test has ended,
# so none of them has a port delay.
