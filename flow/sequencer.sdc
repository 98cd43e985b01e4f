# Sequencer constraints: the four raw phases as clocks, pd as an asynchronous reset
current_design sequencer

# raw phases
# The oscillator's fastest tuning code gave 4.36 MHz at worst over the corners (229 ns). We time at
# 200 ns (5 MHz), which keeps every check valid with some room above code 255. The four phases are
# the comparators' quadrature outputs, each a quarter period after the one before.
set clk_period 200.0
set quarter [expr {$clk_period / 4}]
for {set k 0} {$k < 4} {incr k} {
  set rise [expr {$k * $quarter}]
  create_clock -name ph_raw$k -period $clk_period -waveform [list $rise [expr {$rise + $clk_period / 2}]] \
    [get_ports "ph_raw\[$k\]"]
}

# Cycle jitter has no simulated figure (the kit's devices are silent in transient), so 0.2 ns for
# setup and 0.1 ns for hold are allowances. Between phases we add the specification's 4 degree
# quadrature limit (2.2 ns at 5 MHz) and the 1 ns allowed between the comparators' rising and falling
# paths, 3.4 ns in all.
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.1 [all_clocks]
foreach other {ph_raw1 ph_raw2 ph_raw3} {
  set_clock_uncertainty -from [get_clocks ph_raw0] -to [get_clocks $other] 3.4
}

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# drivers and loads
# Each raw phase comes from a down-shifter's output inverter (NMOS 1.5 um, PMOS 3 um), close to an
# inv_2. pd comes from the reset-hold gate of the switched rail, the size of an inv_1. Every output
# drives a clock or enable input of the controller and its wire, 15 fF as in the logic testbench.
set_driving_cell -lib_cell sg13g2_inv_2 -pin Y [get_ports {ph_raw[*]}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports pd]
set_load 0.015 [all_outputs]

# gated phases
# ph[k] must have settled from its gate's enable before ph_raw[k] rises at the pin, so that the
# first pulse is whole. The raw-to-gated path itself is held to 1 ns (1.8 degrees at 5 MHz): the four
# paths are the same cells, so their spread, which adds to the quadrature error, is a small part of it.
# The phases are clocks to the controller, so they have no hold budget.
for {set k 0} {$k < 4} {incr k} {
  set_output_delay -clock ph_raw$k -max 0.0 [get_ports "ph\[$k\]"]
  set_max_delay 1.0 -from [get_ports "ph_raw\[$k\]"] -to [get_ports "ph\[$k\]"]
}

# clk_good
# clk_good rises while every gate is still closed, so the first edge that can take it in the
# controller is ph[1]'s first rise a quarter period later. The controller keeps 2 ns of that for its
# wire and its register's setup. No phase edge comes earlier, so no hold budget is needed.
set_output_delay -clock ph_raw1 -max 2.0 [get_ports clk_good]
set_output_delay -clock ph_raw1 -min 0.0 [get_ports clk_good]

# pd
# pd is asynchronous to the phases. Its release reaches the sequencer a few hundred ns after pd
# falls, behind the switched rail's reset hold, while the comparators' first edge comes microseconds
# later (4.7 us at tt in the whole-circuit run), so recovery and removal are met by the wake-up
# sequence and not by timing. We still bound the reset's delay to every endpoint to 10 ns, small
# against that gap, and leave it no hold check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
