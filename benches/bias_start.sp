bias_start: start-up of the self-biased bias cell, loaded by the OTA inside the loop filter
* Bias current (the current this bench times): the bias cell's whole draw from its own supply
* (VDDB), i.e. its two beta-multiplier branches and the start-up pull-up. It settles when VBP
* does, and every OTA current is a mirror of VBP.
* Case A: VDD at its value, PD falls at 1 us (1 ns edge); timed from PD's edge.
* Case B: PD low, VDD (both supplies) ramps 0 -> vdd from 1 us to 11 us; timed from VDD reaching
*         its value at 11 us, 0 when the current is already within 5 % then.
* Each case: the last time the current is 5 % away from its final value (the value at the end of
* the run), found by a measure on |i/i_final - 1| = 0.05 with cross=last. A bias that never starts
* never crosses, the measure fails and nothing that rests on it is printed.
* i_start_pct: the start-up device's (XMST) drain current at the end of each case, in % of the bias
* current; the worse case. Device name as in the schematic netlist.
* The parameter ca selects the case: 1 = A, 0 = B (alterparam and reset between the two runs).
.param ca=1
VDDB vddb 0 pwl(0 {vdd*ca} 1u {vdd*ca} 11u {vdd})
VDD vdd 0 pwl(0 {vdd*ca} 1u {vdd*ca} 11u {vdd})
VPD pd 0 pwl(0 {vdd*ca} 1u {vdd*ca} 1.001u 0)
VREF vref 0 {vref}
VRST rst 0 0
VIN vin 0 0.3
VDAC vdac 0 0.5
XB vddb 0 pd vbp vbn bias
XSAB vdd 0 vin vin xp xn yp yn rst sab
* RDAC, 12.5 kOhm per side to its 0.5 V mean
XRDP xp vdac 0 rppd w=1u l=48.38u b=0
XRDN xn vdac 0 rppd w=1u l=48.38u b=0
* C_S bottom plates and switch junctions (estimate)
CSP yp 0 210f
CSN yn 0 210f
XOTA vdd 0 pd vref xp xn yn yp vbp vbn ota

.control
save vddb#branch vbp @n.xb.xmst.nsg13_lv_nmos[ids]
tran 1n 5u
let ib_a = -i(vddb)
let ist_a = @n.xb.xmst.nsg13_lv_nmos[ids]
meas tran ib_a_fin find ib_a at=4.99u
meas tran ist_a_fin find ist_a at=4.99u
let dev_a = abs(ib_a/(ib_a_fin+1e-15) - 1)
meas tran t_a_set when dev_a=0.05 cross=last
let t_pd_us = (t_a_set - 1.0005u)*1e6
echo "t_pd_us = $&t_pd_us"
alterparam ca=0
reset
save vddb#branch vbp @n.xb.xmst.nsg13_lv_nmos[ids]
tran 2n 14u
let ib_b = -i(vddb)
let ist_b = @n.xb.xmst.nsg13_lv_nmos[ids]
meas tran ib_b_fin find ib_b at=13.99u
meas tran ist_b_fin find ist_b at=13.99u
let dev_b = abs(ib_b/(ib_b_fin+1e-15) - 1)
meas tran t_b_set when dev_b=0.05 cross=last
let tb = (t_b_set - 11u)*1e6
let t_ramp_us = (tb + abs(tb))/2
echo "t_ramp_us = $&t_ramp_us"
let t_pd_us = tran1.t_pd_us
let t_us = (t_pd_us + t_ramp_us + abs(t_pd_us - t_ramp_us))/2
echo "t_us = $&t_us"
let ib_a_fin = tran1.ib_a_fin
let ist_a_fin = tran1.ist_a_fin
let i_ua = 1e6*(ib_a_fin + ib_b_fin - abs(ib_a_fin - ib_b_fin))/2
echo "i_ua = $&i_ua"
let pa = 100*ist_a_fin/ib_a_fin
let pb = 100*ist_b_fin/ib_b_fin
let i_start_pct = (pa + pb + abs(pa - pb))/2
echo "i_start_pct = $&i_start_pct"
.endc
.end
