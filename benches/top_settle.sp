top_settle: top-plate settling at the ends of the input range after the largest D[n-1] step
* The cdac with the comparator on TOPP/TOPN (held in reset, CK low: its load during track), as in
* ctdsm_sarq, twice: instance A with VINP at 0.50 V and VINN at 0.10 V (the top of the input range on
* the p side), instance B the mirror. Each input comes from an ideal source through 50 Ohm, as in the
* loop benches, and carries the filter's R_IN (5 kOhm rppd, as in design/sab.spice) to the OTA's
* virtual ground (0.36 V, doc/blocks.md). V_L = VREF/2 behind rppd. The C_S groups do not move
* (SU/SD low): by charge conservation the SAR's moves cancel when the bottom plates return at track
* start, and only C_ESW's change, D[n] - D[n-1], and the input's change remain for the switch to settle.
* D[n-1]: the rdac itself (PD low) takes Q at each CLK fall through its kit latches and drives
* B3..B0 with their real edges and loads (its own drivers, the output buffers of ctdsm, and here two
* cdacs, one more than in the loop); Q alternates between code 0 and code 15 each cycle (a kit
* buffer, changing in the middle of CLK high, as sar_ctrl does), so that every track starts with the
* largest step, 15 C_e, up or down.
* CLK: 40 MHz, 50 ps edges, 50 Ohm, a kit buf_4 (as the clock gate's output); TRK = not CLK through a
* kit inv_2 (sar_ctrl's TRK = ~(CLK | PD)) with the 15 fF wire of ctdsm_sarq.
* Cycles: CLK rises at 12.5 + 25k ns; B = 15 from the fall at 25 and 75 ns, 0 from 50 and 100 ns.
* The first two tracks warm up; the tracks ending at 87.5 ns (0 -> 15) and 112.5 ns (15 -> 0) count.
* Figures, at each sampling instant (CLK rising through VDD/2 at the buffer's output):
*   errNN_mv  the differential top-plate error (TOPP - TOPN) - (VINP - VINN) of instance A (a) or B
*             (b), step up (u: B 0 -> 15) or down (d: 15 -> 0), with VINP and VINN read at the end of
*             the conversion before that track (0.5 ns before CLK falls: no switch draws current then),
*             so that a dip of the pin is counted too
*   err_mv    the largest |errNN_mv| of the four
*   err_se_mv the largest single-ended |TOP - VIN| of the eight (information)
*   holdNN_mv the same differential error once the top plates have opened, when RS (the cdac's
*             reference-switch enable) rises, before any bottom plate moves: it adds the switches'
*             differential charge injection and any input disturbance while they open (information);
*             hold_mv the largest of the four
* Row top_settle: err_mv <= 4 mV. The error left by a step of D[n] - D[n-1] adds that share of the
* step to the residual-ELD term beta (VIN - DAC(D[n-1])); 4 mV is 0.83 % of the largest step (15 C_e:
* 482 mV differential at the top plate) and 0.19 of the SAR LSB at the top plate (53.3 mV x C_S /
* C_top = 21.2 mV).

VDD vdd 0 {vdd}
VSS vss 0 0
* reference: ideal source behind 20 Ohm rppd, 2 pF of cap_cmim decoupling at the macro pin (cdac_step)
VREFS vrefs 0 {vref}
XRREF vrefs vref vss rppd w=4u l=0.3u b=0
XCREF vref vss cap_cmim w=36u l=36u
* OTA virtual ground (R_IN's far end, the RDAC's summing nodes): a bench stand-in for the filter
VXG xg 0 0.36

* clock and code
VCK ckg 0 pulse(0 {vdd} 12.5n 50p 50p 12.45n 25n)
RCK ckg ckr 50
XBCK gclk ckr vdd vss sg13g2_buf_4
XTRK trk gclk vdd vss sg13g2_inv_2
CwTRK trk vss 15f
VQ qg 0 pulse(0 {vdd} 20n 50p 50p 24.95n 50n)
RQ qg qr 50
XBQ q qr vdd vss sg13g2_buf_1
XLO lo vdd vdd vss sg13g2_inv_1
XRDAC vdd vss vref lo gclk q q q q xg xg b3 b2 b1 b0 rdac
XBD3 d3 b3 vdd vss sg13g2_buf_2
XBD2 d2 b2 vdd vss sg13g2_buf_2
XBD1 d1 b1 vdd vss sg13g2_buf_2
XBD0 d0 b0 vdd vss sg13g2_buf_2
CD3 d3 vss 10f
CD2 d2 vss 10f
CD1 d1 vss 10f
CD0 d0 vss 10f

* one sampling path: input sources with 50 Ohm, R_IN, V_L, the cdac and its comparator
.subckt tspath vdd vss vref xg trk b3 b2 b1 b0 lo topp topn vinp vinn vip=0.3
VIPS vips 0 {vip}
VINS vins 0 {0.6 - vip}
RIPS vips vinp 50
RINS vins vinn 50
XRINP vinp xg vss rppd w=1u l=19.19u b=0
XRINN vinn xg vss rppd w=1u l=19.19u b=0
VLS vls 0 {vref/2}
XRLP vls vlp vss rppd w=1u l=3.85u b=0
XRLN vls vln vss rppd w=1u l=3.85u b=0
XDAC vdd vss vref vinp vinn vlp vln trk b3 b2 b1 b0 lo lo lo lo lo lo topp topn bpd cdac
* estimated top-plate wiring (as in ctdsm_sarq)
CwTOPP topp vss 10f
CwTOPN topn vss 10f
XCMP vdd vss topp topn lo outp outn rdy comparator
XL4 lb bpd vdd vss sg13g2_inv_1
Cwb bpd vss 2f
.ends tspath

XA vdd vss vref xg trk b3 b2 b1 b0 lo toppa topna vinpa vinna tspath vip=0.5
XB vdd vss vref xg trk b3 b2 b1 b0 lo toppb topnb vinpb vinnb tspath vip=0.1

.save v(xa.xdac.rs) v(xb.xdac.rs) v(vdd) v(gclk) v(trk) v(b3) v(b0) v(toppa) v(topna) v(vinpa) v(vinna) v(toppb) v(topnb) v(vinpb) v(vinnb)
.tran 10p 113.5n

.control
run
let hv = v(vdd)[0]/2
* sampling instants: the 4th and 5th CLK rises (87.5 and 112.5 ns); quiet inputs 0.5 ns before the
* CLK falls that start those tracks (75 and 100 ns)
let ts1 = -1
let ts2 = -1
let tq1 = -1
let tq2 = -1
meas tran ts1 when v(gclk)=$&hv rise=4
meas tran ts2 when v(gclk)=$&hv rise=5
meas tran tq1 when v(gclk)=$&hv fall=3
meas tran tq2 when v(gclk)=$&hv fall=4
let bu = -1
let bd = -1
if (ts1 gt 80e-9) & (ts1 lt 95e-9) & (ts2 gt 105e-9) & (ts2 lt 113e-9) & (tq1 gt 70e-9) & (tq1 lt 80e-9) & (tq2 gt 95e-9) & (tq2 lt 105e-9)
  let tq1 = tq1 - 0.5e-9
  let tq2 = tq2 - 0.5e-9
  * the code in each counted track (15 after the fall at 75 ns, 0 after 100 ns)
  meas tran bu find v(b3) at=$&ts1
  meas tran bd find v(b0) at=$&ts2
end
let ok = 0
if (bu gt hv) & (bd gt -0.5) & (bd lt hv)
  let ok = 1
end
if ok
  let n = 0
  let worst = 0
  let worstse = 0
  let worsth = 0
  let nh = 0
  let tp = -9
  let tn = -9
  let vp = -9
  let vn = -9
  meas tran tp find v(toppa) at=$&ts1
  meas tran tn find v(topna) at=$&ts1
  meas tran vp find v(vinpa) at=$&tq1
  meas tran vn find v(vinna) at=$&tq1
  if (tp gt -1) & (tn gt -1) & (vp gt -1) & (vn gt -1)
    let eau = 1000*((tp - tn) - (vp - vn))
    let sep = 1000*abs(tp - vp)
    let sen = 1000*abs(tn - vn)
    echo "errau_mv = $&eau"
    let th = -1
    let hp = -9
    let hn = -9
    meas tran th when v(xa.xdac.rs)=$&hv rise=4
    if (th gt $&ts1) & (th lt $&ts1 + 2e-9)
      meas tran hp find v(toppa) at=$&th
      meas tran hn find v(topna) at=$&th
      if (hp gt -1) & (hn gt -1)
        let hau = 1000*((hp - hn) - (vp - vn))
        echo "holdau_mv = $&hau"
        if abs(hau) gt worsth
          let worsth = abs(hau)
        end
        let nh = nh + 1
      end
    end
    if abs(eau) gt worst
      let worst = abs(eau)
    end
    if sep gt worstse
      let worstse = sep
    end
    if sen gt worstse
      let worstse = sen
    end
    let n = n + 1
  end
  let tp = -9
  let tn = -9
  let vp = -9
  let vn = -9
  meas tran tp find v(toppa) at=$&ts2
  meas tran tn find v(topna) at=$&ts2
  meas tran vp find v(vinpa) at=$&tq2
  meas tran vn find v(vinna) at=$&tq2
  if (tp gt -1) & (tn gt -1) & (vp gt -1) & (vn gt -1)
    let ead = 1000*((tp - tn) - (vp - vn))
    let sep = 1000*abs(tp - vp)
    let sen = 1000*abs(tn - vn)
    echo "errad_mv = $&ead"
    let th = -1
    let hp = -9
    let hn = -9
    meas tran th when v(xa.xdac.rs)=$&hv rise=5
    if (th gt $&ts2) & (th lt $&ts2 + 2e-9)
      meas tran hp find v(toppa) at=$&th
      meas tran hn find v(topna) at=$&th
      if (hp gt -1) & (hn gt -1)
        let had = 1000*((hp - hn) - (vp - vn))
        echo "holdad_mv = $&had"
        if abs(had) gt worsth
          let worsth = abs(had)
        end
        let nh = nh + 1
      end
    end
    if abs(ead) gt worst
      let worst = abs(ead)
    end
    if sep gt worstse
      let worstse = sep
    end
    if sen gt worstse
      let worstse = sen
    end
    let n = n + 1
  end
  let tp = -9
  let tn = -9
  let vp = -9
  let vn = -9
  meas tran tp find v(toppb) at=$&ts1
  meas tran tn find v(topnb) at=$&ts1
  meas tran vp find v(vinpb) at=$&tq1
  meas tran vn find v(vinnb) at=$&tq1
  if (tp gt -1) & (tn gt -1) & (vp gt -1) & (vn gt -1)
    let ebu = 1000*((tp - tn) - (vp - vn))
    let sep = 1000*abs(tp - vp)
    let sen = 1000*abs(tn - vn)
    echo "errbu_mv = $&ebu"
    let th = -1
    let hp = -9
    let hn = -9
    meas tran th when v(xb.xdac.rs)=$&hv rise=4
    if (th gt $&ts1) & (th lt $&ts1 + 2e-9)
      meas tran hp find v(toppb) at=$&th
      meas tran hn find v(topnb) at=$&th
      if (hp gt -1) & (hn gt -1)
        let hbu = 1000*((hp - hn) - (vp - vn))
        echo "holdbu_mv = $&hbu"
        if abs(hbu) gt worsth
          let worsth = abs(hbu)
        end
        let nh = nh + 1
      end
    end
    if abs(ebu) gt worst
      let worst = abs(ebu)
    end
    if sep gt worstse
      let worstse = sep
    end
    if sen gt worstse
      let worstse = sen
    end
    let n = n + 1
  end
  let tp = -9
  let tn = -9
  let vp = -9
  let vn = -9
  meas tran tp find v(toppb) at=$&ts2
  meas tran tn find v(topnb) at=$&ts2
  meas tran vp find v(vinpb) at=$&tq2
  meas tran vn find v(vinnb) at=$&tq2
  if (tp gt -1) & (tn gt -1) & (vp gt -1) & (vn gt -1)
    let ebd = 1000*((tp - tn) - (vp - vn))
    let sep = 1000*abs(tp - vp)
    let sen = 1000*abs(tn - vn)
    echo "errbd_mv = $&ebd"
    let th = -1
    let hp = -9
    let hn = -9
    meas tran th when v(xb.xdac.rs)=$&hv rise=5
    if (th gt $&ts2) & (th lt $&ts2 + 2e-9)
      meas tran hp find v(toppb) at=$&th
      meas tran hn find v(topnb) at=$&th
      if (hp gt -1) & (hn gt -1)
        let hbd = 1000*((hp - hn) - (vp - vn))
        echo "holdbd_mv = $&hbd"
        if abs(hbd) gt worsth
          let worsth = abs(hbd)
        end
        let nh = nh + 1
      end
    end
    if abs(ebd) gt worst
      let worst = abs(ebd)
    end
    if sep gt worstse
      let worstse = sep
    end
    if sen gt worstse
      let worstse = sen
    end
    let n = n + 1
  end
  if n eq 4
    echo "err_mv = $&worst"
    echo "err_se_mv = $&worstse"
  end
  if nh eq 4
    echo "hold_mv = $&worsth"
  end
end
.endc
.end
