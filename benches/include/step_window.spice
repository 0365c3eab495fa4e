* step_window: time-step bound of a transient between two instants
*
* Three sources, 10 V plus 0.5 V x sin(2 pi fsg t + k 2 pi / 3), each on 1 pF of its own. While
* the window is open their charge error holds ngspice's step at a nearly fixed fraction of 1/fsg
* (the 10 V keeps the charge tolerance constant, the three phases the error). Outside it they hold
* 10 V with no error, so the step is free up to the tran step. The fraction depends on the deck's
* reltol and trtol, so the deck sets fsg. Nothing here connects to the circuit.
*
* A step longer than the sources' period does not see them. The bound therefore holds only after a
* breakpoint (a clock edge) has cut the step inside the open window: open it at least one clock
* edge ahead of the first decision that needs it.
*
*   XSW 0 step_window ton=... toff=... fsg=...
.subckt step_window REF ton=-1u toff=1 fsg=6.5g

* window: open from ton to toff, 1 ns edges
.param tedge=1n
.func window() {0.25 * (tanh((time - ton) / tedge) - tanh((time - toff) / tedge))}

* bound sources
BSW1 sw1 REF V = 10 + window() * sin(6.283185307 * fsg * time)
CSW1 sw1 REF 1p
BSW2 sw2 REF V = 10 + window() * sin(6.283185307 * fsg * time + 2.094395102)
CSW2 sw2 REF 1p
BSW3 sw3 REF V = 10 + window() * sin(6.283185307 * fsg * time + 4.188790205)
CSW3 sw3 REF 1p
.ends step_window
