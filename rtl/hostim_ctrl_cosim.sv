// hostim controller for d_cosim

// Map the bits, d_cosim node lists from the highest bit down
//   din[0]       clk         dout[15:0]   rt
//   din[1]       rst_n       dout[30:16]  ct
//   din[2]       en          dout[35:31]  trim
//   din[3]       stim        dout[36]     cal
//   din[11:4]    code        dout[37]     cmp_en
//   din[23:12]   split       dout[85:38]  grp_en
//   din[24]      cmp         dout[88:86]  dis
//                            dout[89]     ready
//                            dout[90]     err
//
// The ngspice shim for Verilator takes ports of at most 32 bits, so dout
// leaves as dout_high (dout[90:64]), dout_middle (dout[63:32]) and dout_low
// (dout[31:0]). Ports of 17 to 32 bits keep their declaration order in the
// generated header, so the output node list is still dout[90] down to dout[0].
//
// Every flop starts at zero in the compiled model, dis and trim included:
// hold rst_n low across a rising clk before the outputs mean anything.
module hostim_ctrl_cosim (
    input  logic [24:0] din,
    output logic [26:0] dout_high,
    output logic [31:0] dout_middle,
    output logic [31:0] dout_low
);

  logic [90:0] dout;

  // Wrap the controller with a window of 32 clocks
  // A reset opens the 20 ms discharge window, and a whole-channel transient
  // cannot run 20,000 idle clocks. 32 clocks let a pulse follow the power-up
  // calibration (28 to 29 clocks) as in the channel bench. ctrl_bench and the
  // Icarus tests time the full window on the controller as built.
  hostim_ctrl #(
      .WindowClocks(32)
  ) ctrl (
      .clk   (din[0]),
      .rst_n (din[1]),
      .en    (din[2]),
      .stim  (din[3]),
      .code  (din[11:4]),
      .split (din[23:12]),
      .cmp   (din[24]),
      .rt    (dout[15:0]),
      .ct    (dout[30:16]),
      .trim  (dout[35:31]),
      .cal   (dout[36]),
      .cmp_en(dout[37]),
      .grp_en(dout[85:38]),
      .dis   (dout[88:86]),
      .ready (dout[89]),
      .err   (dout[90])
  );

  // Split the output vector
  assign dout_high   = dout[90:64];
  assign dout_middle = dout[63:32];
  assign dout_low    = dout[31:0];

endmodule
