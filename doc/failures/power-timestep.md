# The power bench stopped with 'timestep too small' at the supply node

Seen: in the CI run of 2026-12-19 (commit 3da4f6b), `power` at tt stopped at 1.088 us with
"Timestep too small ... trouble with node vsupr"; earlier runs of the benches with the logic as kit
cells on transistors (power, pd, sarq) stopped the same way at the first clock edge (0.1 us) when
chgtol was 0.1 fC, and passed that edge at ngspice's 0.01 fC.

Cause (not yet shown): vsupr is the node between the bench's 0.5 Ohm supply resistance and its
2 nH of package inductance, which rings with the 100 pF of on-chip decoupling (about 350 MHz, Q near
9). The synthesised logic draws its current in steps of tens of picoseconds; the bench's supply is
the stiffest part of the circuit, and the time step collapses there. Only the benches with the
logic on transistors show it; the loop decks (the same supply, logic in d_cosim) have not.

Fix, still to do: damp the bench's supply (a series resistance across the package inductance, as
the package's own loss, or an RC snubber at the pin), rerun `power` at tt, and keep the supply's
impedance named in the deck. Until then power_tt stands in signoff/pending with no figure.
