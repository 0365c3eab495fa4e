# A step bound only where a latch regenerates saved little

Tried (commit dcbba48, withdrawn): the fixed 50 ps maximum step of the long decks
(doc/failures/loop-timestep.md) replaced by a bench-only guard that held the step at or below about
50 ps only from each SAR half-cycle's start through the comparator's last decision and for about
1 ns after each clock fall, and left it free elsewhere (up to the tran step, 500 ps, in track).
It acted through ngspice's truncation-error control: two sources, 1 V plus 0.5 V sin and
cos(2 pi fsg t) gated by a window built from GCLK, BPD, CMPCK and RDY, on 1 pF each.

Seen: every long run of the CI verification of commit dcbba48 finished, and the guard held what
it was for: the largest step within 400 ps after a CMPCK rise or 500 ps after a GCLK fall was
43.5-46.2 ps in every loop run. A first form with no hold let the window drop between BPD's rise
and CMPCK's (0.3 ns with the logic as kit cells) and took 58 ps steps into a decision. The points
of a loop cycle fell from about 550 to about 330, but the Newton iterations only from about 1530
to 1480 (about 3.6 iterations a point in place of 2.8: the long steps in track need more, and
inside the window the step control kept 30-43 ps where the fixed bound kept 50). With the logic as
kit cells (power) the window covers 7.5 ns of each SAR half-cycle and the iterations fell 7 %.
loop_sine in that CI run gave 52.7 dB, but that commit also carried the leaner CDAC, which gives
52.55 dB with the fixed bound as well (doc/failures/cdac-series-switches.md); the guard with the
CDAC of commit ffb7c50 gave 64.11 dB (`signoff sim` at tt, 2026-12-21), against 63.94 dB with the
fixed bound: the guard does not raise the floor. These SNDRs are the old unwindowed estimator's
figures.

Cause: the cost of a cycle is set by the Newton iterations, and the points that the guard removed
were the cheap ones (two iterations each at 50 ps in a quiet track phase).

Fix: withdrawn for the little that it saved in the loop decks; the fixed 50 ps bound stays in
every long deck. The guard would shorten the benches that hold PD high for long (pd at ff_hot: 20
minutes in the CI verification of commit dcbba48, against 35 minutes with the fixed bound on the
same machine, `signoff sim` with eight runs side by side, both with the leaner CDAC; power_up's
10 us ramp: about 32,000 points, against at least 200,000 at 50 ps), but no CI has run it with
the design of commit ffb7c50.
