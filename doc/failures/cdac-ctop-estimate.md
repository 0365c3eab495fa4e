# cdac: C_top short of its target (beta 0.95 instead of 0.98)

**Seen.** First cut of `design/cdac.spice` sized the fixed part C_EF from an estimated comparator
input of 17 fF (2/3 Cox W L + overlap of one input device): C_EF = 80.25 fF. A schematic transient
at tt of the cdac with the comparator (held in reset) moved TOPP by 54.7 mV when one 20 fF half
group stepped by 1.0 V: C_top = 365.6 fF, beta = 0.950 instead of 0.98.

**Cause.** The comparator's input presents about 11.5 fF, not 17 fF: in reset its tail is off and
the pair is not in inversion over its whole channel.

**Fix.** C_EF = 85.75 fF (comparator 11.5 fF, switch 3 fF, wiring 10 fF estimated): the same step
then moved TOPP by 53.9 mV, C_top = 371.1 fF (beta 0.98). The `cdac_step` bench prints beta from
that step. C_EF is to be re-set from the extracted C_top once the core is drawn.
