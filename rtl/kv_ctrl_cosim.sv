`timescale 1ns / 1ps

// d_cosim maps its one input and one output vector onto these ports in
// order, first name the MSB. Keep every port at most 32 bits wide: the
// Icarus shim hangs on a wider one (doc/notes/d_cosim_wide_port.md).
module kv_ctrl_cosim (
    input  logic [16:0] din,   // CLK RST_N RD A[4:0] TRIM_LD TRIM_IN[4:0] MODE[1:0] DOUT
    output logic [31:0] dsel,  // SEL[31:0]
    output logic [15:0] dctl   // SELCAL SELREF_N WLREN_N WLCEN WLEN STB HALF_N MARGIN_A_N MARGIN_B TRIM_S[4:0] READY TRIM_SAT
);

  kv_ctrl u_ctrl (
      .CLK       (din[16]),
      .RST_N     (din[15]),
      .RD        (din[14]),
      .A         (din[13:9]),
      .TRIM_LD   (din[8]),
      .TRIM_IN   (din[7:3]),
      .MODE      (din[2:1]),
      .DOUT      (din[0]),
      .SEL       (dsel),
      .SELCAL    (dctl[15]),
      .SELREF_N  (dctl[14]),
      .WLREN_N   (dctl[13]),
      .WLCEN     (dctl[12]),
      .WLEN      (dctl[11]),
      .STB       (dctl[10]),
      .HALF_N    (dctl[9]),
      .MARGIN_A_N(dctl[8]),
      .MARGIN_B  (dctl[7]),
      .TRIM_S    (dctl[6:2]),
      .READY     (dctl[1]),
      .TRIM_SAT  (dctl[0])
  );

endmodule
