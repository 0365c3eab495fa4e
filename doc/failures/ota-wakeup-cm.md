# OTA: output common mode microseconds late after power-down release

**Seen:** transient with the OTA in the filter (RST low), PD falling at 1 us, schematic, ss_cold:
the bias current was within 5 % after 86 ns, but the output CM fell to 0.04 V and came back to
within 5 mV of its final value only 3.6 us after PD (same at tt).

**Cause:** the stage-1 CMFB. At power-up the gates of the stage-1 loads (2.2 pF with w=60u l=4u)
draw their charge through the 2 pF bypass caps, so the stage-1 outputs settle some 0.2 V above the
sense midpoint, and this offset relaxes only through the 600 kOhm sense strings (tau about 1.2 us).
The high stage-1 CM makes the stage-2 common-source devices sink more than the feedforward pair
supplies, which the CMFB2 sinks (then 18 uA) cannot make up. A VBP undershoot at start-up (the
start-up device pulling 110 mV below the final value) added a tail-current kick.

**Fix:** loads and common-source devices at L = 1 um (0.14 pF of load gates); bypass 0.4 pF a side
and 0.8 pF between the outputs; sense strings 300 kOhm (relaxation 0.14 us); the common source at
3/4 of the load's width so that the sinks carry 41 uA that the CMFB can release; a weaker start-up
device (w=0.3u). Now within 10 mV 280 ns (tt), 300 ns (ss_cold), 270 ns (ff_hot) after PD, that is
about 0.2 us after the bias (schematic transient, RST low; in the modulator RSTL holds the filter
for 500 ns after PD). Still later than 0.1 us after the bias.

**Cost:** the NMOS at L = 1 um have gm/gds 26-29 instead of 39-43: the OTA's DC gain fell from
54.3 dB to 48.5 dB at tt (50.2 dB ss_cold, 43.9 dB ff_hot), under the 50 dB aimed for at tt.
Ways back, not taken in this cut: a buffered (low-impedance) CM sense for stage 1, which would let
the loads be long again, or gain-boosting the stage-1 loads.
