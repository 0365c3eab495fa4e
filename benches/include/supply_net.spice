* Supply and reference network of the benches, from the source nodes vsup and vrefs to the macro's
* pins vdd and vref. benches/include/supply.spice drives it from DC sources (every deck but
* power_up); benches/power_up.sp drives it from its own ramps.
*
* Supply: 0.5 Ohm and 2 nH of package and wiring, 100 pF of decoupling at the macro's pins. Alone,
* 2 nH with 100 pF rings at 356 MHz with Z0 = sqrt(L/C) = 4.5 Ohm and Q = 4.5 / 0.5 = 8.9 (|Z| at the
* pin peaks at 40 Ohm): the kit-cell logic's current steps of tens of picoseconds then ring the pin
* (doc/failures/power-timestep.md). A package's supply inductance is lossy at that frequency (skin
* and eddy-current loss of bond wires and planes, the board decoupling's series resistance); RLSUP
* stands for that loss, 4.7 Ohm across the 2 nH (about Z0): Q near 1, |Z| at the pin 0.5 Ohm at DC
* and 4.7 Ohm at its peak (337 MHz). A 10 mA current step droops the pin by 28 mV and does not ring
* (46 mV and a ringing tail without RLSUP; a 10 ns ngspice check of the network alone).
RSUP vsup vsupr 0.5
LSUP vsupr vdd 2n
RLSUP vsupr vdd 4.7
CDEC vdd 0 100p
* Reference: 2 Ohm and 1 nH, 200 pF at the pin (the CDAC bottom plates draw charge): Z0 = 2.2 Ohm,
* Q = 1.1 (the 2 Ohm of the reference's source damps it), |Z| at the pin 2 Ohm at DC.
RREF vrefs vrefr 2
LREF vrefr vref 1n
CREF vref 0 200p
