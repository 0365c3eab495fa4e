# OTA: error-amplifier input device at 42 mV from saturation at ff_hot

**Seen:** `ota_loop` sat_margin_mv = 42 mV at ff_hot (row minimum 50 mV), schematic; the device was
XME2 (error amplifier, reference side): its source at about 0.55 V (gate at 0.30 V, small Vsg at
125 C) and its drain on the diode XMD2, whose Vgs at 9.5 uA in a w=1.1u l=1u device was high.

**Fix:** a wider diode (lower current density, lower Vgs); in the final sizing XMD1/XMD2 are
w=6.6u l=2u at 6.8 uA. Smallest margin afterwards: 159 mV tt, 86 mV ss_cold (feedforward tail),
56 mV ff_hot (`ota_loop`, schematic).
