// kv_ctrl_cosim: kv_ctrl in the form that ngspice's d_cosim (Icarus)
// instance in cells/kavrel.spice expects: the instance has one input vector
// and one output vector, which d_cosim maps onto this module's ports in
// order, first name = MSB. No port is wider than 32 bits: ngspice's Icarus
// shim hangs on a wider one (doc/notes/d_cosim_wide_port.md), so the 46
// outputs are two ports.

`timescale 1ns / 1ps

module kv_ctrl_cosim (
    input  logic [14:0] din,   // CLK RST_N RD A[4:0] TRIM_LD TRIM_IN[4:0] DOUT
    output logic [31:0] dsel,  // SEL[31:0]
    output logic [13:0] dctl   // SELCAL SELREF_N WLREN_N WLCEN WLEN STB HALF_N TRIM_S[4:0] READY TRIM_SAT
);

  kv_ctrl u_ctrl (
      .CLK     (din[14]),
      .RST_N   (din[13]),
      .RD      (din[12]),
      .A       (din[11:7]),
      .TRIM_LD (din[6]),
      .TRIM_IN (din[5:1]),
      .DOUT    (din[0]),
      .SEL     (dsel),
      .SELCAL  (dctl[13]),
      .SELREF_N(dctl[12]),
      .WLREN_N (dctl[11]),
      .WLCEN   (dctl[10]),
      .WLEN    (dctl[9]),
      .STB     (dctl[8]),
      .HALF_N  (dctl[7]),
      .TRIM_S  (dctl[6:2]),
      .READY   (dctl[1]),
      .TRIM_SAT(dctl[0])
  );

endmodule
