* step_guard: the time-step bound of the long transients, held only while a latch of the macro can
* regenerate. Bench-only: no element of it touches the macro. Its B sources read four nodes of the
* macro and draw no current from them; everything else sits on its own internal nodes.
*
*   XSG <GCLK> <BPD> <CMPCK> <RDY> step_guard fsg=...
*   loop decks:  XSG xdut.gclk xdut.xsarq.bpd xdut.xsarq.cmpck xdut.xsarq.rdy step_guard fsg=...
*
* Why a bound: the comparator's latch regenerates with a time constant of about 20 ps at tt
* (comp_speed: decision 392 ps at 1 mV, 345 ps at 10 mV, 47 ps a decade) and goes from its input
* to the rails in about 300 ps. A step of 70-200 ps into that regeneration spans a gain of e^3.5 to
* e^10; ngspice 45's Newton iterate then diverges to 1e6 V and more, and its smaller retries start
* from that iterate (doc/failures/loop-timestep.md), so the run stops with 'timestep too small'.
* A maximum step of 50 ps (the tran command's fourth argument) removed every stop, but it holds the
* whole cycle at 50 ps, and in track, with every latch in reset, the circuit's own steps are 500 ps:
* about 300 of the 550 points of a loop cycle were the bound's (doc/failures/loop-sim-speed.md).
*
* Window W (1 while a latch can regenerate), from logic levels read smoothly by
* s(x) = 0.5 (1 + tanh((x - vdd/2) / 50 mV)):
*   - GCLK high until the conversion is done: BPD low before the SAR starts, then CMPCK or RDY high
*     through each decision; after the fourth decision both stay low until GCLK falls (sar_ctrl's
*     done holds CMPCK low), and every latch is settled or in reset;
*   - about 0.35 ns after GCLK falls (GCLK through an RC of 0.5 ns), and the hold below: the RDAC's
*     retiming latches cross 266-367 ps after the clock falls;
*   - never while PD is high: the clock gate holds GCLK low.
* A hold bridges the gaps in that condition (BPD rising to CMPCK rising, RDY falling to CMPCK
* rising: up to about 0.3 ns with the logic as kit cells): node SGH follows W up through 20 mS
* (50 ps on 1 pF) and decays through 500 Ohm (0.5 ns); the bound is on in full while SGH is above
* 0.26 and off below 0.14 (0.5 (1 + tanh((SGH - 0.2) / 30 mV))), so it bridges gaps of up to about
* 0.6 ns and ends about 0.8 ns after the condition.
*
* The bound: two sources on 1 pF, 1 V plus 0.5 V x sin and cos(2 pi fsg t) while the bound is on.
* The 1 V sets the truncation-error tolerance of their charge (reltol x 1 pC, about constant); the
* sine and cosine set its error (third derivative 0.5 V x (2 pi fsg)^3 x cos, at least 0.71 of it
* on one of the two at every instant). So ngspice's step control keeps the step near a fixed
* fraction of 1/fsg while the bound is on; off, they hold a constant charge, no error and no bound.
* The fraction depends on the deck's reltol and trtol, so each deck sets fsg from a measured record
* of its steps (the deck says which).
.subckt step_guard GCLK BPD CMPCK RDY fsg=2.75g
BSGC sgc0 0 V = v(GCLK)
RSGC sgc0 sgc 500
CSGC sgc 0 1p
BSGW sgw0 0 V = 0.5*(1+tanh((v(GCLK)-vdd/2)/0.05))
+ * (1 - 0.5*(1+tanh((v(BPD)-vdd/2)/0.05)) * (1 - 0.5*(1+tanh((v(CMPCK)-vdd/2)/0.05)))
+ * (1 - 0.5*(1+tanh((v(RDY)-vdd/2)/0.05))))
+ + (1 - 0.5*(1+tanh((v(GCLK)-vdd/2)/0.05))) * 0.5*(1+tanh((v(sgc)-vdd/2)/0.05))
BSGH 0 sgh I = 0.02 * max(v(sgw0) - v(sgh), 0)
RSGH sgh 0 500
CSGH sgh 0 1p
BSGB sgb 0 V = 0.5*(1+tanh((v(sgh)-0.2)/0.03))
BSG1 sg1 0 V = 1 + 0.5 * v(sgb) * sin(6.283185307*fsg*time)
CSG1 sg1 0 1p
BSG2 sg2 0 V = 1 + 0.5 * v(sgb) * cos(6.283185307*fsg*time)
CSG2 sg2 0 1p
.ends step_guard
