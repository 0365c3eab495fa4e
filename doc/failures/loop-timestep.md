# Loop and quantizer transients stop with 'timestep too small'

Seen (schematic runs, ngspice 45, the logic in d_cosim for the loop decks):
- `loop_dc` at tt, input 0 FS, in the CI run of 2026-12-19 (commit 3da4f6b): stopped at 4.576 us
  (cycle 180 of 288), "cause unrecorded", timestep 6.25e-22 s.
- earlier `loop_dc` runs with reltol 2e-3: 1.40457 us (input 0.5 FS, the fourth comparator decision
  of cycle 53; repeated to the picosecond with KLU or SPARSE, with rshunt 1e12 and with gmin 1e-10),
  1.98 us (loop_sine), 2.23 us (input -0.5 FS).
- `sarq` at ss_cold in the same CI run: stopped at 0.306 us, "trouble with node vlp" (the bench's
  V_L source, a PWL with 200 ps steps behind 100 Ohm).

Cause: not found yet. What is known: the stops come at a comparator decision or at a source step,
every one with the time step at ngspice's floor, and tighter tolerances move them (reltol 1e-3
passed the 1.40457 us stop; the default chgtol passed the first clock edge of the benches with the
logic on transistors). The XSPICE bridges force trtol to 1, and raising it again is refused by the
Icarus shim (time reversal).

Tried after that CI run (schematic, `signoff sim sarq` in a copy of the project, nothing committed):
the V_L source of sarq with 2 ns ramps and no breakpoint where its value stays. The ss_cold run then
went on to 1.313 us (cycle 49, 0.6 ns after the CLK falling edge, when the transmission gates
reconnect the C_S bottom plates to V_L) and stopped again at vlp. In the bench vlp has no
capacitance of its own: the 100 Ohm source is all that takes the bottom plates' charge, where in the
loop the OTA's output carries about 3 pF of filter capacitance. A load at vlp like the filter's is
the next thing to try.

Next: find the node at the stop (a raw file of the last nanoseconds, with the comparator's latch
and the bridges' nodes), try the d_cosim bridges' edges (the dac_bridge ramps of 190 and 110 ps into
kit-cell inputs) and a comparator latch node with a defined reset path, and, for sarq, ramps on the
V_L source as long as the kit cells' edges. Until then the rows these runs feed stand in
signoff/pending with the runs that stopped named.
