`timescale 1ns / 1ps

module kv_ctrl (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        RD,
    input  logic [4:0]  A,
    input  logic        TRIM_LD,
    input  logic [4:0]  TRIM_IN,
    input  logic [1:0]  MODE,       // level of the next read: 00 and 11 read, 01 program-verify, 10 erase-verify
    input  logic        DOUT,       // 1: the cell side draws more than the reference side
    output logic [31:0] SEL,        // read switches: the addressed one while a read's CLK is high
    output logic        SELCAL,     // calibration column's read switch, in calibration reads
    output logic        SELREF_N,   // reference column switch, active low
    output logic        WLREN_N,    // reference row enable, active low
    output logic        WLCEN,      // calibration row strobe
    output logic        WLEN,       // array row strobe
    output logic        STB,        // sense strobe (to the timer)
    output logic        HALF_N,     // half-step unit on the reference side during trials, active low
    output logic        MARGIN_A_N, // margin group A on SAREF (0: on SAIN)
    output logic        MARGIN_B,   // margin group B on SAIN (0: on SAREF)
    output logic [4:0]  TRIM_S,     // trim code TRIM - 16, two's complement
    output logic        READY,      // calibration done
    output logic        TRIM_SAT    // the search ended pinned at code 0 or 31
);

  logic [3:0] st;         // sequence: 0 reset, 1-7 calibration cycle, 8 run
  logic [4:0] TRIM;       // trim DAC code
  logic       HALF;       // half-step unit on during the trials
  logic       pinned;     // the last trial pointed beyond code 0 or 31
  logic       run;        // run mode (READY)
  logic       to_run;     // the coming state is run
  logic       read_cal;   // the coming rising edge starts a settle or trial read
  logic       read_next;  // the coming rising edge starts a strobed cycle
  logic       trial;      // cycles 2-6: the SAR decides at the falling edge
  logic       gate_run;   // clock-gate latch: array read
  logic       gate_cal;   // clock-gate latch: calibration read
  logic       gate_st;    // clock-gate latch: the sequence counter
  logic       gate_fall;  // clock-gate latch: trim code, half unit and margin
  logic       clk_st;     // gated CLK of the sequence counter
  logic       clk_fall;   // gated inverted CLK of the falling-edge registers
  logic       margin_a_next; // steering for the read at the coming rising edge
  logic       margin_b_next;
  logic [4:0] addr;       // column address, latched while CLK is low

  // Run follows cycle 7, or any cycle with a load request, and stays.
  assign run       = st[3];
  assign to_run    = run || st == 4'd7 || TRIM_LD;
  // Calibration reads: cycles 1-6 (the settle cycle and five trials).
  assign read_cal  = st <= 4'd5 && !TRIM_LD;
  assign read_next = read_cal || (to_run && RD);
  assign trial     = st >= 4'd2 && st <= 4'd6;

  // Rising edge: the sequence counts 1-7 through calibration and stops at 8.
  always_ff @(posedge clk_st or negedge RST_N) begin
    if (!RST_N) st <= 4'd0;
    else        st <= to_run ? 4'd8 : st + 4'd1;
  end
  assign READY = run;

  // Falling edge: SAR decision and trim update.
  always_ff @(posedge clk_fall or negedge RST_N) begin
    if (!RST_N) begin
      TRIM   <= 5'b10000;
      HALF   <= 1'b1;
      pinned <= 1'b0;
    end else if (TRIM_LD) begin
      TRIM   <= TRIM_IN;
      HALF   <= 1'b0;
      pinned <= 1'b0;
    end else if (trial) begin
      // trial of bit (6 - st): keep it only if the cell side stayed below
      // the reference side (DOUT low); then try the next lower bit.
      case (st)
        4'd2: TRIM <= {~DOUT & TRIM[4], 1'b1, TRIM[2:0]};
        4'd3: TRIM <= {TRIM[4], ~DOUT & TRIM[3], 1'b1, TRIM[1:0]};
        4'd4: TRIM <= {TRIM[4:3], ~DOUT & TRIM[2], 1'b1, TRIM[0]};
        4'd5: TRIM <= {TRIM[4:2], ~DOUT & TRIM[1], 1'b1};
        default: begin
          TRIM <= {TRIM[4:1], ~DOUT & TRIM[0]};
          HALF <= 1'b0;  // the final code stands without the half unit
          // code 31 and the cell side still low, or code 0 and it still high:
          // the offset may lie beyond the DAC's reach
          pinned <= (TRIM[4:1] == 4'b1111 && !DOUT) || (TRIM[4:1] == 4'b0000 && DOUT);
        end
      endcase
    end
  end

  // Falling edge: the level of the read at the coming rising edge. MODE
  // counts only where that edge is in run mode, so every calibration read is
  // at the read level and the first run read already has its own.
  assign margin_a_next = to_run && MODE == 2'b10;
  assign margin_b_next = to_run && MODE == 2'b01;

  always_ff @(posedge clk_fall or negedge RST_N) begin
    if (!RST_N) begin
      MARGIN_A_N <= 1'b0;
      MARGIN_B   <= 1'b0;
    end else begin
      MARGIN_A_N <= margin_a_next;
      MARGIN_B   <= margin_b_next;
    end
  end

  // Integrated clock gates: each enable passes while its clock is low and
  // holds through the half that clocks, so the strobes and gated clocks have
  // no glitch. Reset clears the strobes' gates, so that no strobe is unknown
  // in reset, and opens the registers' gates, so that a reset that began
  // with no edge of RST_N (simulation from time 0) still clears the
  // registers at the first clock edge, as ungated registers would be.
  // CLK low: the strobes' and the sequence counter's gates.
  always_latch begin
    if (!RST_N) begin
      gate_run = 1'b0;
      gate_cal = 1'b0;
      gate_st  = 1'b1;
    end else if (!CLK) begin
      gate_run = read_next && !read_cal;
      gate_cal = read_cal;
      gate_st  = !run;
    end
  end

  // CLK low: the address. No reset: a reset in a read's CLK-high half then
  // ends the read's select, and cannot move it to column 0 on the way.
  always_latch begin
    if (!CLK) addr = A;
  end

  // CLK high: the falling-edge registers' gate. It passes in the trials,
  // under TRIM_LD and when the read's level changes, so in a run at one
  // level CLK still reaches only the latches.
  always_latch begin
    if (!RST_N)   gate_fall = 1'b1;
    else if (CLK) gate_fall = TRIM_LD || trial || margin_a_next != MARGIN_A_N || margin_b_next != MARGIN_B;
  end

  assign clk_st   = CLK & gate_st;
  assign clk_fall = ~CLK & gate_fall;
  assign WLEN   = CLK & gate_run;
  assign WLCEN  = CLK & gate_cal;
  assign STB    = WLEN | WLCEN;
  assign SELREF_N = 1'b0;  // the reference column stays on DLREF
  assign WLREN_N  = 1'b0;  // the reference row stays on (also in reset)
  assign SEL      = {32{WLEN}} & (32'd1 << addr);
  assign SELCAL   = WLCEN;
  assign HALF_N   = ~HALF;
  assign TRIM_S   = TRIM ^ 5'b10000;
  assign TRIM_SAT = pinned;

endmodule
