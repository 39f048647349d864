`timescale 1ns / 1ps

module kv_ctrl_reset;

  // ports; RST_N low from time 0 with no edge, the other inputs unknown
  logic        RST_N = 1'b0;
  logic        CLK = 1'bx;
  logic        RD = 1'bx;
  logic [4:0]  A = 5'bx;
  logic        TRIM_LD = 1'bx;
  logic [4:0]  TRIM_IN = 5'bx;
  logic        DOUT = 1'bx;
  logic [31:0] SEL;
  logic        SELCAL, SELREF_N, WLREN_N, WLCEN, WLEN, STB, HALF_N, READY, TRIM_SAT;
  logic [4:0]  TRIM_S;

  kv_ctrl u_ctrl (
      .CLK(CLK), .RST_N(RST_N), .RD(RD), .A(A), .TRIM_LD(TRIM_LD), .TRIM_IN(TRIM_IN),
      .DOUT(DOUT), .SEL(SEL), .SELCAL(SELCAL), .SELREF_N(SELREF_N), .WLREN_N(WLREN_N),
      .WLCEN(WLCEN), .WLEN(WLEN), .STB(STB), .HALF_N(HALF_N), .TRIM_S(TRIM_S), .READY(READY),
      .TRIM_SAT(TRIM_SAT)
  );

  // every output bit
  logic [45:0] outs;
  assign outs = {SEL, SELCAL, SELREF_N, WLREN_N, WLCEN, WLEN, STB, HALF_N, TRIM_S, READY, TRIM_SAT};

  function automatic string bit_name(input int i);
    string names[14] = '{"TRIM_SAT", "READY", "TRIM_S[0]", "TRIM_S[1]", "TRIM_S[2]", "TRIM_S[3]", "TRIM_S[4]",
                         "HALF_N", "STB", "WLEN", "WLCEN", "WLREN_N", "SELREF_N", "SELCAL"};
    if (i < 14) return names[i];
    return $sformatf("SEL[%0d]", i - 14);
  endfunction

  function automatic int count_unknown(input logic [45:0] v);
    int n = 0;
    for (int i = 0; i < 46; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) n++;
    return n;
  endfunction

  // watch: every ns between events, each output bit's first unknown reported
  logic [45:0] unknown = '0;
  bit          watch = 1'b0;
  initial begin
    #0.5;
    forever begin
      if (watch)
        for (int i = 0; i < 46; i++)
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
    #5;
  endtask

  // release, calibration, eight reads, a standby cycle
  task automatic run_after_reset();
    RST_N = 1'b1;
    repeat (8) cycle();
    RD = 1'b1;
    for (int k = 0; k < 8; k++) begin
      A = 5'(k * 5);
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

    // reset from a run read, 8 ns into its CLK-high half, the inputs unknown for 100 ns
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
    #100;
    inputs_known();
    cycle();
    cycle();
    run_after_reset();

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
