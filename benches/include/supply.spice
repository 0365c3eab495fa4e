* Supply and reference of the benches: DC sources ({vdd}, {vref}) behind the package network of
* benches/include/supply_net.spice. Every deck that feeds the macro's VDD and VREF includes this
* file (loop_dc, loop_sine, power, pd, sarq); power_up ramps its own sources into the same network.
* The clock and power-down sources differ between decks and stand apart (loop_clock.spice, or the
* deck itself).
VSUP vsup 0 {vdd}
VREFS vrefs 0 {vref}
.include supply_net.spice
