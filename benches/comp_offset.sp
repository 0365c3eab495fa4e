comp_offset: comparator input-referred offset in its CDAC load, slow differential input ramp
* The comparator in the CDAC's top-plate load: each input is a floating top plate, as in the loop.
* The cdac's bootstrapped top-plate switches (cdac_topsw, design/cdac.spice), driven from TRK through
* the cdac's own kit cells (TRKT, TRKB, and RS = not (TRK or T1)), track VINP/VINN while TRK is high
* and open at TRK's fall; each input then holds its charge on a cap_cmim
* of C_top less the comparator's own input: 472.5 - 11.5 = 461 fF (17.478 um square: 1.5 fF/um2
* x 17.478^2 + 0.04 fF/um x 4 x 17.478 = 461.0 fF), plus the cdac's estimated 10 fF of wiring.
* So the kickback and the switch's charge injection act on a floating node as they do in the loop;
* the cdac's bottom-plate moves are common mode here and are left out (the full cdac costs about
* 4 s of simulation a cycle at tt, this deck about 0.5 s).
* One CK pulse of 2 ns (through a kit buf_2, as sar_ctrl's CMPCK) makes the first decision of each
* cycle. Cycle 20 ns (50 MHz): TRK high 0..9 ns, CK high 10..12 ns, OUTP read at 11.9 ns.
* Input: VINP - VINN ramps from -15 mV to +15 mV (0.30 V common mode) over 60 cycles, 0.5 mV a
* cycle, from ideal sources behind 500 Ohm rppd.
* Figure: offset_mv = the differential input (VINP - VINN at the sampling edge) halfway between the
* last cycle that decides 0 and the first that decides 1. Printed only if the decisions change
* exactly once, from 0 to 1, within the ramp.

* the cdac_topsw subcircuit (not a library cell of its own) comes from the cdac's file
.include ../design/cdac.spice
VDD vdd 0 {vdd}
VSS vss 0 0

* input ramp: VINP - VINN = -15 mV + 0.5 mV (t - 9 ns) / 20 ns: -15 mV at the first sampling edge
* (9 ns), +15 mV 60 cycles later; -15.225 mV at 0, +15.325 mV at 1222 ns
VIPS vips 0 pwl(0 {0.3 - 0.5*0.015225} 1222n {0.3 + 0.5*0.015325})
VINS vins 0 pwl(0 {0.3 + 0.5*0.015225} 1222n {0.3 - 0.5*0.015325})
XRIP vips vinp vss rppd w=1u l=1.92u b=0
XRIN vins vinn vss rppd w=1u l=1.92u b=0

* logic-level controls through kit buffers, from ideal pulses with 50 ps edges
VTRKS trks 0 pulse({vdd} 0 9n 50p 50p 10.95n 20n)
VCKS cks 0 pulse(0 {vdd} 10n 50p 50p 1.95n 20n)
XBTRK trk trks vdd vss sg13g2_buf_2
XBCK ck cks vdd vss sg13g2_buf_2

* top-plate sampling switches and top-plate load: the cdac's switch pair and its control cells
XBTT trkt trk vdd vss sg13g2_buf_2
XITB trkb trk vdd vss sg13g2_inv_1
XBT1 t1 trk vdd vss sg13g2_buf_1
XNRS rs0 trk t1 vdd vss sg13g2_nor2_2
XBRS rs rs0 vdd vss sg13g2_buf_8
XTOPP vdd vss vinp topp trkt trkb rs cdac_topsw
XTOPN vdd vss vinn topn trkt trkb rs cdac_topsw
XCTP topp vss cap_cmim w=17.478u l=17.478u
XCTN topn vss cap_cmim w=17.478u l=17.478u
* estimated wire load of the top-plate nets (as the cdac's Cw)
Cwtp topp vss 10f
Cwtn topn vss 10f

XCMP vdd vss topp topn ck outp outn rdy comparator

* kit-cell loads on the comparator outputs (as the logic), with estimated wire loads
XL1 lop outp vdd vss sg13g2_inv_1
XL2 lon outn vdd vss sg13g2_inv_1
XL3 lr rdy vdd vss sg13g2_inv_1
Cwop outp vss 2f
Cwon outn vss 2f
Cwr rdy vss 2f

.save v(outp) v(vdd)
.tran 100p 1222n

.control
run
let hv = v(vdd)[0]/2
* decisions: cycle k (0..60) samples at 9 ns + 20 ns k, OUTP read at 11.9 ns + 20 ns k
let nc = 61
let k = 0
let ntr = 0
let nones = 0
let prev = -1
let first = -1
let last = -1
let thr = 0
while k < nc
  let tk = 11.9e-9 + 20e-9*k
  let dk = -1
  meas tran dk find v(outp) at=$&tk
  let bit = dk gt hv
  if k eq 0
    let first = bit
  end
  if (k > 0) & (bit ne prev)
    let ntr = ntr + 1
    let thr = k
  end
  let nones = nones + bit
  let prev = bit
  let k = k + 1
end
let last = prev
* the input sampled at cycle k is -15 mV + 0.5 mV k; the change lies between cycles thr-1 and thr
let off = -15 + 0.5*thr - 0.25
echo "decisions: changes = $&ntr, ones = $&nones, first = $&first, last = $&last"
if (ntr eq 1) & (first eq 0) & (last eq 1)
  echo "offset_mv = $&off"
end
.endc
.end
