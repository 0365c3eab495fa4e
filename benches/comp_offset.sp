comp_offset: comparator offset in the cdac's load, binary search of the trip point
* The comparator sits on the cdac's top plates as in ctdsm_sarq, and the cdac runs its own sequence
* every cycle: its bootstrapped switches track while TRK is high, then RS moves every bottom plate
* and BPD rises. SU/SD stay low and the code before is 8 (kit tie cells), so each cycle makes the
* first decision only. CMPCK = BPD and CLK, as sar_ctrl raises it for the first decision, and it is
* held until CLK falls so that OUTP can be read at the end of the cycle.
* Code 8 steps the comparator's input by -C_e VREF / C_top = -16.08 mV (design), so the search is
* centred 16.08 mV up and offset_mv has that design step taken out.
* Search: six cycles of bisection of VINP - VINN with steps of 8, 4, 2, 1, 0.5 and 0.25 mV (range
* +-15.75 mV, the estimate within 0.25 mV of the trip point), then two check cycles at the estimate
* +1 mV (must decide 1) and -1 mV (must decide 0). offset_mv is read from the input itself, so
* the steps' own error (the integration of each window) does not enter it.
* offset_mv: the estimate less the design step. Printed only if RDY was high before every window
* and both checks hold.

VDD vdd 0 {vdd}
VSS vss 0 0

* reference and V_L behind their source impedances (as cdac_step)
VREFS vrefs 0 {vref}
XRREF vrefs vref vss rppd w=4u l=0.3u b=0
XCREF vref vss cap_cmim w=36u l=36u
VLS vls 0 {vref/2}
XRLP vls vlp vss rppd w=1u l=3.85u b=0
XRLN vls vln vss rppd w=1u l=3.85u b=0

* input: VINP - VINN = eldv + v(acc), 0.30 V common mode; acc sums the search's steps
.param tper=7.5n tconv=3.5n tfirst=4n eldv={vref*7.6/472.5} cacc=1p
* each window: 10 ps edges, wwin flat, area wwin + 10 ps
.param wwin=0.8n warea={wwin + 10p}
Cacc acc 0 {cacc}
Racc acc 0 1e12
BIPS vips 0 V = 0.3 + 0.5*({eldv} + v(acc))
BINS vins 0 V = 0.3 - 0.5*({eldv} + v(acc))
* step windows: A after each decision (OUTP valid, CLK high), B in the following track
VWA wa 0 pulse(0 1 {tfirst + 2.4n} 10p 10p {wwin} {tper})
VWB wb 0 pulse(0 1 {tfirst + 4.0n} 10p 10p {wwin} {tper})
* search steps in cycles 0-5, then none
.param c1={tfirst + tper} c2={tfirst + 2*tper} c3={tfirst + 3*tper}
.param c4={tfirst + 4*tper} c5={tfirst + 5*tper} c6={tfirst + 6*tper} c7={tfirst + 7*tper}
VSA sa 0 pwl(0 8m {c1} 8m {c1 + 10p} 4m {c2} 4m {c2 + 10p} 2m {c3} 2m {c3 + 10p} 1m
+ {c4} 1m {c4 + 10p} 0.5m {c5} 0.5m {c5 + 10p} 0.25m {c6} 0.25m {c6 + 10p} 0)
* checks: +1 mV in the track after cycle 5, -2 mV in the track after cycle 6
VSB sb 0 pwl(0 0 {c5} 0 {c5 + 10p} 1m {c6} 1m {c6 + 10p} -2m {c7} -2m {c7 + 10p} 0)
* window amplitude x step / window area: -step if OUTP = 1, +step if 0
BSA 0 acc I = v(wa) * v(sa) * {cacc/warea} * (v(outp) > {vdd/2} ? -1 : 1)
BSB 0 acc I = v(wb) * v(sb) * {cacc/warea}
XRIP vips vinp vss rppd w=1u l=1.92u b=0
XRIN vins vinn vss rppd w=1u l=1.92u b=0

* clock: 7.5 ns cycle, CLK high 3.5 ns (conversion, OUTP held), TRK = not CLK (4 ns track)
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

.save v(outp) v(rdy) v(acc) v(vdd) v(vrefs)
* No step bound: CMPCK rises and the latch regenerates amid the cdac's own edges, which keep the
* step well below the latch's time constant; a bound would only add points to the quiet track.
.tran 1n 60.5n

.control
run
let hv = v(vdd)[0]/2
let per = 7.5e-9
let conv = 3.5e-9
let t0 = 4e-9
let nc = 8
let ns = 6

* each cycle: decided (RDY high) before its window, OUTP read 0.1 ns before CLK falls
let k = 0
let nbad = 0
let bits = 0
let check1 = -1
let check0 = -1
while k < nc
  let tr = t0 + per*k + 2.35e-9
  let tk = t0 + per*k + conv - 0.1e-9
  let rk = -1
  let dk = -1
  meas tran rk find v(rdy) at=$&tr
  meas tran dk find v(outp) at=$&tk
  if (rk lt hv) | (dk lt -0.5)
    let nbad = nbad + 1
  end
  let bit = dk gt hv
  if k lt ns
    let bits = 2*bits + bit
  end
  if k eq ns
    let check1 = bit
  end
  if k eq ns + 1
    let check0 = bit
  end
  let k = k + 1
end

* estimate: acc after the last search step, before the +1 mV check step
let te = t0 + per*(ns - 1) + 3.4e-9
meas tran acce find v(acc) at=$&te
let off = 1000*acce
echo "decisions: search bits = $&bits, check +1 mV = $&check1, check -1 mV = $&check0, unread = $&nbad"
if (check1 eq 1) & (check0 eq 0) & (nbad eq 0)
  echo "offset_mv = $&off"
end
.endc
.end
