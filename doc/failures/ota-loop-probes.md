# OTA: common-mode loop probes first placed inside the cell

**Seen:** to measure the two CMFB loop gains, the first `ota` netlist held two 0 V voltage sources
(loop-break probes) between the stage-1 sense midpoint and the load gates, and between the stage-2
sense divider and the error amplifier's gate. An ideal source inside an analog block is not allowed
in this IP, and an extracted layout would not carry it.

**Fix:** `ota` is a wrapper around `ota_core`, whose ports M1/M1G and S/SG the wrapper ties together;
the cell holds no ideal element. `benches/ota_loop.sp` builds a second copy of the set-up with
`ota_core` and opens those joints with its own Tian probes. Known limit: once `ota` is extracted
flat, that copy needs the core's schematic (or the bench a new way to open the loops).
