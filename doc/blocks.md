# ctdsm blocks: subcircuit ports and the choices they rest on

Every leaf block is one hand-written SPICE subcircuit in `design/<cell>.spice`, sized from the project's
gm/ID tables (`make tables`, `tables/`), with the reason for each size in a comment beside the device.
Devices: `sg13_lv_nmos` / `sg13_lv_pmos` (d g s b), `rppd` (1 2 bn, with `b=0`), `cap_cmim` (PLUS MINUS,
the top plate first). Logic-level helpers inside analog blocks are kit cells of `sg13g2_stdcell`
(transistor level). Supplies are `VDD` and `VSS` on every cell; `VREF` is 1.0 V from the bench.

## Operating points fixed by the headroom note (`doc/headroom.md`)

| node | level | why |
|---|---|---|
| VINP, VINN common mode | 0.30 V | PMOS inputs at ss_cold keep 0.17 V for their tail; the bootstrapped NMOS top-plate switches hold their gate drive at 0.71 VDD over the input range |
| OTA input (virtual ground) common mode | about 0.36 V | set by R_IN to 0.30 V, the RDAC to its VREF/2 mean and R2 to the output common mode |
| OTA output common mode (V_L) | 0.50 V = VREF/2 | half of VREF: the C_S bottom plates then move by +-0.5 V when they leave V_L for VREF (SAR groups) or VSS (fixed part), and the top plates' common mode after sampling is 0.335 V (design/cdac.spice) |
| comparator input common mode | 0.30 V | the top plates follow VIN |

## Ports

| cell | ports (order) | notes |
|---|---|---|
| `bias` | `VDD VSS PD VBP VBN` | self-biased constant-gm beta multiplier with start-up; VBP is the gate of the PMOS unit (w=10u l=0.5u), VBN that of the NMOS unit (w=20u l=2u), both at the unit current (16 uA at tt); PD high turns every branch off and parks VBP at VDD, VBN at VSS. The OTA needs no cascode lines, so there are none |
| `ota` | `VDD VSS PD VREF INP INN OUTP OUTN VBP VBN` | two-stage, feedforward-compensated, fully differential; CMFB on both stages (stage 1 resistive sense, stage 2 error amplifier); output common mode set to VREF/2; every current mirrored from VBP/VBN, so PD reaches it through the bias lines (and opens its VREF divider) |
| `sab` | `VDD VSS VINP VINN XP XN YP YN RST` | loop-filter passives around the OTA: R_IN from VIN to X, C2 and R2 from Y to X of the same side, C1 in series with R1 from Y to X of the other side; RST high shorts C1 and C2. The top level ties OTA INP/INN to XP/XN and OTA OUTN/OUTP to YP/YN |
| `rdac` | `VDD VSS VREF PD CK Q3 Q2 Q1 Q0 OP ON B3 B2 B1 B0` | one driver slice a bit (a complementary latch, transparent while CK, the gated CLK, is low, and two identical switch-gate drivers, each loaded by eight unit switches) takes Q at the CLK falling edge, switches the units and shows the code on B3..B0 (in PD CK stays low and Q = 8 passes); PD opens the DAC's two rail switches so that every unit floats. OP takes the units that go to VREF for a one bit, ON the complementary units |
| `cdac` | `VDD VSS VREF VINP VINN VLP VLN TRK B3 B2 B1 B0 SU2 SD2 SU1 SD1 SU0 SD0 TOPP TOPN BPD` | C_S, C_ELDC with its switched part C_ESW, top-plate and bottom-plate switches and their kit-cell drivers; BPD rises once the bottom plates have left V_L and D[n-1]; SD_k moves the p-side group k down, SU_k the n-side group (monotonic switching) |
| `comparator` | `VDD VSS INP INN CK OUTP OUTN RDY` | double-tail; CK high evaluates, low resets (OUTP = OUTN = 0, RDY = 0); RDY high once OUTP and OUTN differ |
| `sar_ctrl` | `CLK PD RDY CMP BPD TRK CMPCK SU2 SD2 SU1 SD1 SU0 SD0 Q3 Q2 Q1 Q0 RSTL VALID CKEN` | asynchronous SystemVerilog, `rtl/sar_ctrl.sv`; CLK is the gated clock |

