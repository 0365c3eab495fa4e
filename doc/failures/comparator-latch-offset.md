# comparator: latch mismatch dominated the offset

**Seen.** First cut of `design/comparator.spice` (input pair 8/0.4 um, tail MT1 8 um, latch NMOS
2/0.13 um, MP5/MP6 1.5 um). Nominal offset in `comp_offset` was -0.75 mV (tt, 1.2 V) and -0.25 mV
(tt, 1.08 V), but with the kit's mismatch sections (`mos_tt_mismatch`, as `signoff sim ... --samples`
writes them) the first two samples decided 1 over the whole -15..+15 mV ramp, and a hand run of
sample 1 with the ramp widened to +-60 mV still decided 1 everywhere (schematic, tt, 1.08 V).

**Cause.** A 10 mV source in series with one latch NMOS gate moved the threshold by 32 mV (hand runs
of the comp_offset deck, nominal models, +-60 mV ramp): the NMOS latch with its tail on from the
start of evaluation fought MP5/MP6 and fired before DIP/DIN had moved apart, so the latch's own
mismatch (7.6 mV per device at 2 x 0.13 um) reached the input amplified about 3x; the strong 8 um
tail also put the pair at low gm/ID, so the stage-1 gain was small.

**Fix.** MP5/MP6 6 um (they hold XP/XN until DIP/DIN separate), latch NMOS 3/0.4 um (3.6 mV each,
lower gm), tail MT1 2 um (pair at higher gm/ID, slower DIP/DIN). The same series-source test then
gave 0.4x for the latch NMOS, 0.2x for MP5/MP6 and about 1x for the input pair. Cost: tt power
158 uW against a budget of about 150 uW, t_dec 0.39 ns at tt (was 0.32 ns), `comp_speed`.
