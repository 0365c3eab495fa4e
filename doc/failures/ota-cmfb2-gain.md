# OTA: stage-2 CMFB with too little loop gain, output CM 38 mV low

**Seen:** `ota` with the error amplifier's loads as plain NMOS diodes (mirrored 1:1.5 into the
output sinks): CMFB2 loop gain 14.6 dB at DC and output common mode 0.462 V instead of 0.500 V
(schematic .op in the ota_loop set-up, tt).

**Cause:** the output CM resistance is set by NMOS devices of low intrinsic gain (gm/gds 30-40), and
a diode load makes the error amplifier's gain about 1; the residual imbalance of the stage-2
currents (feedforward pair's current minus the common-source and sink currents) then shows as a
CM error of tens of mV.

**Fix:** each load is an NMOS current source from VBN carrying most of the side current, beside a
smaller diode carrying the rest, and the sinks' width was trimmed so that the balance point sits
at the centre. Final: 10 of 16 uA in the source, mirror 1:4.2, output CM 0.498 V tt, 0.494 V
ss_cold, 0.508 V ff_hot (schematic .op); CMFB2 phase margin 85 deg tt, 85 deg ss_cold, 83 deg
ff_hot (`ota_loop`, schematic).
