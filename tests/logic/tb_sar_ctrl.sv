// Self-checking Icarus bench of rtl/sar_ctrl.sv (or of its synthesised netlist, same ports).
//
// Around the DUT: the kit clock gate (CLK = free-running 40 MHz clock gated by CKEN, the enable
// latched while the clock is low), a cdac stand-in that raises BPD t_bpd after CLK rises and drops
// it in track, and a comparator model that decides the sign of y - thr, where y is the input in
// LSB (code k sits at y = k) and thr = 7.5 + 4 (SD2 - SU2) + 2 (SD1 - SU1) + (SD0 - SU0) is the
// threshold that the moved groups set. The comparator sets CMP and raises RDY t_dec after CMPCK
// rises, and resets (CMP = 0, RDY = 0) t_rst after CMPCK falls.
//
// Checks: outputs in power-down; no output X or Z after the first reset (x_outputs counts the
// outputs that ever were); RSTL falls at the CLK rising edge that starts cycle 21 and VALID rises
// at the one that starts cycle 37; Q = 8 through cycle 20 whatever the input; codes on both sides
// of every threshold (k + 0.5, k = 0..14) and beyond full scale; four comparator decisions per
// conversion, CMPCK never high in track or after the fourth decision, SU and SD never both high,
// each group moved once; a power-down in the middle of a run resets everything and restarts the
// wake-up count. Prints `failures = N` and `x_outputs = N` and exits non-zero if either is not 0.
`timescale 1ns / 1ps

module tb_sar_ctrl;
  localparam real TCLK = 25.0;  // 40 MHz
  localparam real T_BPD = 0.5;  // cdac: bottom plates at mid level after CLK rises
  localparam real T_DEC = 0.8;  // comparator decision
  localparam real T_RST = 0.3;  // comparator reset

  logic clk_free = 1'b0;
  // PD starts unknown and is raised at time 0: an initialiser would give no edge, and the
  // asynchronous resets are edge-triggered in simulation.
  logic PD;
  logic RDY = 1'b0;
  logic CMP = 1'b0;
  logic BPD = 1'b0;
  logic CLK;
  wire TRK, CMPCK, SU2, SD2, SU1, SD1, SU0, SD0, Q3, Q2, Q1, Q0, RSTL, VALID, CKEN;

  sar_ctrl dut (
      .CLK(CLK), .PD(PD), .RDY(RDY), .CMP(CMP), .BPD(BPD),
      .TRK(TRK), .CMPCK(CMPCK), .SU2(SU2), .SD2(SD2), .SU1(SU1), .SD1(SD1), .SU0(SU0), .SD0(SD0),
      .Q3(Q3), .Q2(Q2), .Q1(Q1), .Q0(Q0), .RSTL(RSTL), .VALID(VALID), .CKEN(CKEN)
  );

  // Kit clock gate behaviour: enable latched while the clock is low.
  logic en_lat = 1'b0;
  always_latch if (!clk_free) en_lat = CKEN;
  assign CLK = clk_free & en_lat;

  always #(TCLK / 2) clk_free = ~clk_free;

  // cdac stand-in.
  always @(posedge CLK) BPD <= #(T_BPD) 1'b1;
  always @(posedge TRK) BPD <= 1'b0;
  always @(posedge PD) BPD <= 1'b0;

  // Comparator model.
  real y = 0.0;
  real thr;
  always @*
    thr = 7.5 + 4.0 * (real'(SD2) - real'(SU2)) + 2.0 * (real'(SD1) - real'(SU1))
        + 1.0 * (real'(SD0) - real'(SU0));
  always @(posedge CMPCK) begin
    #(T_DEC);
    if (CMPCK === 1'b1) begin
      CMP = (y > thr);
      RDY = 1'b1;
    end
  end
  always @(negedge CMPCK) begin
    #(T_RST);
    CMP = 1'b0;
    RDY = 1'b0;
  end

  // ------------------------------------------------------------------ bookkeeping
  integer failures = 0;
  integer x_outputs = 0;
  logic [19:0] x_seen = '0;
  logic checking_x = 1'b0;
  integer cycle = 0;  // cycle number after PD release (edge k starts cycle k)
  integer fires = 0;  // CMPCK rising edges in this conversion
  integer rstl_fall_cycle = -1, valid_rise_cycle = -1;

  wire [19:0] outs = {TRK, CMPCK, SU2, SD2, SU1, SD1, SU0, SD0, Q3, Q2, Q1, Q0, RSTL, VALID, CKEN,
                      5'b0};
  wire [3:0] Q = {Q3, Q2, Q1, Q0};

  task automatic fail(input string msg);
    failures = failures + 1;
    $display("FAIL t=%0t ns cycle %0d: %s", $time, cycle, msg);
  endtask

  // X/Z watch on every output change and every 0.5 ns.
  always #0.5 if (checking_x) for (int i = 5; i < 20; i++) if (outs[i] !== 1'b0 && outs[i] !== 1'b1) x_seen[i] = 1'b1;

  always @(posedge CLK) begin
    if (!PD) cycle = cycle + 1;
    if (fires != 0 && fires != 4) fail($sformatf("%0d comparator decisions in a conversion", fires));
    fires = 0;
  end
  always @(posedge PD) begin
    cycle = 0;
    fires = 0;
  end
  always @(posedge CMPCK) begin
    fires = fires + 1;
    if (TRK) fail("CMPCK high in track");
    if (!BPD) fail("CMPCK before BPD");
    if (fires > 4) fail("CMPCK after the fourth decision");
  end
  always @(negedge RSTL) if (!PD) rstl_fall_cycle = cycle;
  always @(posedge VALID) if (!PD) valid_rise_cycle = cycle;
  always @(SU2, SD2, SU1, SD1, SU0, SD0)
    if ((SU2 && SD2) || (SU1 && SD1) || (SU0 && SD0)) fail("SU and SD both high");
  always @(posedge TRK) if (SU2 || SD2 || SU1 || SD1 || SU0 || SD0) ; // reset below
  always @(posedge CLK) #(0.01) if (SU2 || SD2 || SU1 || SD1 || SU0 || SD0 || CMPCK)
    fail("SU/SD/CMPCK not low at the start of the SAR window");

  // Expected code of an input y (LSB units), thresholds at k + 0.5.
  function automatic integer code_of(input real v);
    integer c;
    c = 0;
    for (int k = 0; k < 15; k++) if (v > k + 0.5) c = k + 1;
    return c;
  endfunction

  task automatic check_pd_state(input string when);
    if (TRK !== 0 || CMPCK !== 0 || {SU2, SD2, SU1, SD1, SU0, SD0} !== 6'b0 || Q !== 4'd8 ||
        RSTL !== 1 || VALID !== 0 || CKEN !== 0)
      fail($sformatf("power-down state wrong (%s): TRK %b CMPCK %b SUSD %b Q %b RSTL %b VALID %b CKEN %b",
                     when, TRK, CMPCK, {SU2, SD2, SU1, SD1, SU0, SD0}, Q, RSTL, VALID, CKEN));
  endtask

  // Run one conversion at input v (after the wake-up): set y in track, then read Q at the CLK
  // falling edge that ends the SAR window.
  task automatic convert_and_check(input real v);
    integer exp;
    @(negedge clk_free);
    y = v;
    @(posedge CLK);
    // Once the code is stored every group is back at VREF before track starts (clr).
    #(TCLK / 2 - 0.1);
    if ({SU2, SD2, SU1, SD1, SU0, SD0} !== 6'b0) fail("SU/SD not cleared after the fourth decision, before track");
    @(negedge CLK);
    #0.01;
    exp = code_of(v);
    if (Q !== exp[3:0]) fail($sformatf("y = %0.3f: Q = %0d, expected %0d", v, Q, exp));
    if (fires != 4) fail($sformatf("y = %0.3f: %0d decisions", v, fires));
    // Group moves of the finished conversion are cleared in track.
    #1.0;
    if ({SU2, SD2, SU1, SD1, SU0, SD0} !== 6'b0) fail("SU/SD not cleared in track");
  endtask

  task automatic wake_up_and_check(input real v);
    y = v;
    @(negedge clk_free);
    PD = 1'b0;
    // Through cycle 20: Q = 8 at every CLK falling edge, RSTL high.
    repeat (20) begin
      @(negedge CLK);
      #0.01;
      if (Q !== 4'd8) fail($sformatf("Q = %0d in loop reset, expected 8", Q));
      if (RSTL !== 1'b1) fail("RSTL low before cycle 21");
      if (VALID !== 1'b0) fail("VALID high before cycle 37");
    end
    @(negedge CLK);  // end of cycle 21: first released code
    #0.01;
    if (RSTL !== 1'b0) fail("RSTL still high in cycle 21");
    if (Q !== code_of(v)) fail($sformatf("cycle 21: Q = %0d, expected %0d", Q, code_of(v)));
    repeat (15) @(negedge CLK);  // end of cycle 36
    #0.01;
    if (VALID !== 1'b0) fail("VALID high in cycle 36");
    @(negedge CLK);  // end of cycle 37
    #0.01;
    if (VALID !== 1'b1) fail("VALID low in cycle 37");
    if (rstl_fall_cycle != 21) fail($sformatf("RSTL fell in cycle %0d, expected 21", rstl_fall_cycle));
    if (valid_rise_cycle != 37) fail($sformatf("VALID rose in cycle %0d, expected 37", valid_rise_cycle));
  endtask

  initial begin
    // Power-down from time 0: the only reset.
    PD = 1'b1;
    #1.0;
    checking_x = 1'b1;
    #40.0;
    check_pd_state("at start");

    // Wake-up with an input away from mid scale (code 3), so that Q = 8 is the reset's doing.
    wake_up_and_check(3.2);

    // Codes on both sides of every threshold, and beyond full scale.
    for (int k = 0; k < 15; k++) begin
      convert_and_check(k + 0.5 - 0.01);
      convert_and_check(k + 0.5 + 0.01);
    end
    convert_and_check(-2.0);
    convert_and_check(17.0);
    convert_and_check(7.5 - 1e-4);
    convert_and_check(7.5 + 1e-4);

    // Power-down in the middle of a SAR window: asynchronous reset of everything.
    @(posedge CLK);
    #2.0;
    PD = 1'b1;
    #0.5;
    check_pd_state("PD raised in the SAR window");
    #100.0;
    check_pd_state("in power-down");
    rstl_fall_cycle = -1;
    valid_rise_cycle = -1;

    // Second wake-up: the count restarts from cycle 1.
    wake_up_and_check(12.7);
    convert_and_check(5.49);

    // Power-down while CLK is low (track).
    @(negedge CLK);
    #3.0;
    PD = 1'b1;
    #0.5;
    check_pd_state("PD raised in track");
    #50.0;

    for (int i = 5; i < 20; i++) if (x_seen[i]) x_outputs = x_outputs + 1;
    $display("failures = %0d", failures);
    $display("x_outputs = %0d", x_outputs);
    if (failures != 0 || x_outputs != 0) $fatal(1, "sar_ctrl bench failed");
    $finish;
  end

  // Time-out: a hang is a failure.
  initial begin
    #50000.0;
    $display("FAIL: time-out");
    $display("failures = %0d", failures + 1);
    $display("x_outputs = %0d", x_outputs);
    $fatal(1, "time-out");
  end
endmodule
