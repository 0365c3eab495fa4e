# The unwindowed SNDR estimator read leakage as an in-band floor

Seen (schematic, the circuit of commit 65afd58, `loop_sine` at tt with `signoff sim`, 2026-12-21,
tone on bin 3): the old `ctdsm.measure.sndr_db` read 63.94 dB from cycle 49, and 52.40-64.35 dB
on the same run's codes with the 512-cycle record moved one to seven cycles earlier. Its spectrum
showed the flat in-band floor that every `loop_sine` run since the first cut had shown. The design
review (P5) found 52.4-64.4 dB in the same way for one to eight cycles. A figure that moves by
11.5 dB when the record moves by one cycle (from cycle 48 to 47) can't judge a 64 dB row, nor the changes of a few dB that
were kept or withdrawn on it.

Cause: the old estimator took the FFT of the record without a window and summed bins 1-16 but the
tone. The transistor loop is noiseless, so its codes are not periodic in the record even though the
tone is. The periodic extension of the record has a step at its join, and the out-of-band
quantization noise (up to -40 dBFS a bin near fs/2) leaks through the rectangular window's
sidelobes into the band. The leak looks like a flat floor and depends on where the record starts.

Fix (`ctdsm.measure.sndr_db`, same name and arguments):

- The record goes through a periodic Hann window.
- The tone's power is its bin times the window's noise bandwidth (1.5 bins). That is the sum of the
  tone's three bins k-1..k+1, and it stays exact on bin 1, where the tone's image shares bin 0.
- The noise is the sum of bins 1-16 without the tone's three bins and DC's bins 0 and 1. Each run
  of left-out bins is filled at the mean density of up to two counted bins on each side, bins above
  the band included, so the fill follows the shaped noise up to the band edge. A fill at the mean
  density of the whole band over-states the noise next to DC but reads 2.4 dB low with the tone on
  bin 15, where the left-out bins hold the top of the shaped noise.
- A tone that is not on its bin is refused: bin k must be the band's peak, and bins k-2 and k+2
  must stay 40 dB under the tone.

`loop_sine` also prints `sndr_min_db`, `sndr_max_db` and `sndr_spread_db` over eight records, the
first from `first_cycle` and each of the others a cycle earlier, all after VALID.

The same run's codes (tests/cases/loop_sine_tt_65afd58) at the eight starts:

| record from cycle | windowed (dB) | old, unwindowed (dB) |
|---|---|---|
| 49 | 69.74 | 63.94 |
| 48 | 69.75 | 63.94 |
| 47 | 69.76 | 52.40 |
| 46 | 69.78 | 64.35 |
| 45 | 69.79 | 64.35 |
| 44 | 69.81 | 52.43 |
| 43 | 69.82 | 63.55 |
| 42 | 69.84 | 63.55 |

The windowed figure reads 0.2-0.3 dB above the Hann figures of the design review (69.46-69.54 dB
on these records), which took the left-out bins at the mean density of the other in-band bins; a
reading of that kind here (the sixteen bins 1-16 at the mean density of bins 5-16) gives
69.18-69.25 dB. The mean over-states the noise next to DC, where the shaped noise is lowest.

Guard: tests/test_measure.py reads a tone over (1 - z^-1)^2-shaped noise that is not periodic in the
record within 0.5 dB of its known SNR at eight starts, where a rectangular window misses by more
than 3 dB (`test_sndr_reads_shaped_noise_that_is_not_periodic_in_the_record`). It checks that the
fill errs on the pessimistic side with the tone on bins 1, 3, 7, 11 and 15, where a fill at the
band's mean density does not (`test_sndr_fill_has_no_optimistic_bias_at_dc_or_the_band_edge`), and
that the committed codes move by less than 0.3 dB windowed and by more than 3 dB without the
window (`test_sndr_loop_sine_case_holds_still_when_the_record_moves`). tests/test_loop_figures.py
checks the eight starts, their order and the VALID bound of `sine_figures`.
