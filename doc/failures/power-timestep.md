# The power bench stopped with 'timestep too small' at the supply node

Seen: in the CI run of 2026-12-19 (commit 3da4f6b), `power` at tt stopped at 1.088 us with
"Timestep too small ... trouble with node vsupr"; earlier runs of the benches with the logic as kit
cells on transistors (power, pd, sarq) stopped the same way at the first clock edge (0.1 us) when
chgtol was 0.1 fC, and passed that edge at ngspice's 0.01 fC.

Cause: the stop is the mechanism of doc/failures/loop-timestep.md (a Newton attempt on a long step
into the comparator latch's regeneration diverges, and ngspice's retries start from the diverged
iterate); vsupr is only the first failing node in netlist order. A second fault of the bench came
to light on the way: vsupr sits between the bench's 0.5 Ohm supply resistance and its 2 nH of
package inductance, which with the 100 pF of on-chip decoupling rang at about 356 MHz with Q near
9, a pin impedance peaking at 40 Ohm that no package has.

Fix: the 50 ps step bound in every long deck (doc/failures/loop-timestep.md), and the package's
own loss in the benches' one supply network (benches/include/supply_net.spice): 4.7 Ohm across the
2 nH, Q near 1, the pin's impedance 0.5 Ohm at DC and 4.7 Ohm at its peak. `power` at tt then
finished: 0.718 mW (VDD 0.649, VREF 0.070; schematic, working tree of 2026-12-20, about 59 minutes
of wall time beside other runs).
