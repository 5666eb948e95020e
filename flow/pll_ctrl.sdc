# CLOCKS
# ref_clk is the 50 MHz reference.
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]

# fb is timed at the fastest rate that a band search can meet: the ring's
# highest frequency over the tt, ss and ff band maps (1521 MHz, ff, band 15
# at the top of the window) divided by the smallest N of 12 is 126.8 MHz,
# a period of 7.89 ns, rounded down to 7.8 ns.
create_clock -name fb -period 7.8 [get_ports fb]

# The logic bench runs the configuration clock at periods of 27 to 43 ns.
# We time it at 25 ns (40 MHz), faster than any period the bench draws.
create_clock -name reg_clk -period 25.0 [get_ports reg_clk]

set_clock_uncertainty 0.1 [all_clocks]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CROSSINGS
# The three clocks are unrelated, and every signal between their domains
# passes a two-flop synchroniser, or is a value held stable under a request
# and acknowledge toggle pair and read only after the toggle has passed its
# synchroniser, or is the asynchronous assertion of a reset whose release is
# synchronised in the receiving domain.
set_clock_groups -asynchronous -group {ref_clk} -group {fb} -group {reg_clk}

# ASYNCHRONOUS INPUTS
# rst_n reaches only the reset synchronisers, and dutyc, the duty
# comparator's output, only its own two-flop synchroniser.
set_false_path -from [get_ports {rst_n dutyc}]

# PORT ENVIRONMENT
# Gates of the analog top and the register bus drive the inputs, and every
# output goes to a gate of the analog top or the bus over a short wire. The
# analog top must drive each clock with a clock buffer (clkbuf_8 or
# stronger), because the booster mode pins below have little margin for a
# slow clock edge.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports {ref_clk fb reg_clk}]
set_load 0.01 [all_outputs]

# REGISTER BUS
# The bus master drives on the falling edge of reg_clk and samples the read
# data on the next rising edge. We allow 2 ns for its clock-to-output delay
# and for its setup time, each with the wiring.
set reg_inputs [get_ports {reg_write reg_address[*] reg_write_data[*]}]
set_input_delay -max 2.0 -clock reg_clk -clock_fall $reg_inputs
set_input_delay -min 0.5 -clock reg_clk -clock_fall $reg_inputs
set_output_delay -max 2.0 -clock reg_clk [get_ports {reg_read_data[*]}]
set_output_delay -min 0.0 -clock reg_clk [get_ports {reg_read_data[*]}]

# ANALOG SETTINGS
# The analog top takes these as static levels that change at most once a
# reference cycle. A quarter of the cycle is kept for the wiring across the
# top and the receiving gates.
set settings [get_ports {en pump_en preset preset_sel[*] gain[*] band[*] n[*] tap0[*] tap1[*] tap2[*] tap3[*]
                         sel0[*] sel1[*] sel2[*] sel3[*] trim[*] chop lock cal_fail}]
set_output_delay -max 5.0 -clock ref_clk $settings
set_output_delay -min 0.0 -clock ref_clk $settings

# lor is a status level of the fb domain.
set_output_delay -max 2.0 -clock fb [get_ports lor]
set_output_delay -min 0.0 -clock fb [get_ports lor]

# BOOSTER MODE
# bypass and quarter change on the reference edge that starts a detector
# pulse in lock, and must settle after the pulse and before the first firing.
# The pulse lasts the detector's reset delay (255 to 441 ps over corners) plus
# the phase error in lock. The first firing rises (s/4 + 1) VCO periods after
# the fb edge, 2.81 ns at N = 16 and later at every other N. We keep 0.3 ns of
# that for the booster's output mux and the pump's mode switch, so the delay
# from the ref_clk pin is held between 0.5 and 2.5 ns. The window is measured from
# the edge that launches the change, so it is given as path delays, which
# carry no clock uncertainty.
set_max_delay 2.5 -from [get_clocks ref_clk] -to [get_ports {bypass quarter}]
set_min_delay 0.5 -from [get_clocks ref_clk] -to [get_ports {bypass quarter}]
