// hostim trim search around the channel model at several untrimmed errors

module ctrl_bench_trim #(
    parameter real UnitCurrent,
    parameter real TrimWeight0,
    parameter real TrimWeight1,
    parameter real TrimWeight2,
    parameter real TrimWeight3,
    parameter real TrimWeight4,
    parameter real MirrorGain,
    parameter real Delay1,
    parameter real Delay16,
    parameter real Delay255,
    parameter real Settle1,
    parameter real Settle16,
    parameter real Settle255,
    parameter real TripCurrent,
    parameter real Leg1Resistance,
    parameter real Leg2Resistance,
    parameter real Leg3Resistance
);

  timeunit 1ns;
  timeprecision 1ps;

  import ctrl_bench_report::*;

  localparam real FullScaleTarget = 1.275e-3;
  localparam int  CalibrationClocks = 30;
  localparam int  WindowClocks = 20000;
  localparam int  SyncEdges = 3;

  // Untrimmed full-scale errors, two of them outside the trim range
  // Each channel takes every measured parameter but the unit current, which is
  // scaled to its error.
  localparam int  Channels = 5;
  localparam real Errors[Channels] = '{-0.20, -0.025, 0.0, 0.025, 0.20};

  // Drive the host inputs of every channel together
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        en = 1'b0;
  logic        stim = 1'b0;
  logic [7:0]  code = 8'hFF;
  logic [11:0] split = 12'h006;
  int          turn = -1;

  always #500 clk = ~clk;

  for (genvar i = 0; i < Channels; i++) begin : trial
    localparam real Untrimmed = FullScaleTarget * (1.0 + Errors[i]);
    localparam real Unit = Untrimmed / (255.0 * MirrorGain);

    ctrl_bench_channel #(
        .UnitCurrent(Unit),
        .TrimWeight0(TrimWeight0),
        .TrimWeight1(TrimWeight1),
        .TrimWeight2(TrimWeight2),
        .TrimWeight3(TrimWeight3),
        .TrimWeight4(TrimWeight4),
        .MirrorGain(MirrorGain),
        .Delay1(Delay1),
        .Delay16(Delay16),
        .Delay255(Delay255),
        .Settle1(Settle1),
        .Settle16(Settle16),
        .Settle255(Settle255),
        .TripCurrent(TripCurrent),
        .Leg1Resistance(Leg1Resistance),
        .Leg2Resistance(Leg2Resistance),
        .Leg3Resistance(Leg3Resistance)
    ) channel (
        .*
    );

    // Judge this channel in its turn
    // A search that ends at TRIM 0 or 31 raises ERR, the two outside the range among them.
    initial begin
      string      name;
      logic [4:0] expected;
      real        settled;
      wait (turn == i);
      name = $sformatf("search_%s", percent(Errors[i], 1));
      begin_case(name);

      // Run the search on the model's trim law, MSB first
      expected = '0;
      for (int b = 4; b >= 0; b--) begin
        expected[b] = 1'b1;
        if (255.0 * Unit * channel.model.trim_share(expected) * MirrorGain >= TripCurrent) expected[b] = 1'b0;
      end
      settled  = 255.0 * Unit * channel.model.trim_share(channel.trim) * MirrorGain;
      check(channel.ready, "READY after the search");
      check(channel.trim == expected,
            $sformatf("TRIM %0d, the largest code below the trip current is %0d", channel.trim, expected));
      check(channel.err == (expected == 5'd0 || expected == 5'd31),
            $sformatf("ERR %b at TRIM %0d", channel.err, channel.trim));
      check(magnitude(channel.held_current[0] - settled) <= 1.0e-6 * settled,
            $sformatf("full scale %.6g A in the pulse, %.6g A at TRIM %0d", channel.held_current[0], settled, channel.trim));
      if (Errors[i] > 0.1 || Errors[i] < -0.1)
        check(expected == (Errors[i] > 0.0 ? 5'd0 : 5'd31), $sformatf("TRIM %0d is not at the end of the range", expected));
      $display("  TRIM %0d, ERR %b, full scale %.6g A (%s)", channel.trim, channel.err, channel.held_current[0],
               percent(channel.held_current[0] / FullScaleTarget - 1.0));
      end_case();
      turn = i + 1;
    end
  end

  // Calibrate every channel, then run one full-scale pulse on cathode 1
  // The pulse waits out the discharge window that the reset release opens.
  initial begin
    $display("ctrl_bench_trim: mirror gain %.6g, trip current %.6g A, measured untrimmed error %s",
             MirrorGain, TripCurrent, percent(255.0 * UnitCurrent * MirrorGain / FullScaleTarget - 1.0));
    begin_case("searches");
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    en    = 1'b1;
    repeat (WindowClocks) @(negedge clk);
    stim = 1'b1;
    repeat (SyncEdges + 10) @(negedge clk);
    stim = 1'b0;
    repeat (SyncEdges + 2) @(negedge clk);
    end_case();
    turn = 0;
    wait (turn == Channels);
    summary("ctrl_bench_trim");
    $finish;
  end

endmodule
