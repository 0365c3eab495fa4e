# sar_ctrl timing constraints

# Times in ns and loads in pF, as in the kit's Liberty.

# Analog halves of the SAR loop at the corner being timed
# The comparator and the cdac close the loop that RDY runs, so their delays are taken at the
# Liberty view's own supply and temperature: timing slow logic against the fast comparator would
# pair two corners that no chip has. A session with the slow view alone takes the slow figures;
# any other (fast, typical, or several views at once) takes the fast ones, which are the shortest.
# Each is the least seen in the sarq bench (doc/logic_timing.md names the runs):
#   rdy_high        RDY rise to RDY fall (CMPCK falls, the comparator resets)
#   rdy_low         RDY fall to the next RDY rise (CMPCK rises, the comparator decides)
#   first_decision  CLK rise to the window's first RDY rise
#   cmp_hold        RDY rise to CMP falling with the comparator's reset
#   cmp_lead        CMP's edge to the RDY rise of the same decision (RDY comes through the xor
#                   and its buffer, CMP through one inverter)
if {[llength [get_libs -quiet *slow*]] && ![llength [get_libs -quiet *fast*]]} {
  set rdy_high 0.95
  set rdy_low 1.37
  set first_decision 2.23
  set cmp_hold 0.65
  set cmp_lead 0.36
} else {
  set rdy_high 0.40
  set rdy_low 0.56
  set first_decision 0.93
  set cmp_hold 0.27
  set cmp_lead 0.15
}

# Clocks
create_clock -name clk -period 25.0 [get_ports CLK]
# RDY rises once per decision. Its period is the shortest decision loop, its high and low times
# the shortest of each, so that every path from one decision to the next meets the fastest loop.
create_clock -name rdy -period [expr {$rdy_high + $rdy_low}] -waveform [list 0 $rdy_high] \
  [get_ports RDY]
# The gated RDY clocks are single kit gates, not a tree: their delay counts before a tree too
set_propagated_clock [all_clocks]

# Derates for on-chip variation, early and late
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# Drivers and loads as in the modulator
set_driving_cell -lib_cell sg13g2_buf_4 [get_ports CLK]
set_driving_cell -lib_cell sg13g2_buf_2 [get_ports RDY]
set_driving_cell -lib_cell sg13g2_inv_2 [get_ports CMP]
set_driving_cell -lib_cell sg13g2_buf_2 [get_ports {PD BPD}]
set_load 0.010 [all_outputs]

# Inputs
# CMP settles cmp_lead before RDY rises and holds until the comparator resets
set_input_delay -clock rdy -max [expr {-$cmp_lead}] [get_ports CMP]
set_input_delay -clock rdy -min $cmp_hold [get_ports CMP]
# BPD rises after CLK, through TRK and the cdac; PD is released only while the clock gate holds
# CLK low
set_input_delay -clock clk 0.0 [get_ports {PD BPD}]

# Outputs: each must settle before the next edge of the clock that launches it
set_output_delay -clock rdy 0.0 [get_ports {CMPCK SU2 SD2 SU1 SD1 SU0 SD0 Q3 Q2 Q1 Q0}]
set_output_delay -clock clk 0.0 [get_ports {TRK RSTL VALID CKEN}]

# CMP is stored by the same RDY edge that it precedes: the comparator decides, then raises RDY,
# and the gated RDY clock takes CMP a gate later. Setup is checked on that same edge, as the sarq
# bench measures it, and hold against the comparator's reset after it. With the default single
# cycle the setup check falls on the next decision, and the same-edge setup reads as a hold
# violation that a flow would repair by delaying CMP past the clock.
set_multicycle_path 0 -setup -from [get_ports CMP]
set_multicycle_path -1 -hold -from [get_ports CMP]

# CLK to RDY: the SAR reset, released as CLK rises, and RSTL, released by a CLK register, must
# reach the RDY registers and the pointer latches' reset pins (no CLK arc reaches a latch gate)
# before the window's first decision clocks them. They are held in reset until then, so the
# crossing has no hold check.
set_max_delay $first_decision -ignore_clock_latency -from [get_clocks clk] -to [get_clocks rdy]
set_false_path -hold -from [get_clocks clk] -to [get_clocks rdy]

# CMPCK, the comparator's clock, steps the SAR loop from RDY, the pointer, CLK, BPD and PD. Each
# path to it is held to 1 ns, so that placement and wiring cannot stretch the loop unseen (the
# sarq bench judges the loop itself).
set_max_delay 1.0 -to [get_ports CMPCK]
# The last pointer latch never moves CMPCK: it rises while RDY is low, when its term is already
# true, and falls with the SAR reset, which holds CMPCK low by itself.
set_false_path -through [get_pins latch_3/Q] -to [get_ports CMPCK]

# TRK falls as CLK rises: the sampling instant, and the start of the cdac's chain to BPD. It is
# held within the 0.5 ns that the SAR budget gives the release and the bottom-plate reset.
set_max_delay 0.5 -from [get_ports CLK] -to [get_ports TRK]
