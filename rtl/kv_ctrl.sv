// kv_ctrl: control logic of the Kavrel read channel.
//
// One clock, CLK (25 MHz). Its rising edge is the read strobe; the logic
// samples RD and TRIM_LD there, and takes A through a latch that is open
// while CLK is low. DOUT is sampled, and TRIM and HALF change, on the
// falling edge, so that the trim DAC settles in the idle half.
//
// Modes
//   reset (RST_N low, asynchronous): TRIM = 10000, HALF on, every bit line
//     on the hold line, reference row on, no strobe.
//   calibration: from the rising edge that samples RST_N high, reads of the
//     calibration column: cycle 1 settles, cycles 2-6 are the five SAR
//     trials (MSB first, HALF on), cycle 7 settles the final code; READY
//     rises at the end of cycle 7.
//   run: a cycle with RD high at its rising edge is a read of column A; a
//     cycle with RD low is standby.
// Every read, calibration reads included, is one switch event: the
// addressed column's read switch closes (and its hold switch opens) for
// the CLK-high half and reopens at CLK's fall, so between reads and in
// standby every bit line sits on the hold line and DL carries none.
// TRIM_LD (test port) loads TRIM_IN on each falling edge while it is high
// and, sampled high at a rising edge, ends calibration at once.
//
// Strobes: STB = CLK gated by a latch that is open while CLK is low (an
// integrated clock gate), so STB is high for the CLK-high half of a read.
// WLEN (array row), WLCEN (calibration row) and the selects are STB split
// by mode and address.
//
// Every output is 0 in reset (and before the first evaluation), so the
// channel's all-zero state is its reset state: the reference select and
// row enable and HALF leave active low (SELREF_N, WLREN_N, HALF_N), and the
// trim code leaves as its two's-complement offset from mid-scale,
// TRIM_S = TRIM - 16 (the reset code 10000 is TRIM_S = 00000). The top
// (cells/kavrel.spice) restores the polarity in the kit cells after the
// logic.

`timescale 1ns / 1ps

module kv_ctrl (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        RD,
    input  logic [4:0]  A,
    input  logic        TRIM_LD,
    input  logic [4:0]  TRIM_IN,
    input  logic        DOUT,       // 1: the cell side draws more than the reference side
    output logic [31:0] SEL,        // read switches: the addressed one while a read's CLK is high
    output logic        SELCAL,     // calibration column's read switch, in calibration reads
    output logic        SELREF_N,   // reference column switch, active low
    output logic        WLREN_N,    // reference row enable, active low
    output logic        WLCEN,      // calibration row strobe
    output logic        WLEN,       // array row strobe
    output logic        STB,        // sense strobe (to the timer)
    output logic        HALF_N,     // half-step unit on the reference side during trials, active low
    output logic [4:0]  TRIM_S,     // trim code TRIM - 16, two's complement
    output logic        READY       // calibration done
);

  typedef enum logic [1:0] {
    M_RESET = 2'd0,
    M_CAL   = 2'd1,
    M_RUN   = 2'd2
  } mode_t;

  mode_t      mode;
  logic [4:0]  TRIM;       // trim DAC code
  logic        HALF;       // half-step unit on during the trials
  logic [2:0] cyc;        // calibration cycle, 1..7
  logic       cal_done;   // this rising edge ends calibration
  logic       read_next;  // the coming rising edge starts a strobed cycle
  logic       read_cal;   // the coming rising edge starts a trial or settle read
  logic       gate_run;   // clock-gate latch: array read
  logic       gate_cal;   // clock-gate latch: calibration read
  logic [4:0] addr;       // column address, latched while CLK is low

  // The edge that ends cycle 7, or a load request, ends calibration.
  assign cal_done  = (mode == M_CAL) && (cyc == 3'd7 || TRIM_LD);
  // Calibration reads: cycles 1-6 (the settle cycle and five trials).
  assign read_cal  = (mode == M_RESET && !TRIM_LD) || (mode == M_CAL && cyc < 3'd6 && !TRIM_LD);
  assign read_next = read_cal || ((mode == M_RUN || cal_done || (mode == M_RESET && TRIM_LD)) && RD);

  // Rising edge: mode and cycle count.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      mode  <= M_RESET;
      cyc   <= 3'd0;
      READY <= 1'b0;
    end else if (read_cal) begin
      mode <= M_CAL;
      cyc  <= cyc + 3'd1;
    end else if (mode == M_CAL && !cal_done) begin
      cyc <= cyc + 3'd1;  // cycle 7: the final code settles, no read
    end else begin
      mode  <= M_RUN;
      READY <= 1'b1;
    end
  end

  // Falling edge: SAR decision and trim update.
  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      TRIM <= 5'b10000;
      HALF <= 1'b1;
    end else if (TRIM_LD) begin
      TRIM <= TRIM_IN;
      HALF <= 1'b0;
    end else if (mode == M_CAL && cyc >= 3'd2 && cyc <= 3'd6) begin
      // trial of bit (6 - cyc): keep it only if the cell side stayed below
      // the reference side (DOUT low); then try the next lower bit.
      case (cyc)
        3'd2: TRIM <= {~DOUT & TRIM[4], 1'b1, TRIM[2:0]};
        3'd3: TRIM <= {TRIM[4], ~DOUT & TRIM[3], 1'b1, TRIM[1:0]};
        3'd4: TRIM <= {TRIM[4:3], ~DOUT & TRIM[2], 1'b1, TRIM[0]};
        3'd5: TRIM <= {TRIM[4:2], ~DOUT & TRIM[1], 1'b1};
        default: begin
          TRIM <= {TRIM[4:1], ~DOUT & TRIM[0]};
          HALF <= 1'b0;  // the final code stands without the half unit
        end
      endcase
    end
  end

  // Integrated clock gates: each enable passes while CLK is low and holds
  // through the CLK-high half, so the strobes have no glitch.
  // Reset clears them, so that no strobe is unknown in reset.
  always_latch begin
    if (!RST_N) begin
      gate_run = 1'b0;
      gate_cal = 1'b0;
      addr     = 5'd0;
    end else if (!CLK) begin
      gate_run = read_next && !read_cal;
      gate_cal = read_cal;
      addr     = A;
    end
  end

  assign WLEN   = CLK & gate_run;
  assign WLCEN  = CLK & gate_cal;
  assign STB    = WLEN | WLCEN;
  assign SELREF_N = 1'b0;  // the reference column stays on DLREF
  assign WLREN_N  = 1'b0;  // the reference row stays on (also in reset)
  assign SEL      = {32{WLEN}} & (32'd1 << addr);
  assign SELCAL   = WLCEN;
  assign HALF_N   = ~HALF;
  assign TRIM_S   = TRIM ^ 5'b10000;

endmodule
