* ctdsm: top level of the second-order continuous-time delta-sigma modulator (not a listed cell).
*
* Benches .include this file and one view of the SAR logic, which defines the subcircuit sar_ctrl
* with the same ports: benches/include/sar_ctrl_cosim.spice (the RTL in d_cosim, for the loop
* decks) or build/logic/sar_ctrl_cells.spice (the yosys netlist of kit cells, for the short
* benches). Every logic output drives a kit cell at transistor level and every logic input comes
* from one, so no bridge of the d_cosim view drives or loads an analog node. Blocks and the cycle
* are described in doc/blocks.md.
*
* Ports: VINP VINN (input, 0.30 V common mode, 0.8 Vpp differential full scale), CLK (40 MHz),
* VREF (1.00 V), PD (high = power-down), D3..D0 (code, changes at the CLK falling edge),
* VALID, VDD, VSS.

.subckt ctdsm VINP VINN CLK VREF PD D3 D2 D1 D0 VALID VDD VSS

* -- clock gate at the macro input (design-review R4): closed while PD is high, so no cell toggles
XCG GCLK CLK CKEN VDD VSS sg13g2_lgcp_1
XBPD PDA PD VDD VSS sg13g2_buf_2

* -- SAR quantizer with its logic (the block that the sarq bench measures alone)
XSARQ VDD VSS VREF VINP VINN YP YN B3 B2 B1 B0 GCLK PDA Q3 Q2 Q1 Q0 RSTL VALID CKEN ctdsm_sarq

* -- bias and loop filter: OTA inputs on the virtual grounds X, outputs crossed onto Y so that C2
*    from Y to X of one side is negative feedback (doc/blocks.md)
XBIAS VDD VSS PDA VBP VBN bias
XOTA VDD VSS PDA VREF XP XN YN YP VBP VBN ota
XSAB VDD VSS VINP VINN XP XN YP YN RSTL sab

* -- feedback DAC: the units that go to VREF for a one bit feed XN, so that the DAC subtracts
XRDAC VDD VSS VREF PDA GCLK Q3 Q2 Q1 Q0 XN XP B3 B2 B1 B0 rdac

* -- outputs
XBD3 D3 B3 VDD VSS sg13g2_buf_2
XBD2 D2 B2 VDD VSS sg13g2_buf_2
XBD1 D1 B1 VDD VSS sg13g2_buf_2
XBD0 D0 B0 VDD VSS sg13g2_buf_2

* estimated wiring of the long nets (plain capacitance: estimates until the core is drawn)
CwXP XP VSS 30f
CwXN XN VSS 30f
CwYP YP VSS 40f
CwYN YN VSS 40f
.ends ctdsm

* SAR quantizer: CDAC with the charge-domain residual ELD compensation, double-tail comparator and
* the SAR logic, which meets kit cells on every pin. B3..B0 are the RDAC's latched bits (D[n-1]
* during track).
.subckt ctdsm_sarq VDD VSS VREF VINP VINN VLP VLN B3 B2 B1 B0 GCLK PDA Q3 Q2 Q1 Q0 RSTL VALID CKEN
* SAR logic. Its inputs RDY, CMP (= OUTP) and BPD are outputs of kit cells inside the comparator and
* the cdac; its outputs drive kit-cell inputs inside the cdac (TRK, SU/SD), the comparator (CMPCK),
* the rdac (Q) and the clock gate (CKEN), so every bridge of the d_cosim view meets a kit cell. RSTL,
* which drives the filter's reset switches, and VALID, an output of the macro, get kit buffers.
XLOGIC GCLK PDA RDY OUTP BPD TRK CMPCK SU2 SD2 SU1 SD1 SU0 SD0 Q3 Q2 Q1 Q0 RSTLL VALIDL CKEN VDD VSS sar_ctrl
XBRST RSTL RSTLL VDD VSS sg13g2_buf_1
XBVAL VALID VALIDL VDD VSS sg13g2_buf_2
* estimated wiring between the logic and the quantizer (about 30 um each)
CwRDY RDY VSS 3f
CwCMP OUTP VSS 3f
CwBPD BPD VSS 3f

XCDAC VDD VSS VREF VINP VINN VLP VLN TRK B3 B2 B1 B0 SU2 SD2 SU1 SD1 SU0 SD0 TOPP TOPN BPD cdac
XCMP VDD VSS TOPP TOPN CMPCK OUTP OUTN RDY comparator
* estimated wiring until the core is drawn: the control nets that run the length of the CDAC, and
* the top plates (about 100 um of metal over the array and to the comparator, 0.1 fF/um)
CwTRK TRK VSS 15f
CwCK CMPCK VSS 10f
CwTOPP TOPP VSS 10f
CwTOPN TOPN VSS 10f
.ends ctdsm_sarq
