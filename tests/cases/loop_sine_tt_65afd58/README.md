# loop_sine at tt, the circuit of commit 65afd58: 560 codes

`codes.txt`: the code of each of the 560 cycles after PD release (cycle 1 first), one a line, as
`ctdsm.loop_figures.per_cycle` reads them from the run's loop.txt. Run: `signoff sim
signoff/ctdsm.toml loop_sine --corner tt`, 2026-12-21, schematic (the design and the deck of commit
65afd58, with the tone bin made a parameter of the deck: bin 3, 234.375 kHz, -3 dBFS), noiseless.
The loop leaves reset in cycle 21 and VALID rises in cycle 37; the record of `loop_sine` starts at
cycle 49. Written from that run's folder by a few lines of Python that call `per_cycle` and
`numpy.savetxt`; not edited.
