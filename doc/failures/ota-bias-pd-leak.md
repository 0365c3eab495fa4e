# Bias: 2.8 uA in power-down at ff_hot

**Seen:** bias cell with PD high (VBP parked at VDD, VBN at VSS), schematic .op at ff_hot: 2.8 uA
from VDD; VBP sat 1.3 mV under VDD, the drop of the parking PMOS.

**Cause:** the degenerated NMOS of the beta multiplier (80 um of w=20u l=2u) has its drain on VBP,
so at VDD, and leaks in subthreshold at 125 C with its gate at 0 V.

**Fix:** an NMOS enable switch (w=4u l=0.3u, gate on PD inverted) in that device's drain. The cell
now draws 0.22 uA in power-down at ff_hot, the OTA 0.27 uA (schematic .op; a transient that enters
power-down was not run for these two cells alone).
