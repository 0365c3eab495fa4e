* sar_ctrl, RTL view for the loop transients
* rtl/sar_ctrl.sv and the kit cells that it instantiates, compiled by Icarus (`make logic` writes
* $ROOT/build/logic/sar_ctrl.vvp, reading the kit's Verilog models as libraries and without their
* specify blocks, so that sar_ctrl stays the only top module), run inside ngspice by the XSPICE
* d_cosim model. Same ports, in the same order, as the synthesised view
* build/logic/sar_ctrl_cells.spice.
*
* One input vector and one output vector (d_cosim with Icarus on this machine): the vectors
* follow the module's input and output ports in their declared order.
*
* Delays, all set here (none left at the XSPICE 1 ns defaults). The Verilog has no delays, so every
* path gets the same bridge delays. They are set from the path that closes the comparator loop
* (RDY -> CMPCK), as the synthesised kit cells give it at tt in benches/logic_cells_check.sp
* (doc/logic_timing.md lists the cells' delays and their run):
*   adc_bridge 10 ps (input pin charging),
*   d_cosim 150 ps (gate delays),
*   dac_bridge ramps (0 -> 100 %) of 190 ps rising and 110 ps falling; half of each ramp adds to the
*   50 % delay: RDY -> CMPCK is then 10 + 150 + 95 = 255 ps rising and 10 + 150 + 55 = 215 ps
*   falling. The rising ramp is sharper than the cells' nor3 output: the delay is kept, not the edge.
* Paths through flops (SU/SD) and BPD -> CMPCK right after CLK rises come out earlier here than in
* the cells; the SAR time budget is judged on the cell view (sarq bench), not on this one.
* The outputs swing from 0 to {vdd} against ground (VSS is 0 V in every bench); VDD and VSS are
* ports only so that both views are called alike.

.subckt sar_ctrl CLK PD RDY CMP BPD TRK CMPCK SU2 SD2 SU1 SD1 SU0 SD0 Q3 Q2 Q1 Q0 RSTL VALID CKEN VDD VSS
Ain [CLK PD RDY CMP BPD] [d_clk d_pd d_rdy d_cmp d_bpd] sar_ctrl_in
.model sar_ctrl_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
Adut [d_clk d_pd d_rdy d_cmp d_bpd]
+ [d_trk d_cmpck d_su2 d_sd2 d_su1 d_sd1 d_su0 d_sd0 d_q3 d_q2 d_q1 d_q0 d_rstl d_valid d_cken]
+ sar_ctrl_rtl
.model sar_ctrl_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/sar_ctrl.vvp"] delay=150p)
Aout [d_trk d_cmpck d_su2 d_sd2 d_su1 d_sd1 d_su0 d_sd0 d_q3 d_q2 d_q1 d_q0 d_rstl d_valid d_cken]
+ [TRK CMPCK SU2 SD2 SU1 SD1 SU0 SD0 Q3 Q2 Q1 Q0 RSTL VALID CKEN] sar_ctrl_out
.model sar_ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=190p t_fall=110p)
.ends sar_ctrl
