current_design drive

# The wake-up budget gives 2 ns from the enable edge to the switches closing; the gates get half.
set clk_period 1.0
create_clock -name vclk -period $clk_period

# pins to switch gates
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_input_delay 0.0 -clock vclk [all_inputs]
set_output_delay 0.0 -clock vclk [all_outputs]

# Switch gates in the core, rounded up for the wire: 0.21 pF for the 16 DAC units of dq[4]
# and 0.43 pF for the bank switch, from a small-signal run of their devices at tt. enb has
# no load in the top level.
set_load 0.25 [get_ports {dq[4]}]
set_load 0.13 [get_ports {dq[3]}]
set_load 0.07 [get_ports {dq[2]}]
set_load 0.04 [get_ports {dq[1]}]
set_load 0.02 [get_ports {dq[0]}]
set_load 0.50 [get_ports bandsel]
set_load 0.02 [get_ports enb]

# Calibration outputs: the base switches are as wide as eight DAC units, the Q-setting
# switch is a few fF, each kick line drives one inverter, and the detector enable a few gates.
set_load 0.15 [get_ports baseon]
set_load 0.02 [get_ports qres]
set_load 0.02 [get_ports kickp]
set_load 0.02 [get_ports kickn]
set_load 0.02 [get_ports deton]
