# ---------------------------------------------------------------------------
# sutter_trim_register.sdc   SCLK timing of the trim register
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------

create_clock -name SCLK -period 20.0 [get_ports SCLK]
set_clock_uncertainty -setup 0.20 [get_clocks SCLK]
set_clock_uncertainty -hold  0.05 [get_clocks SCLK]

# ---------------------------------------------------------------------------
# Derates
# ---------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ---------------------------------------------------------------------------
# Drivers and loads
# ---------------------------------------------------------------------------

# SCLK, SDI, LOAD and RST_N come from the column controller's output buffers.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]

# SDO runs to the next column's SDI or to the readback pad's input buffer.
set_load 0.050 [get_ports SDO]

# Each code bit drives one level shifter of the trim DAC.
set_load 0.005 [get_ports {CODE[*]}]

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

# The controller launches SDI and LOAD from its SCLK registers, at most 4 ns
# (a fifth of the period) and at least 0.5 ns after the edge at the SCLK port.
set_input_delay -clock SCLK -max 4.0 [get_ports {SDI LOAD}]
set_input_delay -clock SCLK -min 0.5 [get_ports {SDI LOAD}]

# RST_N is asserted asynchronously but released from a controller register, so
# its release keeps the same budget and is timed by recovery and removal.
set_input_delay -clock SCLK -max 4.0 [get_ports RST_N]
set_input_delay -clock SCLK -min 0.5 [get_ports RST_N]

# ---------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------

# SDO must meet the next column's SDI budget, valid within 4 ns of the edge and
# held for 0.5 ns after it.
set_output_delay -clock SCLK -max 16.0 [get_ports SDO]
set_output_delay -clock SCLK -min -0.5 [get_ports SDO]

# The level shifters are static, so a code only needs to settle within half a
# period of the edge that loads it.
set_output_delay -clock SCLK -max 10.0 [get_ports {CODE[*]}]
set_output_delay -clock SCLK -min  0.0 [get_ports {CODE[*]}]
