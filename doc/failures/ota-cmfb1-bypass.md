# OTA: stage-1 CMFB nearly unstable with small bypass caps

**Seen:** first cut of `ota`, resistive CM sense of stage 1 (300 kOhm a side, 50 fF across each
string, midpoint on the gates of the NMOS loads). `ota_loop`'s CMFB1 loop gain (Tian probes at the
load gates), schematic, tt: 30 dB at DC, 0 dB at 24 MHz with a phase margin of 16 deg; the
stage-2 CM loop gain showed a +15 dB resonance near 17 MHz, the mark of the poorly damped stage-1 loop.

**Cause:** the midpoint carries the 0.3 pF of the loads' gates behind Rs/2 = 150 kOhm, a pole near
3 MHz; with the stage-1 output pole the loop has two low poles and 30 dB of gain.

**Fix:** bypass caps several times the load gates' capacitance, so that the midpoint follows the
outputs' CM and the loop acts as a diode-connected load at high frequency. First as 2 pF a side
(which were also the first stage's differential capacitance); after the power-up problem of
ota-wakeup-cm.md, 0.4 pF a side against 0.14 pF of load gates, plus 0.8 pF between the outputs for
the differential path. CMFB1 phase margin 92 deg tt, 91 deg ss_cold, 93 deg ff_hot (`ota_loop`,
schematic).
