* Bench sources of the loop decks: supplies, reference, clock and power-down with real source
* impedance and edges. Parameters from the deck: tpd (PD falling edge).
* Supply: 0.5 Ohm and 2 nH of package and wiring, a 100 pF on-chip decoupling at the macro's pins.
VSUP vsup 0 {vdd}
RSUP vsup vsupr 0.5
LSUP vsupr vdd 2n
CDEC vdd 0 100p
* Reference: 1.00 V through 2 Ohm and 1 nH, 200 pF at the pin (the CDAC bottom plates draw charge).
VREFS vrefs 0 {vref}
RREF vrefs vrefr 2
LREF vrefr vref 1n
CREF vref 0 200p
* Clock: 40 MHz, 50 ps edges, 50 Ohm source; the first rising edge after PD falls starts cycle 1.
VCK ckg 0 pulse(0 {vdd} 100n 50p 50p 12.45n 25n)
RCK ckg clk 50
* Power-down: high, falls at tpd (mid CLK high phase, ahead of a rising edge)
VPD pdg 0 pwl(0 {vdd} {tpd} {vdd} {tpd+50p} 0)
RPD pdg pd 50
