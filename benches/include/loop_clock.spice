* Clock and power-down of the loop decks (loop_dc, loop_sine, power), with real source impedance and
* edges. Parameter from the deck: tpd (PD falling edge).
* Clock: 40 MHz, 50 ps edges, 50 Ohm source; the first rising edge after PD falls starts cycle 1.
VCK ckg 0 pulse(0 {vdd} 100n 50p 50p 12.45n 25n)
RCK ckg clk 50
* Power-down: high, falls at tpd (ahead of a CLK rising edge)
VPD pdg 0 pwl(0 {vdd} {tpd} {vdd} {tpd+50p} 0)
RPD pdg pd 50
