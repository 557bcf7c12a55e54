# a fixed sg13g2_buf_4 behind every output, the bank lines' and fb_rst's driver
read_lef $::env(TECH_LEF)
read_lef $::env(CELL_LEF)
read_liberty $::env(LIBERTY)
read_verilog $::env(SYNTHESISED)
link_design stave_ctrl
buffer_ports -outputs -buffer_cell sg13g2_buf_4
write_verilog $::env(NETLIST)
