# clk is the inverted 40 MHz reference, so its rising edge is the reference's falling edge
set reference_period 25.0
set conversion_time 1.5

create_clock -name clk -period $reference_period [get_ports clk]
create_clock -name clk200 -period 5.0 [get_ports clk200]

# The band-search count crosses between the clocks only through synchronisers and a done flag,
# so the two clocks are timed apart.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks clk200]
set_clock_uncertainty 0.1 [all_clocks]
set_clock_transition 0.15 [all_clocks]

# The code changes from the reference's rising edge, half a period after clk, and is valid once
# the detector has converted, so it has half a period less the conversion time to reach the
# registers.
set_input_delay -clock clk -max [expr {$reference_period / 2 + $conversion_time}] [get_ports {code[*]}]
set_input_delay -clock clk -min [expr {$reference_period / 2}] [get_ports {code[*]}]

# the register port and rst_n come from the chip's flops on clk
set_input_delay -clock clk -max 10.0 [get_ports {addr[*] wdata[*] we}]
set_input_delay -clock clk -min 0.2 [get_ports {addr[*] wdata[*] we}]
set_input_delay -clock clk -max 2.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.2 [get_ports rst_n]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {code[*] addr[*] wdata[*] we rst_n}]

# bank lines and fb_rst settle within 2 ns of clk, the register read within half a period
set_output_delay -clock clk -max [expr {$reference_period - 2.0}] [get_ports {coarse[*] fine[*] fb_rst}]
set_output_delay -clock clk -min 0.0 [get_ports {coarse[*] fine[*] fb_rst}]
set_output_delay -clock clk -max [expr {$reference_period / 2}] [get_ports {rdata[*] lock}]
set_output_delay -clock clk -min 0.0 [get_ports {rdata[*] lock}]

# a bank line's wire and switch gates
set_load 0.03 [get_ports {coarse[*] fine[*] fb_rst}]
set_load 0.01 [get_ports {rdata[*] lock}]
