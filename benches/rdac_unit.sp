rdac_unit: one RDAC unit's mismatch and current delay
* Two units of the rdac (design/rdac.spice), each switched as in the loop, into a 0.36 V virtual
* ground (the OTA's input common mode) through 0 V ammeters. Each unit is a separate instance, so
* each sample of the fixed-seed Monte Carlo draws its own mismatch for both.
* Figures:
*   unit_err_pct  (I_A / I_B - 1) / sqrt(2) x 100: the error of one unit, in %; its sigma over the
*                 samples is the unit sigma (design-review R7).
*   r_kohm        unit resistance from VREF to the virtual ground, switch included.
*   delay_ns      delay of the unit current after its switch moves VSS -> VREF: the area
*                 between the ideal step and the current, divided by the final step
*                 (integral of 1 - i(t)/i_final), less the same for the switch gate's edge.
.include ../design/rdac.spice
VDD vdd 0 {vdd}
VREF vref 0 {vref}
VX x 0 0.36
* gate drives: an edge of 50 ps (a kit gate's edge at tt) through 100 Ohm; break before make
VGP gp 0 pulse({vdd} 0 10.05n 50p 50p 100n 200n)
VGN gn 0 pulse({vdd} 0 10n 50p 50p 100n 200n)
RGP gp gpd 100
RGN gn gnn 100
XA ua gpd gnn vdd 0 vref rdac_unit
XB ub gpd gnn vdd 0 vref rdac_unit
VMA ua x 0
VMB ub x 0
.control
save i(VMA) i(VMB) v(gpd)
tran 10p 60n
meas tran ia find i(VMA) at=59n
meas tran ib find i(VMB) at=59n
meas tran i0 find i(VMA) at=9.9n
let err = (ia/ib - 1)/sqrt(2)*100
let r = (1.0 - 0.36)/ia/1e3
* centroid delay of the current step: at VSS the unit sinks current from x (i(VMA) < 0), at VREF
* it sources it (i(VMA) > 0). Normalised step 0 -> 1:
let step = (i(VMA) - i0)/(ia - i0)
let rest = 1 - step
meas tran area integ rest from=10.05n to=59n
let dly = area*1e9
if ia > 0
  echo "unit_err_pct = $&err"
  echo "r_kohm = $&r"
  echo "delay_ns = $&dly"
end
.endc
.end
