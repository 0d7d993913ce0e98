// hostim controller bench around the channel model

module ctrl_bench #(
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

  // Limits and design values
  localparam real FullScaleTarget = 1.275e-3;
  localparam real StepLimit = 127.5e-6;
  localparam real ResidueLimit = 0.1;
  localparam real ElectrodeCapacitance = 2.0e-6;
  localparam real CurrentTolerance = 1.0e-6;
  localparam int  WindowClocks = 20000;
  localparam int  PulseClocks = 1000;
  localparam int  Leg2Clocks = 5500;
  localparam int  Leg3Clocks = 9500;
  localparam int  CalibrationClocks = 30;

  // A host input that changes on a falling edge reaches the logic through
  // its synchroniser on the third rising edge after it
  localparam int SyncEdges = 3;

  // Drive the host inputs
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        en = 1'b0;
  logic        stim = 1'b0;
  logic [7:0]  code = 8'd0;
  logic [11:0] split = 12'd0;

  always #500 clk = ~clk;

  ctrl_bench_channel #(
      .UnitCurrent(UnitCurrent),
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

  // Compute the expected currents and the search result
  function automatic real full_scale(input logic [4:0] trim);
    return 255.0 * UnitCurrent * channel.model.trim_share(trim) * MirrorGain;
  endfunction

  function automatic logic [4:0] searched_trim();
    logic [4:0] result;
    result = '0;
    for (int b = 4; b >= 0; b--) begin
      result[b] = 1'b1;
      if (full_scale(result) >= TripCurrent) result[b] = 1'b0;
    end
    return result;
  endfunction

  function automatic int devices_of(input logic [2:0] field);
    case (field)
      3'd0:    return 0;
      3'd1:    return 3;
      3'd2:    return 4;
      3'd3:    return 6;
      3'd4:    return 8;
      3'd5:    return 9;
      3'd6:    return 12;
      default: return -1;
    endcase
  endfunction

  function automatic bit split_ok(input logic [11:0] value);
    int sum;
    sum = 0;
    for (int g = 0; g < 4; g++) begin
      if (devices_of(value[3*g+:3]) < 0) return 1'b0;
      sum += devices_of(value[3*g+:3]);
    end
    return sum == 12;
  endfunction

  // Step the host on falling edges
  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic reach(input int number);
    while (channel.edge_number < number) @(negedge clk);
  endtask

  // Raise and drop STIM, noting the edges that take them
  int act_edge;
  int stop_edge;
  int last_end = -WindowClocks;

  task automatic request_at(input int number);
    reach(number - SyncEdges);
    stim     = 1'b1;
    act_edge = channel.edge_number + SyncEdges;
  endtask

  task automatic request_after_window();
    request_at(last_end + WindowClocks);
  endtask

  task automatic drop_stim();
    stim      = 1'b0;
    stop_edge = channel.edge_number + SyncEdges;
  endtask

  // Assert RST_N between two edges and release it three clocks later
  // The window that a release opens ends as if a pulse had ended on the edge
  // before it.
  int release_edge;

  task automatic reset_pulse();
    #250;
    rst_n = 1'b0;
    #300;
    check(channel.largest_cathode() < SinkFloor, "every cathode current stops within 300 ns of RST_N falling");
    check(channel.dis == 3'b001, "DIS closes leg 1 alone in reset");
    cycles(3);
    rst_n        = 1'b1;
    release_edge = channel.edge_number;
  endtask

  // Wait for READY after EN rises
  task automatic await_ready(input int from_edge, input string what);
    while (!channel.ready && channel.edge_number < from_edge + 3 * CalibrationClocks) @(negedge clk);
    check(channel.ready, $sformatf("READY rises after %s", what));
    check(channel.edge_number - from_edge <= CalibrationClocks,
          $sformatf("calibration after %s takes %0d clocks, limit %0d", what, channel.edge_number - from_edge, CalibrationClocks));
  endtask

  // Compare each cathode with its share of I0
  task automatic check_split(input logic [11:0] value, input real amplitude, input string what);
    real sum;
    real expected;
    sum = 0.0;
    for (int k = 0; k < 4; k++) begin
      expected = amplitude * real'(devices_of(value[3*k+:3])) / 12.0;
      sum += channel.cathode_current[k];
      check(magnitude(channel.cathode_current[k] - expected) <= CurrentTolerance * amplitude,
            $sformatf("%s: cathode %0d sinks %.6g A, expected %.6g A", what, k + 1, channel.cathode_current[k], expected));
    end
    check(magnitude(sum - amplitude) <= CurrentTolerance * amplitude,
          $sformatf("%s: the cathodes sink %.6g A together, expected I0 %.6g A", what, sum, amplitude));
  endtask

  // Check that a request is refused
  task automatic check_refused(input string what);
    int   pulses_before;
    logic [2:0] legs_before;
    pulses_before = channel.pulses;
    legs_before   = channel.dis;
    channel.clear_watch();
    stim     = 1'b1;
    act_edge = channel.edge_number + SyncEdges;
    reach(act_edge + 1);
    check(channel.err, $sformatf("%s: refused with ERR", what));
    check((channel.dis & legs_before) == legs_before, $sformatf("%s: no closed leg opens", what));
    drop_stim();
    reach(stop_edge + 1);
    check(channel.largest_since_clear() < SinkFloor && channel.pulses == pulses_before,
          $sformatf("%s: no cathode current, largest %.3g A", what, channel.largest_since_clear()));
  endtask

  // Check the three legs after a pulse's end, as the electrode sees them
  task automatic check_legs(input int end_edge, input int leg1_edge, input string what);
    check(channel.first_leg_edge == leg1_edge,
          $sformatf("%s: the first leg closes on edge %0d after the end, expected %0d", what, channel.first_leg_edge - end_edge,
                    leg1_edge - end_edge));
    check(channel.legs_edge[1] == leg1_edge,
          $sformatf("%s: leg 1 closes on edge %0d after the end, expected %0d", what, channel.legs_edge[1] - end_edge, leg1_edge - end_edge));
    check(channel.legs_edge[2] == leg1_edge + Leg2Clocks,
          $sformatf("%s: leg 2 closes %0d clocks after leg 1, expected %0d", what, channel.legs_edge[2] - leg1_edge, Leg2Clocks));
    check(channel.legs_edge[3] == leg1_edge + Leg3Clocks,
          $sformatf("%s: leg 3 closes %0d clocks after leg 1, expected %0d", what, channel.legs_edge[3] - leg1_edge, Leg3Clocks));
  endtask

  task automatic check_steps(input string what);
    for (int n = 1; n <= 3; n++)
      check(channel.step_peak[n] <= StepLimit,
            $sformatf("%s: step %0d peaks at %.4g uA, limit %.4g uA", what, n, channel.step_peak[n] * 1.0e6, StepLimit * 1.0e6));
  endtask

  // Run the cases
  initial begin
    int   pulses_before;
    int   end_edge;
    int   count;
    real  amplitude;
    real  previous;
    real  step;
    real  smallest;
    real  charge;
    logic [4:0] trim_before;

    $display("ctrl_bench: unit current %.6g A, trim weights %.4g %.4g %.4g %.4g %.4g, mirror gain %.6g",
             UnitCurrent, TrimWeight0, TrimWeight1, TrimWeight2, TrimWeight3, TrimWeight4, MirrorGain);
    $display("ctrl_bench: dead times %.4g %.4g %.4g s and settling %.4g %.4g %.4g s at codes 1, 16, 255",
             Delay1, Delay16, Delay255, Settle1, Settle16, Settle255);
    $display("ctrl_bench: trip current %.6g A, legs %.5g %.5g %.5g Ohm", TripCurrent, Leg1Resistance, Leg2Resistance,
             Leg3Resistance);

    // Reset and calibrate at power-up
    begin_case("power_up");
    cycles(3);
    check(channel.dis == 3'b001, "DIS closes leg 1 alone in reset");
    check(channel.largest_since_clear() < SinkFloor, "no cathode current in reset");
    rst_n        = 1'b1;
    en           = 1'b1;
    release_edge = channel.edge_number;
    last_end     = release_edge - 1;

    // The logic leaves reset on the second edge after RST_N rises
    await_ready(channel.edge_number + 2, "a reset released with EN high");
    check(!channel.err, "no ERR after the search");
    check(channel.largest_cal > 0.8 * FullScaleTarget, $sformatf("the calibration load carries %.4g A", channel.largest_cal));
    check(channel.largest_since_clear() < SinkFloor, "no cathode current during calibration");
    $display("  untrimmed full scale %s, TRIM %0d", percent(full_scale(5'd16) / FullScaleTarget - 1.0), channel.trim);
    end_case();

    // Refuse STIM in the window of the power-up release
    begin_case("reset_window");
    code  = 8'hFF;
    split = 12'h006;
    check_refused("STIM as READY rises");
    reach(last_end + WindowClocks - 1 - SyncEdges);
    check_refused("STIM on the last edge of the window");
    end_case();

    // Refuse every invalid SPLIT after that window and before any pulse, so that no window bears on it
    begin_case("split_refused");
    code  = 8'hFF;
    count = 0;
    for (int value = 0; value < 4096; value++) begin
      if (split_ok(12'(value))) continue;
      split = 12'(value);
      check_refused($sformatf("SPLIT %03h", value));
      count++;
    end
    $display("  %0d invalid values refused", count);
    end_case();

    // Walk every code through the row and column lines in one pulse
    // A low code takes microseconds to turn on from idle, so each code is judged by
    // the current that the model settles to, and the settling at full scale.
    begin_case("linearity");
    code  = 8'd0;
    split = 12'h006;
    request_after_window();
    reach(act_edge + 2);
    check(!channel.err, "a valid SPLIT clears the refusal");
    check(channel.grp_en != '0 && channel.cathode_current[0] < SinkFloor, "code 0 sinks no current");
    amplitude = full_scale(channel.trim) / 255.0;
    previous  = channel.settled_current(0);
    smallest  = 2.0;
    for (int value = 1; value < 256; value++) begin
      code = 8'(value);
      cycles(1);
      step = (channel.settled_current(0) - previous) / amplitude;
      if (step < smallest) smallest = step;
      check(step > 0.0, $sformatf("code %0d: step of %.4g LSB", value, step));
      check(magnitude(channel.settled_current(0) - value * amplitude) <= CurrentTolerance * 255.0 * amplitude,
            $sformatf("code %0d: %.6g A, expected %.6g A", value, channel.settled_current(0), value * amplitude));
      previous = channel.settled_current(0);
    end
    cycles(5);
    check(magnitude(channel.cathode_current[0] - previous) <= CurrentTolerance * previous,
          $sformatf("full scale settles to %.6g A, expected %.6g A", channel.cathode_current[0], previous));
    check(channel.trim == searched_trim(),
          $sformatf("the search ends at TRIM %0d, the largest code below the trip current is %0d", channel.trim, searched_trim()));
    $display("  smallest step %.6f LSB, trimmed full scale %s", smallest, percent(previous / FullScaleTarget - 1.0));
    drop_stim();
    reach(stop_edge + 1);
    check(channel.sink_stop_edge == stop_edge, "the current stops on the edge that takes the falling STIM");
    last_end = stop_edge;
    end_case();

    // Accept every valid SPLIT, each after the window
    begin_case("split_accepted");
    code  = 8'hFF;
    count = 0;
    for (int value = 0; value < 4096; value++) begin
      if (!split_ok(12'(value))) continue;
      split = 12'(value);
      request_after_window();
      check(act_edge == last_end + WindowClocks, "the request comes on the first edge after the window");
      reach(act_edge + 3);
      check(channel.sink_start_edge == act_edge + 1,
            $sformatf("SPLIT %03h: current starts %0d edges after the accepting edge", value, channel.sink_start_edge - act_edge));
      check(!channel.err, $sformatf("SPLIT %03h: no ERR", value));
      check_split(12'(value), full_scale(channel.trim), $sformatf("SPLIT %03h", value));
      drop_stim();
      reach(stop_edge + 1);
      check(channel.sink_stop_edge == stop_edge, $sformatf("SPLIT %03h: the current stops with STIM", value));
      last_end = stop_edge;
      count++;
      if (count % 10 == 0) $display("  %0d valid values accepted", count);
    end
    $display("  %0d valid values accepted", count);
    end_case();

    // Refuse STIM inside the window
    begin_case("stim_window");
    split = 12'h006;
    request_after_window();
    reach(act_edge + 200);
    drop_stim();
    reach(stop_edge + 1);
    end_edge = stop_edge;
    check(channel.sink_stop_edge == end_edge, "the pulse ends with STIM");
    reach(end_edge + 2);
    check_refused("STIM 5 clocks after the end");
    reach(end_edge + 10000 - SyncEdges);
    check_refused("STIM 10 ms after the end");
    reach(end_edge + WindowClocks - 1 - SyncEdges);
    check_refused("STIM on the last edge of the window");
    last_end = end_edge;
    end_case();

    // Run two pulses on different cathodes back to back
    begin_case("two_pulses");
    code  = 8'hA7;
    split = 12'h006;
    request_after_window();
    reach(act_edge + 3);
    check(channel.sink_start_edge == act_edge + 1, "the current starts one edge after the accepting edge");
    check_split(12'h006, full_scale(channel.trim) * 167.0 / 255.0, "cathode 1 at code A7");
    reach(act_edge + 100);
    drop_stim();
    reach(stop_edge + 1);
    last_end = stop_edge;
    code  = 8'hFF;
    split = 12'h500;
    channel.clear_watch();
    request_after_window();
    reach(act_edge + 3);
    check(channel.sink_start_edge == last_end + WindowClocks + 1, "second pulse accepted on the first edge after the window");
    check_split(12'h500, full_scale(channel.trim), "2I0/3 on cathode 3 and I0/3 on cathode 4");
    reach(act_edge + 50);
    drop_stim();
    reach(stop_edge + 1);
    check(channel.largest_sink[0] < SinkFloor && channel.largest_sink[1] < SinkFloor,
          $sformatf("cathodes 1 and 2 sink nothing in the second pulse, largest %.3g A", channel.largest_sink[0]));
    last_end = stop_edge;
    end_case();

    // Hold STIM for 5 ms
    begin_case("stim_held");
    split = 12'h006;
    pulses_before = channel.pulses;
    request_after_window();
    charge = channel.electrode_voltage[0];
    reach(act_edge + 5000 - SyncEdges);
    drop_stim();
    end_edge = channel.sink_stop_edge;
    check(channel.pulses == pulses_before + 1, "one pulse under a STIM held for 5 ms");
    check(channel.sink_start_edge == act_edge + 1, "the current starts one edge after the accepting edge");
    check(end_edge - channel.sink_start_edge == PulseClocks,
          $sformatf("the current lasts %0d clocks, limit %0d", end_edge - channel.sink_start_edge, PulseClocks));
    amplitude = full_scale(channel.trim);
    charge    = channel.stop_voltage[0] - charge;
    check(magnitude(charge / (amplitude * PulseClocks * 1.0e-6 / ElectrodeCapacitance) - 1.0) < 0.01,
          $sformatf("the pulse leaves %.4g V on the electrode, expected %.4g V", charge, amplitude * PulseClocks * 1.0e-6 / ElectrodeCapacitance));
    reach(end_edge + Leg3Clocks + 100);
    check_legs(end_edge, end_edge + 1, "after the limit");
    check(!channel.err, "no ERR");
    last_end = end_edge;
    end_case();

    // Discharge a 1 ms full-scale pulse on cathode 4 for 20 ms
    begin_case("discharge");
    split = 12'hC00;
    request_after_window();
    channel.clear_watch();
    charge = channel.electrode_voltage[3];
    reach(act_edge + 1 + PulseClocks - SyncEdges);
    drop_stim();
    reach(stop_edge + WindowClocks);
    end_edge = channel.sink_stop_edge;
    check(end_edge == stop_edge, "the pulse ends after 1000 clocks");
    amplitude = full_scale(channel.trim);
    charge    = channel.stop_voltage[3] - charge;
    check(magnitude(charge / (amplitude * PulseClocks * 1.0e-6 / ElectrodeCapacitance) - 1.0) < 0.01,
          $sformatf("the pulse leaves %.4g V on the electrode, expected %.4g V", charge, amplitude * PulseClocks * 1.0e-6 / ElectrodeCapacitance));
    check_legs(end_edge, end_edge + 1, "discharge");
    check_steps("discharge");
    check(channel.electrode_voltage[3] < ResidueLimit,
          $sformatf("%.4g mV left 20 ms after the pulse, limit %.4g mV", channel.electrode_voltage[3] * 1.0e3, ResidueLimit * 1.0e3));
    check(channel.largest_sink[0] < SinkFloor && channel.largest_sink[1] < SinkFloor && channel.largest_sink[2] < SinkFloor,
          "cathodes 1 to 3 sink nothing");
    $display("  %.4g V after the pulse, steps %.4g, %.4g and %.4g uA, %.4g mV at 20 ms", channel.stop_voltage[3],
             channel.step_peak[1] * 1.0e6, channel.step_peak[2] * 1.0e6, channel.step_peak[3] * 1.0e6,
             channel.electrode_voltage[3] * 1.0e3);
    last_end = end_edge;
    end_case();

    // Drop EN during a pulse and raise it again under the held STIM
    begin_case("en_drop_pulse");
    split = 12'h006;
    request_after_window();
    reach(act_edge + 100);
    en = 1'b0;
    end_edge = channel.edge_number + SyncEdges;
    reach(end_edge + 2);
    check(channel.sink_stop_edge == end_edge, "the current stops on the edge that takes the falling EN");
    check(channel.legs_edge[1] == end_edge + 1, "leg 1 closes one clock later");
    check(!channel.ready, "READY falls");
    cycles(5);
    pulses_before = channel.pulses;
    channel.clear_watch();
    en = 1'b1;
    await_ready(channel.edge_number, "EN rises again");
    check(channel.largest_cal > 0.8 * FullScaleTarget, "the calibration load carries the current");
    cycles(10);
    check(channel.largest_since_clear() < SinkFloor && channel.pulses == pulses_before,
          "no cathode current during calibration or under the held STIM");
    drop_stim();
    cycles(SyncEdges + 1);
    last_end = end_edge;
    end_case();

    // Drop EN during calibration
    begin_case("en_drop_calibration");
    channel.clear_watch();
    trim_before = channel.trim;
    en = 1'b0;
    cycles(1);
    en = 1'b1;
    cycles(SyncEdges + 5);
    check(channel.cal && channel.cal_current > 0.8 * FullScaleTarget, "calibration running into the load");
    en = 1'b0;
    end_edge = channel.edge_number + SyncEdges;
    reach(end_edge + 1);
    check(!channel.cal && channel.cal_current < SinkFloor, "the load current stops on the edge that takes the falling EN");
    cycles(3 * CalibrationClocks);
    check(!channel.ready && !channel.cal && channel.largest_since_clear() < SinkFloor, "no READY, no restart and no cathode current");
    en = 1'b1;
    await_ready(channel.edge_number, "EN rises after the abort");
    check(channel.trim == trim_before, $sformatf("the search ends at TRIM %0d again, got %0d", trim_before, channel.trim));
    end_case();

    // Reset during a pulse
    begin_case("reset_in_pulse");
    channel.clear_watch();
    pulses_before = channel.pulses;
    request_after_window();
    reach(act_edge + 300);
    reset_pulse();
    check(channel.legs_closed() == 1, "the electrode sees leg 1 alone");
    reach(release_edge + Leg3Clocks + 100);
    check(channel.legs_edge[2] == release_edge + Leg2Clocks,
          $sformatf("leg 2 closes %0d clocks after RST_N rises, expected %0d", channel.legs_edge[2] - release_edge, Leg2Clocks));
    check(channel.legs_edge[3] == release_edge + Leg3Clocks,
          $sformatf("leg 3 closes %0d clocks after RST_N rises, expected %0d", channel.legs_edge[3] - release_edge, Leg3Clocks));
    check_steps("after the reset");
    check(channel.ready, "EN held through the reset calibrates at release");
    check(channel.pulses == pulses_before + 1, "no pulse under the STIM held through the reset");
    drop_stim();
    cycles(SyncEdges + 1);
    last_end = release_edge - 1;
    end_case();

    // Reset in the discharge window of a 1 ms pulse
    begin_case("reset_in_window");
    channel.clear_watch();
    request_after_window();
    reach(act_edge + 3);
    check(channel.sink_start_edge == act_edge + 1, "the first edge after the window of the last release takes the request");
    reach(act_edge + 1 + PulseClocks - SyncEdges);
    drop_stim();
    reach(stop_edge + Leg2Clocks + 1500);
    end_edge = stop_edge;
    check(channel.legs == 2, "legs 1 and 2 closed 7 ms after the pulse");
    reset_pulse();
    check(channel.legs_closed() == 1, "the electrode sees leg 1 alone");
    reach(release_edge + Leg3Clocks + 100);
    check(channel.legs_edge[2] == release_edge + Leg2Clocks,
          $sformatf("leg 2 closes %0d clocks after RST_N rises, expected %0d", channel.legs_edge[2] - release_edge, Leg2Clocks));
    check(channel.legs_edge[3] == release_edge + Leg3Clocks,
          $sformatf("leg 3 closes %0d clocks after RST_N rises, expected %0d", channel.legs_edge[3] - release_edge, Leg3Clocks));
    check_steps("reset in the window");
    check(channel.ready && !channel.err, "calibrated again");
    last_end = release_edge - 1;
    end_case();

    // Reset within the window, then STIM before the window has passed
    begin_case("reset_window_after_pulse");
    request_after_window();
    reach(act_edge + 100);
    drop_stim();
    reach(stop_edge + 5000);
    end_edge = stop_edge;
    reset_pulse();
    pulses_before = channel.pulses;
    channel.clear_watch();
    request_at(end_edge + 6000);
    reach(act_edge + 3);
    check(channel.ready, "calibrated after the reset");
    check(channel.err, "STIM 6 ms after a pulse's end, behind a reset, refused with ERR");
    check(channel.largest_since_clear() < SinkFloor && channel.pulses == pulses_before,
          $sformatf("no cathode current within 20 ms of the pulse's end, got %.4g A", channel.largest_since_clear()));
    drop_stim();
    reach(stop_edge + 1);
    last_end = channel.pulses == pulses_before ? release_edge - 1 : stop_edge;
    end_case();

    summary("ctrl_bench");
    $finish;
  end

endmodule
