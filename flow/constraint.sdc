# Range-select logic constraints

current_design ladder_sar

# Conversion clock
create_clock -name clk -period 1000000 [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]

# Derates
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Drivers and loads
set hub_inputs [get_ports {start fine rst_n}]
set switch_outputs [get_ports {d[*] b[*] enr eni selm sell enp ent selv vernier[*] fine_string}]
set hub_outputs [get_ports {flag[*] code[*] fine_code[*] done}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $hub_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 -pin Y [get_ports cmp]
set_load 0.02 [all_outputs]

# The RDAC tree's lowest bits drive 194 and 98 switch gates, about 29 and 15 um2 of gate area.
set_load 0.30 [get_ports {d[0]}]
set_load 0.15 [get_ports {d[1]}]
set_load 0.08 [get_ports {d[2]}]

# The vernier's section switches are sized for 15 ohm at the slow corner. Until the RDAC with its
# vernier is drawn, each vernier line and the fine line are given the load of d[0].
set_load 0.30 [get_ports {vernier[*] fine_string}]

# Port budgets
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Hub inputs
# The hub launches START and FINE and releases RST_N from its own registers on the rising edge of CLK.
set_input_delay {*}$outside -max 20 $hub_inputs
set_input_delay {*}$outside -min 0 $hub_inputs

# Comparator decision
# CMP changes only after the comparator decides on the falling edge of CLK, and a decision near
# balance can take microseconds, so CMP gets 100 us of the 500 us before the rising edge samples it.
set_input_delay {*}$outside -clock_fall -max 100000 [get_ports cmp]
set_input_delay {*}$outside -clock_fall -min 0 [get_ports cmp]

# Channel switches
# The switches must be set 50 us after the rising edge, so that the channel keeps 450 us of the half
# period to settle before the comparator decides on the falling edge.
set_output_delay {*}$outside -clock_fall -max 450000 $switch_outputs
set_output_delay {*}$outside -clock_fall -min 0 $switch_outputs

# Hub outputs
set_output_delay {*}$outside -max 20 $hub_outputs
set_output_delay {*}$outside -min 0 $hub_outputs
