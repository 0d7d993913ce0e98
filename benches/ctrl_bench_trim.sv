// hostim trim search around the channel model at several untrimmed errors

module ctrl_bench_trim #(
    parameter real UnitCurrent,
    parameter real TrimStep,
    parameter real MirrorGain,
    parameter real SettleTime
);

  timeunit 1ns;
  timeprecision 1ps;

  import ctrl_bench_report::*;

  localparam real FullScaleTarget = 1.275e-3;
  localparam int  CalibrationClocks = 30;
  localparam int  WindowClocks = 20000;
  localparam int  SyncEdges = 3;

  // Untrimmed full-scale errors, two of them outside the trim range
  // Each channel takes the measured trim step, gain and settling, and a unit
  // current scaled to its error.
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
    localparam real HalfStep = 0.5 * TrimStep * Untrimmed;
    localparam bit  AboveRange = Untrimmed * (1.0 - 16.0 * TrimStep) > FullScaleTarget;
    localparam bit  BelowRange = Untrimmed * (1.0 + 15.0 * TrimStep) < FullScaleTarget;

    ctrl_bench_channel #(
        .UnitCurrent(Untrimmed / (255.0 * MirrorGain)),
        .TrimStep(TrimStep),
        .MirrorGain(MirrorGain),
        .SettleTime(SettleTime)
    ) channel (
        .*
    );

    // Judge this channel in its turn
    initial begin
      string name;
      real   error;
      wait (turn == i);
      name = $sformatf("search_%s", percent(Errors[i], 1));
      begin_case(name);
      check(channel.ready, "READY after the search");
      if (AboveRange) begin
        check(channel.trim == 5'd0 && channel.err, $sformatf("TRIM %0d, ERR %b, expected 0 and 1", channel.trim, channel.err));
      end else if (BelowRange) begin
        check(channel.trim == 5'd31 && channel.err, $sformatf("TRIM %0d, ERR %b, expected 31 and 1", channel.trim, channel.err));
      end else begin
        error = channel.held_current[0] - FullScaleTarget;
        check(!channel.err, "no ERR inside the trim range");
        check(magnitude(error) <= HalfStep,
              $sformatf("full scale %.6g A at TRIM %0d is %.4g uA from 1.275 mA, half a step is %.4g uA",
                        channel.held_current[0], channel.trim, error * 1.0e6, HalfStep * 1.0e6));
      end
      $display("  TRIM %0d, ERR %b, full scale %.6g A (%s)", channel.trim, channel.err, channel.held_current[0],
               percent(channel.held_current[0] / FullScaleTarget - 1.0));
      end_case();
      turn = i + 1;
    end
  end

  // Calibrate every channel, then run one full-scale pulse on cathode 1
  // The pulse waits out the discharge window that the reset release opens.
  initial begin
    $display("ctrl_bench_trim: trim step %.5g, mirror gain %.6g, settling %.4g s, measured untrimmed error %s",
             TrimStep, MirrorGain, SettleTime, percent(255.0 * UnitCurrent * MirrorGain / FullScaleTarget - 1.0));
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
