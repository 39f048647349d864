`timescale 1ns / 1ps

// model_top: the logic around the channel's model on model_plan.txt (a line a cycle: RD, cell uA,
// set 5 ns before CLK's rise, and MODE, set after the rise before, ahead of the fall that takes it);
// RST_N falls from unknown at 1 ps, as the bridges deliver it, and rises at 5 ns; prints "clk T",
// "dout T V" and at the end "trim C" for model_bench.py

module model_top;

  parameter real T_STB_NS    = 0.45;
  parameter real T_EQ_NS     = 5.74;
  parameter real T_SA_NS     = 11.56;
  parameter real T_SAF_NS    = 0.09;
  parameter real C_SAIN_FF   = 144.0;
  parameter real R_SAIN_KOHM = 1090.0;
  parameter real A_PRE       = 8.27;
  parameter real T0_NS       = 0.457;
  parameter real TAU_NS      = 0.051;
  parameter real STEP_UA     = 0.253;
  parameter real HALF_UA     = 0.126;
  parameter real V1_V        = 0.48;
  parameter real IOS_UA      = 0.0;
  parameter real IREF_UA     = 5.0;
  parameter real ICAL_UA     = 5.0;
  parameter int  TRIM_LOAD   = 1;      // 1: load TRIM_IN (no calibration)
  parameter int  TRIM_CODE   = 16;
  parameter real T_FIRST_NS  = 10.0;
  parameter real TPER_NS     = 40.0;
  parameter real DUTY        = 0.45;
  parameter int  MAX_CYCLES  = 200;

  logic        CLK = 1'b0;
  logic        RST_N;
  logic        RD = 1'b0;
  logic [4:0]  A = 5'd0;
  logic        TRIM_LD = TRIM_LOAD[0];
  logic [4:0]  TRIM_IN = TRIM_CODE[4:0];
  logic [1:0]  MODE = 2'b00;
  logic        DOUT;
  logic [31:0] SEL, BL_ON_DL, BL_ON_DLH;
  logic        SELCAL, SELREF_N, WLREN_N, WLCEN, WLEN, STB, HALF_N, MARGIN_A_N, MARGIN_B, READY;
  logic [4:0]  TRIM_S;
  real         icell_ua = 0.0;
  real         di_ua, dv_v, t_acc_ns;

  kv_ctrl u_ctrl (
      .CLK(CLK), .RST_N(RST_N), .RD(RD), .A(A), .TRIM_LD(TRIM_LD), .TRIM_IN(TRIM_IN), .MODE(MODE),
      .DOUT(DOUT), .SEL(SEL), .SELCAL(SELCAL), .SELREF_N(SELREF_N), .WLREN_N(WLREN_N),
      .WLCEN(WLCEN), .WLEN(WLEN), .STB(STB), .HALF_N(HALF_N), .MARGIN_A_N(MARGIN_A_N),
      .MARGIN_B(MARGIN_B), .TRIM_S(TRIM_S), .READY(READY)
  );

  kavrel_model #(
      .T_STB_NS(T_STB_NS), .T_EQ_NS(T_EQ_NS), .T_SA_NS(T_SA_NS), .T_SAF_NS(T_SAF_NS),
      .C_SAIN_FF(C_SAIN_FF), .R_SAIN_KOHM(R_SAIN_KOHM), .A_PRE(A_PRE), .T0_NS(T0_NS),
      .TAU_NS(TAU_NS), .STEP_UA(STEP_UA), .HALF_UA(HALF_UA), .V1_V(V1_V)
  ) u_model (
      .STB(STB), .WLEN(WLEN), .WLCEN(WLCEN), .SEL(SEL), .SELCAL(SELCAL),
      .SELREF_N(SELREF_N), .WLREN_N(WLREN_N), .HALF_N(HALF_N), .MARGIN_A_N(MARGIN_A_N),
      .MARGIN_B(MARGIN_B), .TRIM_S(TRIM_S), .icell_ua(icell_ua), .ical_ua(ICAL_UA), .iref_ua(IREF_UA),
      .ios_ua(IOS_UA),
      .DOUT(DOUT), .BL_ON_DL(BL_ON_DL), .BL_ON_DLH(BL_ON_DLH),
      .di_ua(di_ua), .dv_v(dv_v), .t_acc_ns(t_acc_ns)
  );

  always @(posedge CLK) $display("clk %0.4f", $realtime);
  always @(DOUT) $display("dout %0.4f %0d", $realtime, DOUT);

  int   plan, rd_k, mode_k, n, count;
  real  i_k;
  int   rd_of [MAX_CYCLES];
  int   mode_of [MAX_CYCLES];
  real  i_of [MAX_CYCLES];

  initial begin
    plan = $fopen("model_plan.txt", "r");
    if (plan == 0) $fatal(1, "model_plan.txt is missing");
    fork
      #0.001 RST_N = 1'b0;
      #5.0 RST_N = 1'b1;
    join_none
    #(T_FIRST_NS - 5.0);
    count = 0;
    while ($fscanf(plan, "%d %f %d", rd_k, i_k, mode_k) == 3) begin
      if (count >= MAX_CYCLES) $fatal(1, "model_plan.txt has over %0d cycles", MAX_CYCLES);
      rd_of[count] = rd_k;
      i_of[count] = i_k;
      mode_of[count] = mode_k;
      count++;
    end
    if (count == 0 || !$feof(plan)) $fatal(1, "model_plan.txt: a line is not 'RD current MODE'");
    MODE = mode_of[0][1:0];
    for (n = 0; n < count; n++) begin
      RD = rd_of[n][0];
      icell_ua = i_of[n];
      #5.0 CLK = 1'b1;
      if (n + 1 < count) MODE = mode_of[n + 1][1:0];
      #(DUTY * TPER_NS) CLK = 1'b0;
      #((1.0 - DUTY) * TPER_NS - 5.0);
    end
    $display("trim %0d", TRIM_S ^ 5'b10000);
    $finish;
  end

endmodule