## Sequence in one cycle (CLK is the gated clock)

1. CLK low: TRK high. Top plates TOPP/TOPN follow VINP/VINN; C_S bottom plates follow V_L; C_ESW bottom
   plates follow the latched bits B3..B0 of the code before (D[n-1]). Comparator held in reset.
2. CLK rises (t_n): TRK falls; the cdac opens the top plates first, then moves the bottom plates to
   their reference levels (the SAR groups and C_ESW to VREF, the fixed part of C_S to VSS) and raises
   BPD.
3. BPD high: sar_ctrl raises CMPCK; the comparator decides, RDY rises; sar_ctrl stores CMP as the bit
   (CMP = 1 when TOPP > TOPN, the code's bit is 1), lowers CMPCK, and moves the next C_S group by
   monotonic switching: SD moves the p-side group from VREF to VSS after a 1, SU the n-side group after
   a 0. RDY falls with the reset; CMPCK rises again. Four decisions: the first with no group moved,
   then the 4, 2 and 1 unit groups.
4. After the fourth decision sar_ctrl holds the code on Q3..Q0 and stops; once the comparator has reset
   (RDY low) it clears every SU/SD, so the SAR groups return to VREF and every C_S bottom plate waits
   for track at a level that does not depend on the code (doc/failures/cdac-track-kick.md). The rdac
   takes the code at the CLK falling edge, drives its units and shows it as B3..B0, which are also the
   outputs D3..D0.

Loop reset: PD high, and after PD falls until cycle 20: RSTL high (C1 and C2 shorted), Q = 8. VALID
rises after cycle 36. Cycle 1 is the first CLK period after PD falls.

## Signs

y = VIN + V_L + beta (VIN - DAC(D[n-1])) - SAR, referred to C_S, is what the comparator decides. The
top plates see VIN (1 + beta) - (C_S/C_top) V_L(bottom) - (C_ESW/C_top) V_ESW, so the top level wires
the OTA outputs to the C_S bottom plates with the sign that the loop needs, and the C_ESW bottom plates
of the p side go to VREF for a one bit. The RDAC units that go to VREF for a one bit (OP) feed the
virtual ground of VINN's side (XN), so that the DAC subtracts.

## Loop filter equations (the single-amplifier biquad)

Per side, with X a virtual ground: C2 and R2 from Y to X of the same side, and C1 in series with R1 from
the opposite Y to X (the cross-coupled branch). The current sum at X gives

    V_L(s) = (YP - YN) = -(1 / (R_IN C2)) (s + 1/(R1 C1)) / (s^2 + wp^2) x (VIN - DAC),
    wp^2 = 1 / (R1 R2 C1 C2), with no damping term when C2 = C1 (1 - R1/R2).

So k1 = 1/(R_IN C2 fs), k2 = 1/(R_IN C2 R1 C1 fs^2), wp = 1/(fs sqrt(R1 R2 C1 C2)) in the loop's
normalised terms. The plan's k1 = 1.73, k2 = 0.78, wp = 0.1134 rad/sample at fs = 40 MHz and R_IN =
5 kOhm gave C2 = 2.89 pF, R1 C1 = 55.5 ns, R2 = 303 kOhm, C1 = 3.07 pF, R1 = 18.05 kOhm (to commit
65afd58). The loop is now centred on its slow corner (doc/failures/loop-slow-corner.md, attempt 2):
C2 = 2.32 pF and C1 = 2.46 pF (about x0.80), so k1 = 2.16, k2 = 1.21, wp = 0.1415 at typical
resistors and capacitors, with the CDAC's beta raised from 0.98 to 1.52 for the margin at ff_hot.
C2 is 6.5 fF above C1 (1 - R1/R2): a damping term of 1.1 % of wp (3 fF at commit 65afd58).
