# ----------------------------------------------------------------------------
# clockpipe_correction.sdc  correction logic constraints at 10 MS/s
# ----------------------------------------------------------------------------

# clock
# CLKD is a buffered copy of P1, low for 51.8 to 52.4 ns of each cycle in the
# convert runs quoted below, so the even split gives the odd-stage captures
# less time than they have.
create_clock -name clkd -period 100.0 -waveform {0.0 50.0} [get_ports clkd]
set_clock_uncertainty -setup 0.20 [get_clocks clkd]
set_clock_uncertainty -hold  0.05 [get_clocks clkd]

# derate
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ports
set odd_inputs  [get_ports {h[0] h[2] h[4] l[0] l[2] l[4] f[0] f[1] f[2]}]
set even_inputs [get_ports {h[1] h[3] h[5] l[1] l[3] l[5]}]
set data_inputs [concat $odd_inputs $even_inputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]
set_load 0.02 [all_outputs]

# decision inputs
# Delays count from the CLKD fall that starts each decision. Odd stages and
# the flash are captured at the next CLKD rise, even stages at the next fall.
# The worst settling on the transistors was 0.966 ns for odd stages and the
# flash and 50.281 ns for even stages, both at ss_cold, against 0.454 ns and
# 50.084 ns at ff_hot (convert at the four corners, clean-clone CI run of
# 2026-12-23). The late bound adds 4 ns and rounds up to half a nanosecond.
# Of that, 3 ns is the longest non-overlap gap, within which a decision at
# 1 mV overdrive must finish, and 1 ns covers the crossings and the wire
# into the logic.
# Odd-stage bits can move as soon as P1E falls, up to 0.72 ns before CLKD in
# the same runs, so their early bound is -1 ns. Even-stage bits are held
# until just before the CLKD rise, and the fall itself is their early bound.
set odd_late    5.0
set odd_early  -1.0
set even_late  54.5
set even_early  0.0
set_input_delay -clock clkd -clock_fall -max $odd_late   $odd_inputs
set_input_delay -clock clkd -clock_fall -min $odd_early  $odd_inputs
set_input_delay -clock clkd -clock_fall -max $even_late  $even_inputs
set_input_delay -clock clkd -clock_fall -min $even_early $even_inputs

# word output
# The word is read on the CLKD fall, half a cycle after it is launched. The
# receiving register gets 10 ns for its setup time and the wire to it.
set_output_delay -clock clkd -clock_fall -max 10.0 [get_ports {dout[*]}]
set_output_delay -clock clkd -clock_fall -min 0.0  [get_ports {dout[*]}]

# reset
# rst_n is asynchronous to CLKD. Its release is bounded from the pin to every
# register, with no hold check.
set_max_delay 20.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
