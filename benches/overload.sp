overload: the whole modulator on transistors, recovery from an input beyond full scale
* As loop_dc (the same includes, sources and simulator settings), 140 cycles from PD release. The
* input sits at vin0 (0 FS) through wake-up (VALID at cycle 37), steps to vin_over (1.25 FS: VINP
* 0.55 V, VINN 0.05 V, beyond the 0.10-0.50 V range) so that cycle cyc_over (49) is the first to sample
* it, holds it for 32 cycles, and returns to vin_back (0.5 FS) so that cycle cyc_back (81) is the first
* to sample the returned input; each edge takes tedge (2 ns) and starts 6 ns after a CLK rising edge.
* Figures (ctdsm/overload.py, post): recovery_cycles (cycles from cyc_back until the mean code over
* every later 16-cycle window lies within 1 % FS of the input, with no run of 8 full-scale codes),
* over_fs_run (longest full-scale run while overloaded), settled_err_pct (last 32 cycles against the
* input), valid_cycle, back_cycle.
* Row overload_recovery (ss_cold): recovery_cycles <= 16, one 16-cycle window (0.4 us, one output word
* of a decimate-by-16 filter at OSR 16).
* Schematic, 2026-12-20, working tree: recovery_cycles 5 at ss_cold (5 also with the earlier plain NMOS
* top-plate switch), 4 at tt; over_fs_run 32, settled_err_pct 0.21 at both. Run time about 19 minutes
* (ss_cold) and 21 (tt) of one core beside other runs (ngspice's transient analysis time 1117 s and
* 1255 s).
.include ../design/ctdsm.spice
.include include/sar_ctrl_cosim.spice
.include include/supply.spice
.include include/loop_clock.spice
.param tpd=90n
.param vin0=0 vin_over=1.25 vin_back=0.5
.param cyc_over=49 cyc_back=81 tedge=2n
* CLK rises at 100 ns + 25 ns (k - 1) to start cycle k (include/loop_clock.spice)
.param t_over={100n + 25n*(cyc_over - 2) + 6n}
.param t_back={100n + 25n*(cyc_back - 2) + 6n}
* input: 0.30 V common mode, vin x 0.4 V differential, 50 Ohm a side
VIP vipg 0 pwl(0 {0.30 + vin0*0.2} {t_over} {0.30 + vin0*0.2} {t_over + tedge} {0.30 + vin_over*0.2}
+ {t_back} {0.30 + vin_over*0.2} {t_back + tedge} {0.30 + vin_back*0.2})
VIN ving 0 pwl(0 {0.30 - vin0*0.2} {t_over} {0.30 - vin0*0.2} {t_over + tedge} {0.30 - vin_over*0.2}
+ {t_back} {0.30 - vin_over*0.2} {t_back + tedge} {0.30 - vin_back*0.2})
RIP vipg vinp 50
RIN ving vinn 50
XDUT vinp vinn clk vref pd d3 d2 d1 d0 valid vdd 0 ctdsm
* outputs drive a 10 fF pin load each
CD3 d3 0 10f
CD2 d2 0 10f
CD1 d1 0 10f
CD0 d0 0 10f
CVAL valid 0 10f
* conditions for the post script
VCOND1 cvdd 0 {vdd}
VCOND2 cover 0 {vin_over}
VCOND3 cback 0 {vin_back}
VCOND4 ctoe 0 {(t_over + tedge)*1e6}
VCOND5 ctbs 0 {t_back*1e6}
VCOND6 ctbe 0 {(t_back + tedge)*1e6}
* Simulator settings of loop_dc (the reasons are there): KLU, reltol 2e-3, xtrtol 2, abstol 100 pA,
* vntol 10 uV, chgtol 0.1 fC, and a maximum time step of 50 ps, below the comparator latch's regeneration
* (a time constant of about 20 ps at tt, 300 ps from input to rails).
.options klu
.option reltol=2e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-13
.control
save v(clk) v(pd) v(d3) v(d2) v(d1) v(d0) v(valid) v(xdut.yp) v(xdut.yn) v(cvdd) v(cover) v(cback) v(ctoe) v(ctbs) v(ctbe)
set xtrtol=2
tran 0.5n 3.601u 0 50p
rusage trantime traniter tranpoints
let cv = v(cvdd)[0]
let co = v(cover)[0]
let cb = v(cback)[0]
let t1 = v(ctoe)[0]*1e-6
let t2 = v(ctbs)[0]*1e-6
let t3 = v(ctbe)[0]*1e-6
echo "$&cv $&co $&cb $&t1 $&t2 $&t3" > overload_conditions.txt
linearize v(clk) v(pd) v(d3) v(d2) v(d1) v(d0) v(valid)
wrdata overload.txt v(clk) v(pd) v(d3) v(d2) v(d1) v(d0) v(valid)
.endc
.end
