# Loop and quantizer transients stopped with 'timestep too small'

Seen (schematic, ngspice 45): in the CI run of 2026-12-19 (commit 3da4f6b) two of nine `loop_dc`
runs, `loop_sine` (cycle 428 of 560), `power` (1.088 us) and `sarq` at tt and ss_cold stopped with
'timestep too small', time step 6.25e-22 s, "cause unrecorded" or a node named (vlp, vsupr). The
same deck stopped at the same instant on two machines (`loop_dc` at tt, 0 FS: 4.576 us), and a 1 %
change of a decoupling capacitor moved or removed a stop. Cheap reproductions (deck settings of
commit f7bd7e1): `loop_dc` at tt with chgtol 1e-12 stopped at 504.6 ns (0 FS), 504.3 ns (+0.5 FS),
1.5545 us (-0.5 FS); with abstol 1e-9, vntol 1e-4 and chgtol 1e-12 at 176.2 ns.

Cause (measured with the kit's compiled device models wrapped to log their inputs; the shared tool
notes, "Long transients"): the stops come at a comparator decision. The time step has grown to
70-100 ps in the quiet part of the cycle; the next attempt, about 200 ps, lands in the latch's
regeneration, whose time constant is about 20 ps at tt (comp_speed at tt, 2026-12-20: decision 392
ps at 1 mV, 345 ps at 10 mV, 47 ps a decade), so one step spans a gain of about e^10. Newton's
iterate diverges to 1e6-1e11 V. ngspice 45 then cuts the step but does not restore the solution
vector; the compiled models (psp103, r3_cmc) read the diverged iterate on every retry, return NaN,
and the factorisation calls the matrix singular until the step reaches its floor. The node that
ngspice names is the first failing node in netlist order, not the cause; the stops at vlp (sarq)
and vsupr (power) are the same mechanism at other decisions.

Fix: a maximum time step of 50 ps in every long deck (`tran ... 0 50p`: loop_dc, loop_sine, power,
pd, sarq, and every new loop deck), stated beside the tran line with the latch's time constant: no
step can span more than about 2.5 time constants of the regeneration, so the first attempt into it
converges and the diverged iterate never arises. No tolerance was changed for it.

Shown (working tree of 2026-12-20, the first-cut RDAC, `signoff sim` at tt, each run to 2.0 us, 76
cycles, past its old stop): the four cheap reproductions all finished (chgtol 1e-12 at 0, +0.5 and
-0.5 FS; abstol 1e-9 with vntol 1e-4 and chgtol 1e-12 at 0 FS), with no 'timestep too small'. The
CI runs of every long bench at every corner finish; their times are in README's results.
