`timescale 1ns / 1ps

// kavrel_model: real-number model of the Kavrel read channel's analog part
// (everything but rtl/kv_ctrl.sv), driven by the logic's outputs.
//
//   dI      = Icell - Iref - Ios + Itrim + Imargin       signed, cell side
//   Itrim   = STEP (TRIM_S + 1/2) - HALF IHALF           5-bit DAC, half unit
//   Imargin = (STEP/2) (2 n - 20)                        n of the 20 margin units on SAIN
//   dV      = A_PRE dI R (1 - exp(-(t_sa - t_eq) / (R C)))
//   t_latch = t_0 + tau ln(V_1 / min(|dV|, V_1))         the preamp limits at V_1
//   t_acc   = t_stb + t_sa + t_latch                     from CLK's rise
//   DOUT    = (dV > 0) once t_acc has passed; wrong where the sign of dV is
//
// t_stb is CLK's rise at the pin to STB at the timer (the logic's bridges
// and kit buffer); here the logic's STB rises with CLK, and the timer's
// strobe is that STB t_stb later. SAEN fires t_sa after the timer's strobe
// rises if the strobe is still high, and falls t_saf after it falls.
// The parameters are one corner's, fitted by the model bench from the block
// benches at that corner (benches/model/; the defaults are tt's). Cell
// currents are the addressed cells' (the bench sets them for each read);
// the offset Ios is the channel's input-referred offset, a sample's draw.
// A decision that comes after the timer has reset the latch is lost, and
// DOUT keeps its last value.

module kavrel_model #(
    parameter real T_STB_NS   = 0.45,   // CLK rise to STB at the timer
    parameter real T_EQ_NS    = 5.74,   // STB rise to EQ release (at the equaliser's gate)
    parameter real T_SA_NS    = 11.56,  // STB rise to SAEN
    parameter real T_SAF_NS   = 0.09,   // STB fall to SAEN fall (latch reset)
    parameter real C_SAIN_FF  = 144.0,  // sense node capacitance
    parameter real R_SAIN_KOHM = 1090.0, // sense node transresistance
    parameter real A_PRE      = 8.27,   // preamplifier gain
    parameter real T0_NS      = 0.457,  // latch delay at |dV| >= V_1
    parameter real TAU_NS     = 0.051,  // latch regeneration time constant
    parameter real STEP_UA    = 0.253,  // trim step, cell side minus reference side
    parameter real HALF_UA    = 0.126,  // half-step unit on the reference side
    parameter real V1_V       = 0.48    // preamp output beyond which the latch is no faster
) (
    // from the logic
    input  logic        STB,
    input  logic        WLEN,
    input  logic        WLCEN,
    input  logic [31:0] SEL,
    input  logic        SELCAL,
    input  logic        SELREF_N,
    input  logic        WLREN_N,
    input  logic        HALF_N,
    input  logic        MARGIN_A_N,
    input  logic        MARGIN_B,
    input  logic [4:0]  TRIM_S,
    // the array and the channel's own draw
    input  real         icell_ua,   // the addressed array cell
    input  real         ical_ua,    // the calibration cell
    input  real         iref_ua,    // the reference cell
    input  real         ios_ua,     // input-referred offset, cell side
    // to the logic
    output logic        DOUT,
    // bit lines: on DL (read switch) or on the hold line DLH (hold switch)
    output logic [31:0] BL_ON_DL,
    output logic [31:0] BL_ON_DLH,
    // the last read
    output real         di_ua,      // dI at SAEN
    output real         dv_v,       // dV at the latch
    output real         t_acc_ns    // STB rise to DOUT
);

  // column switches: kv_ls drives each read switch and its hold switch in
  // opposite phase, so a line is always on exactly one of DL and DLH
  assign BL_ON_DL  = SEL;
  assign BL_ON_DLH = ~SEL;

  function automatic real itrim_ua(input logic [4:0] code, input logic half);
    return STEP_UA * ($itor($signed(code)) + 0.5) - (half ? HALF_UA : 0.0);
  endfunction

  // margin: group A of 10 units on SAIN unless MARGIN_A_N, group B of 10 on
  // SAIN while MARGIN_B. n is 10 in a read, 20 in program-verify (trip 10
  // steps below the reference) and 0 in erase-verify (10 steps above it).
  function automatic real imargin_ua(input logic a_n, input logic b);
    int n;
    n = (a_n ? 0 : 10) + (b ? 10 : 0);
    return STEP_UA / 2.0 * (2 * n - 20);
  endfunction

  // current on DL at SAEN: every array line on DL whose row is up, and the
  // calibration line with its row
  function automatic real idl_ua();
    real i;
    i = 0.0;
    for (int k = 0; k < 32; k++) if (SEL[k] && WLEN) i += icell_ua;
    if (SELCAL && WLCEN) i += ical_ua;
    return i;
  endfunction

  function automatic real t_latch_ns(input real dv);
    real mag;
    mag = (dv < 0.0) ? -dv : dv;
    return T0_NS + TAU_NS * $ln(V1_V / (mag < V1_V ? mag : V1_V));
  endfunction

  real  tau_sain_ns;
  real  t_dec;
  logic dout_next;

  initial begin
    DOUT     = 1'b0;
    di_ua    = 0.0;
    dv_v     = 0.0;
    t_acc_ns = 0.0;
    tau_sain_ns = R_SAIN_KOHM * C_SAIN_FF * 1e-3;  // kOhm fF -> ns
  end

  // the timer's strobe: the logic's STB, t_stb later
  logic stb_t = 1'b0;
  always @(STB) stb_t <= #(T_STB_NS) STB;

  // a read: SAEN t_sa after the timer's strobe rises, if it is still high;
  // the decision lands t_latch later unless SAEN falls first (t_saf after
  // the strobe falls), which resets the latch and leaves DOUT as it was
  always @(posedge stb_t) begin
    #(T_SA_NS);
    if (stb_t === 1'b1) begin
      di_ua = idl_ua() - ((!SELREF_N && !WLREN_N) ? iref_ua : 0.0) - ios_ua
              + itrim_ua(TRIM_S, !HALF_N) + imargin_ua(MARGIN_A_N, MARGIN_B);
      dv_v  = A_PRE * di_ua * 1e-6 * R_SAIN_KOHM * 1e3
              * (1.0 - $exp(-(T_SA_NS - T_EQ_NS) / tau_sain_ns));
      dout_next = (dv_v > 0.0);
      t_dec     = (dv_v == 0.0) ? 1.0e6 : t_latch_ns(dv_v);
      t_acc_ns  = T_STB_NS + T_SA_NS + t_dec;
      fork
        begin
          #(t_dec);
          DOUT = dout_next;
        end
        begin
          wait (stb_t !== 1'b1);
          #(T_SAF_NS);
        end
      join_any
      disable fork;
    end
  end

endmodule
