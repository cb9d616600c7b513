# Llacyra logic: CLK at 2.75 MHz, every register on its falling edge
current_design llacyra_logic

set period 363.64
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk]

set comparator_inputs [get_ports {up dn b}]
set asynchronous_inputs [get_ports {rst_n en}]
set mode_outputs [get_ports {samp cal amp last frc fp}]
set off_chip_outputs [get_ports {dout[*] cal_done}]

# pins and loads
# The converter's pins see 1 ns edges. The comparators' SR latches end in an
# inverter of 1 um and 2 um, about the size of inv_2.
set_input_transition 1.0 [get_ports {clk rst_n en}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $comparator_inputs
# A mode level runs to a latch in the drivers on the 10 fF wire of the top
# netlist. DOUT and CAL_DONE go to the pad ring.
set_load 0.015 $mode_outputs
set_load 0.05 $off_chip_outputs

# comparator decisions
# up, dn and b change after the comparators strobe in the gap that follows
# the CLK rise, half a clock before the fall that reads them. 10 ns covers the
# phase generator, the decision and the SR latch.
set_input_delay -clock clk -max 10 $comparator_inputs
set_input_delay -clock clk -min 0 $comparator_inputs

# mode levels
# Each level is caught by a latch in the drivers that is transparent while p2
# is high. p2 falls a few gate delays after the CLK rise, so the level must
# be there at the rise that follows the fall which launched it. 5 ns covers
# the latch's setup.
set_output_delay -clock clk -max 5 $mode_outputs
set_output_delay -clock clk -min 0 $mode_outputs

# off-chip outputs
# The receiver reads DOUT and CAL_DONE at the next CLK fall. Half a period is
# left to the pad, the board and the receiver's setup.
set_output_delay -clock clk -clock_fall -max [expr {$period / 2}] $off_chip_outputs
set_output_delay -clock clk -clock_fall -min 0 $off_chip_outputs

# asynchronous reset
# RST_N and EN clear both synchroniser flops at once, and their release is
# retimed by the two flops, so they carry no clocked timing. A 20 ns bound
# keeps the route from the pins to the flops short.
set_max_delay 20 -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs
