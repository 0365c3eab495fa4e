comp_offset: comparator offset in the cdac's load, slow differential input ramp
* The comparator sits on the cdac's top plates as in ctdsm_sarq, and the cdac runs its own sequence
* every cycle: its bootstrapped switches track while TRK is high, then RS moves every bottom plate
* and BPD rises. SU/SD stay low and the code before is 8 (kit tie cells), so each cycle makes the
* first decision only. CMPCK = BPD and CLK, as sar_ctrl raises it for the first decision, and it is
* held until CLK falls so that OUTP can be read at the end of the cycle.
* Code 8 steps the comparator's input by -C_e VREF / C_top = -16.08 mV (design), so the ramp is
* centred 16 mV up and offset_mv has that design step taken out.
* offset_mv: VINP - VINN at the sampling edge halfway between the last cycle that decides 0 and the
* first that decides 1, less the design step. Printed only if the decisions change exactly once,
* from 0 to 1, within the ramp.

.param tper=6.5n tconv=2.5n tfirst=4n ncyc=31 vstep=1m vstart=1m

VDD vdd 0 {vdd}
VSS vss 0 0

* reference and V_L behind their source impedances (as cdac_step)
VREFS vrefs 0 {vref}
XRREF vrefs vref vss rppd w=4u l=0.3u b=0
XCREF vref vss cap_cmim w=36u l=36u
VLS vls 0 {vref/2}
XRLP vls vlp vss rppd w=1u l=3.85u b=0
XRLN vls vln vss rppd w=1u l=3.85u b=0

* input ramp: +1 mV at the first CLK rise, then 1 mV a cycle over 31 cycles, 0.30 V common mode.
* Steps of 1 mV round each sample's offset by 0.29 mV rms, small against the row's sigma.
.param tstop={tfirst + (ncyc - 1)*tper + tconv}
.param vzero={vstart - vstep*tfirst/tper}
.param vend={vzero + vstep*tstop/tper}
VIPS vips 0 pwl(0 {0.3 + 0.5*vzero} {tstop} {0.3 + 0.5*vend})
VINS vins 0 pwl(0 {0.3 - 0.5*vzero} {tstop} {0.3 - 0.5*vend})
XRIP vips vinp vss rppd w=1u l=1.92u b=0
XRIN vins vinn vss rppd w=1u l=1.92u b=0

* clock: 6.5 ns cycle, CLK high 2.5 ns (conversion), TRK = not CLK (track)
VCKS cks 0 pulse(0 {vdd} {tfirst} 50p 50p {tconv - 50p} {tper})
RCK cks ckr 50
XBCK clk ckr vdd vss sg13g2_buf_4
XTRK trk clk vdd vss sg13g2_inv_2
CwTRK trk vss 15f

* code before 8, SAR controls low
XT3 b3 vdd vss sg13g2_tiehi
XT2 b2 vdd vss sg13g2_tielo
XT1 b1 vdd vss sg13g2_tielo
XT0 b0 vdd vss sg13g2_tielo
XTLO lo vdd vss sg13g2_tielo

XDAC vdd vss vref vinp vinn vlp vln trk b3 b2 b1 b0 lo lo lo lo lo lo topp topn bpd cdac
* estimated top-plate wiring (as in ctdsm_sarq)
CwTOPP topp vss 10f
CwTOPN topn vss 10f

* first comparator clock
XCK ck bpd clk vdd vss sg13g2_and2_2
CwCK ck vss 10f
XCMP vdd vss topp topn ck outp outn rdy comparator

* kit-cell loads on the comparator outputs (as the logic), with estimated wire loads
XL1 lop outp vdd vss sg13g2_inv_1
XL2 lon outn vdd vss sg13g2_inv_1
XL3 lr rdy vdd vss sg13g2_inv_1
Cwop outp vss 2f
Cwon outn vss 2f
Cwr rdy vss 2f

.save v(outp) v(vdd) v(vrefs)
* No step bound: CMPCK rises and the latch regenerates amid the cdac's own edges, which keep the
* step well below the latch's time constant; a bound would only add points to the quiet track.
.tran 1n 201.5n

.control
run
let hv = v(vdd)[0]/2
let per = 6.5e-9
let conv = 2.5e-9
let t0 = 4e-9
let nc = 31
let vstart = 1
let vstep = 1
let eld = 1000*v(vrefs)[0]*7.6/472.5

* read each cycle's decision 0.1 ns before CLK falls
let k = 0
let ntr = 0
let nones = 0
let prev = -1
let first = -1
let thr = 0
let nbad = 0
while k < nc
  let tk = t0 + per*k + conv - 0.1e-9
  let dk = -1
  meas tran dk find v(outp) at=$&tk
  if dk lt -0.5
    let nbad = nbad + 1
  end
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

* take the midpoint of cycles thr-1 and thr, less the design step
let off = vstart + vstep*(thr - 0.5) - eld
echo "decisions: changes = $&ntr, ones = $&nones, first = $&first, last = $&last, unread = $&nbad"
if (ntr eq 1) & (first eq 0) & (last eq 1) & (nbad eq 0)
  echo "offset_mv = $&off"
end
.endc
.end
