`timescale 1ns / 1ps

module kv_ctrl_reset;

  // ports; RST_N low from time 0 with no edge, the other inputs unknown
  logic        RST_N = 1'b0;
  logic        CLK = 1'bx;
  logic        RD = 1'bx;
  logic [4:0]  A = 5'bx;
  logic        TRIM_LD = 1'bx;
  logic [4:0]  TRIM_IN = 5'bx;
  logic [1:0]  MODE = 2'bx;
  logic        DOUT = 1'bx;
  logic [31:0] SEL;
  logic        SELCAL, SELREF_N, WLREN_N, WLCEN, WLEN, STB, HALF_N, MARGIN_A_N, MARGIN_B, READY, TRIM_SAT;
  logic [4:0]  TRIM_S;

  kv_ctrl u_ctrl (
      .CLK(CLK), .RST_N(RST_N), .RD(RD), .A(A), .TRIM_LD(TRIM_LD), .TRIM_IN(TRIM_IN), .MODE(MODE),
      .DOUT(DOUT), .SEL(SEL), .SELCAL(SELCAL), .SELREF_N(SELREF_N), .WLREN_N(WLREN_N),
      .WLCEN(WLCEN), .WLEN(WLEN), .STB(STB), .HALF_N(HALF_N), .MARGIN_A_N(MARGIN_A_N),
      .MARGIN_B(MARGIN_B), .TRIM_S(TRIM_S), .READY(READY), .TRIM_SAT(TRIM_SAT)
  );

  // every output bit
  localparam int NOUT = 48;
  logic [NOUT-1:0] outs;
  assign outs = {SEL, SELCAL, SELREF_N, WLREN_N, WLCEN, WLEN, STB, HALF_N, MARGIN_A_N, MARGIN_B, TRIM_S, READY,
                 TRIM_SAT};

  function automatic string bit_name(input int i);
    string names[16] = '{"TRIM_SAT", "READY", "TRIM_S[0]", "TRIM_S[1]", "TRIM_S[2]", "TRIM_S[3]", "TRIM_S[4]",
                         "MARGIN_B", "MARGIN_A_N", "HALF_N", "STB", "WLEN", "WLCEN", "WLREN_N", "SELREF_N",
                         "SELCAL"};
    if (i < 16) return names[i];
    return $sformatf("SEL[%0d]", i - 16);
  endfunction

  function automatic int count_unknown(input logic [NOUT-1:0] v);
    int n = 0;
    for (int i = 0; i < NOUT; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) n++;
    return n;
  endfunction

  // watch: every ns between events, each output bit's first unknown reported
  logic [NOUT-1:0] unknown = '0;
  bit              watch = 1'b0;
  initial begin
    #0.5;
    forever begin
      if (watch)
        for (int i = 0; i < NOUT; i++)
          if (outs[i] !== 1'b0 && outs[i] !== 1'b1 && !unknown[i]) begin
            unknown[i] = 1'b1;
            $display("unknown: %s is %b at %0.1f ns", bit_name(i), outs[i], $realtime);
          end
      #1;
    end
  end

  // the channel's decision, 14 ns into each strobe, alternating
  logic dbit = 1'b0;
  always @(posedge STB) begin
    #14;
    DOUT = dbit;
    dbit = ~dbit;
  end

  // one period from 5 ns into a CLK-low half
  task automatic cycle();
    #15 CLK = 1'b1;
    #20 CLK = 1'b0;
    #5;
  endtask

  task automatic inputs_known();
    CLK     = 1'b0;
    RD      = 1'b0;
    A       = 5'd0;
    TRIM_LD = 1'b0;
    TRIM_IN = 5'd0;
    MODE    = 2'b00;
    #5;
  endtask

  // release, calibration, eight reads through every MODE, a standby cycle
  task automatic run_after_reset();
    RST_N = 1'b1;
    repeat (8) cycle();
    RD = 1'b1;
    for (int k = 0; k < 8; k++) begin
      A    = 5'(k * 5);
      MODE = 2'(k + 1);
      cycle();
    end
    RD = 1'b0;
    cycle();
  endtask

  initial begin
    // power-up
    #100;
    $display("power-up: %0d outputs unknown while RST_N has had no edge and CLK none (not counted)",
             count_unknown(outs));
    inputs_known();
    cycle();
    watch = 1'b1;
    cycle();
    cycle();
    run_after_reset();

    // reset from an erase-verify read, 8 ns into its CLK-high half, the inputs unknown for 100 ns
    MODE = 2'b10;
    cycle();
    RD = 1'b1;
    A  = 5'd9;
    #15 CLK = 1'b1;
    #8;
    RST_N   = 1'b0;
    CLK     = 1'bx;
    RD      = 1'bx;
    A       = 5'bx;
    TRIM_LD = 1'bx;
    TRIM_IN = 5'bx;
    MODE    = 2'bx;
    #100;
    inputs_known();
    cycle();
    cycle();
    run_after_reset();

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
