// sar_ctrl: asynchronous SAR and wake-up control of the ctdsm modulator.
//
// Ports (all single bits):
//   CLK   gated 40 MHz clock from the kit clock-gate cell. Low: track. Rising edge: sampling
//         instant. High: the SAR window (12.5 ns).
//   PD    power-down, high = off; asynchronous reset of every state element.
//   RDY   comparator ready (high once its outputs differ); the clock of the SAR register.
//   CMP   comparator decision (1 when TOPP > TOPN: the code bit is 1).
//   BPD   from the cdac: the bottom plates have reached the mid level.
//   TRK   track phase to the cdac (top-plate switches closed).
//   CMPCK comparator clock (high: evaluate, low: reset).
//   SU2 SD2 SU1 SD1 SU0 SD0   cdac group moves after b3, b2, b1 (SD after a 1, SU after a 0);
//         all 0 again once the code is stored and the comparator has reset (clr).
//   Q3..Q0 code of the last finished conversion (8 while RSTL is high).
//   RSTL  loop reset (C1, C2 shorted): high in PD and through cycle 20.
//   VALID high from cycle 37 after PD release.
//   CKEN  enable of the kit clock-gate cell that makes CLK (= !PD, independent of CLK).
//
// Glitch care (CMPCK and SU/SD drive analog switches):
//   * SU2..SD0 are flop outputs, no gate behind them: one clean edge per conversion.
//   * The bit flops are clocked by RDY through latch-based clock gates (a latch transparent while
//     RDY is low holds the step pointer, an AND with RDY makes the gated clock): the pointer flops
//     change only while RDY is high, the latches pass the change only while RDY is low, so no
//     gated clock can pulse. Their D input is CMP straight (no enable mux in the data path).
//     The latches and the AND gates are kit cells instantiated by name and kept through
//     synthesis, so that no pass can merge or restructure them (rtl/sar_ctrl.sdc names their
//     pins).
//   * CMPCK is one read-once AND of its inputs (each input appears once, with one polarity), so a
//     single input change cannot glitch it; the inputs that change together (CLK falling with the
//     SAR reset behind it) all drive it to 0.
//   * On the fourth decision CMPCK does not fall with RDY: it falls when `done` is stored, so the
//     comparator reset (and the fall of RDY that follows it) can never reach the CMPCK gate
//     before `done` and fire a fifth decision. Decisions 1-3 fall with RDY directly.
//   * RSTL and VALID are flop outputs (through one inverter for RSTL).
`timescale 1ns / 1ps

module sar_ctrl (
    input  logic CLK,
    input  logic PD,
    input  logic RDY,
    input  logic CMP,
    input  logic BPD,
    output logic TRK,
    output logic CMPCK,
    output logic SU2,
    output logic SD2,
    output logic SU1,
    output logic SD1,
    output logic SU0,
    output logic SD0,
    output logic Q3,
    output logic Q2,
    output logic Q1,
    output logic Q0,
    output logic RSTL,
    output logic VALID,
    output logic CKEN
);

  // ---------------------------------------------------------------- phases and clock enable
  assign CKEN = ~PD;
  assign TRK  = ~(CLK | PD);

  // Resets. pd_rst: power-down. sar_rst: TRK high or PD high, i.e. everything but the SAR window.
  // Written as always_comb so that a reset already asserted at time 0 still reaches the
  // edge-triggered flops in simulation (always_comb runs once at time 0, after the flops wait).
  logic pd_rst, sar_rst;
  always_comb pd_rst = PD;
  always_comb sar_rst = ~CLK | PD;

  // ---------------------------------------------------------------- wake-up counter
  // cnt counts CLK rising edges after PD falls (edge k starts cycle k) and stops once VALID is
  // set (at 37). rel is set by edge 21 (RSTL low from cycle 21), valid by edge 37.
  logic [5:0] cnt;
  logic       rel;
  logic       valid;

  always_ff @(posedge CLK or posedge pd_rst) begin
    if (pd_rst) begin
      cnt   <= 6'd0;
      rel   <= 1'b0;
      valid <= 1'b0;
    end else begin
      if (!valid) cnt <= cnt + 6'd1;
      if (cnt == 6'd20) rel <= 1'b1;
      if (cnt == 6'd36) valid <= 1'b1;
    end
  end

  always_comb RSTL = ~rel;
  assign VALID = valid;

  // ---------------------------------------------------------------- SAR step pointer
  // Thermometer p1..p3 (k bits stored) and done (four bits), clocked by RDY rising.
  logic p1, p2, p3, done;

  always_ff @(posedge RDY or posedge sar_rst) begin
    if (sar_rst) begin
      p1   <= 1'b0;
      p2   <= 1'b0;
      p3   <= 1'b0;
      done <= 1'b0;
    end else begin
      p1   <= 1'b1;
      p2   <= p1;
      p3   <= p2;
      done <= p3;
    end
  end

  // Pointer as seen while RDY is high: kit latches, transparent while RDY is low and cleared by the
  // SAR reset
  logic sar_rst_n;
  logic l1, l2, l3, l1_n, l2_n, l3_n;
  always_comb sar_rst_n = ~sar_rst;

  (* keep *) sg13g2_dllr_1 latch_1 (.Q(l1), .Q_N(l1_n), .D(p1), .GATE_N(RDY), .RESET_B(sar_rst_n));
  (* keep *) sg13g2_dllr_1 latch_2 (.Q(l2), .Q_N(l2_n), .D(p2), .GATE_N(RDY), .RESET_B(sar_rst_n));
  (* keep *) sg13g2_dllr_1 latch_3 (.Q(l3), .Q_N(l3_n), .D(p3), .GATE_N(RDY), .RESET_B(sar_rst_n));

  // Gated RDY clocks, one per decision: step 1 stores b3, step 2 b2, step 3 b1, step 4 the code.
  logic ck_b3, ck_b2, ck_b1, ck_q;
  (* keep *) sg13g2_and2_1 gate_b3 (.X(ck_b3), .A(RDY), .B(l1_n));
  (* keep *) sg13g2_and3_1 gate_b2 (.X(ck_b2), .A(RDY), .B(l1), .C(l2_n));
  (* keep *) sg13g2_and3_1 gate_b1 (.X(ck_b1), .A(RDY), .B(l2), .C(l3_n));
  (* keep *) sg13g2_and2_1 gate_q (.X(ck_q), .A(RDY), .B(l3));

  // ---------------------------------------------------------------- bits and cdac group moves
  // SDk holds the bit (the bit is 1: SD), SUk its complement; both are 0 until the bit is stored.
  // clr returns every group to VREF once the code is stored: after the fourth decision done drops
  // CMPCK, the comparator resets and RDY falls, and from then until CLK falls every SU/SD is 0. So
  // the C_S bottom plates wait for track at VREF whatever the code, and the charge that they take
  // from V_L when track starts does not depend on the code. Without it they held the moves of
  // decisions 1-3 (not of the fourth) into track, and their reset at CLK's fall raced the cdac's RS:
  // a code-dependent charge at the loop filter's output that the loop does not shape
  // (doc/failures/cdac-track-kick.md). done rises only while RDY is high, so done & ~RDY has one
  // rising edge a conversion and no glitch.
  logic clr;
  always_comb clr = sar_rst | (done & ~RDY);

  // Decision inverted for the SU flops, as a named cell whose output a bench can probe
  logic cmp_n;
  (* keep *) sg13g2_inv_1 cmp_inv (.Y(cmp_n), .A(CMP));

  always_ff @(posedge ck_b3 or posedge clr) begin
    if (clr) begin
      SD2 <= 1'b0;
      SU2 <= 1'b0;
    end else begin
      SD2 <= CMP;
      SU2 <= cmp_n;
    end
  end

  always_ff @(posedge ck_b2 or posedge clr) begin
    if (clr) begin
      SD1 <= 1'b0;
      SU1 <= 1'b0;
    end else begin
      SD1 <= CMP;
      SU1 <= cmp_n;
    end
  end

  always_ff @(posedge ck_b1 or posedge clr) begin
    if (clr) begin
      SD0 <= 1'b0;
      SU0 <= 1'b0;
    end else begin
      SD0 <= CMP;
      SU0 <= cmp_n;
    end
  end

  // ---------------------------------------------------------------- code register
  // Taken at the fourth RDY rising edge: {b3, b2, b1} from the bit flops, b0 = CMP. Held until the
  // next conversion is done; 8 (1000) while RSTL is high.
  always_ff @(posedge ck_q or posedge RSTL) begin
    if (RSTL) begin
      {Q3, Q2, Q1, Q0} <= 4'b1000;
    end else begin
      {Q3, Q2, Q1, Q0} <= {SD2, SD1, SD0, CMP};
    end
  end

  // ---------------------------------------------------------------- comparator clock
  // Fire once BPD is high in the SAR window, while RDY is low and the conversion is not done.
  // On the fourth decision (l3 high) RDY does not drop CMPCK: done does.
  assign CMPCK = BPD & CLK & ~PD & ~done & (~RDY | l3);

endmodule
