// hostim controller bench

`timescale 1ns / 1ps

module hostim_ctrl_tb;

  // Drive the host inputs
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        en = 1'b0;
  logic        stim = 1'b0;
  logic [7:0]  code = 8'd0;
  logic [11:0] split = 12'd0;
  logic        cmp;

  // Watch the controller outputs
  logic [15:0] rt;
  logic [14:0] ct;
  logic [4:0]  trim;
  logic        cal;
  logic        cmp_en;
  logic [47:0] grp_en;
  logic [2:0]  dis;
  logic        ready;
  logic        err;

  // Place the controller
  hostim_ctrl dut (.*);

  // Run the 1 MHz clock
  always #500 clk = ~clk;

  // EN, STIM and CMP reach the logic two clocks after an edge samples them,
  // and the logic leaves reset on the second edge after RST_N rises
  localparam int SyncClocks  = 2;
  localparam int ResetClocks = 2;

  // Model the comparator
  // The current counts as too low while the trim is below the target, and
  // only while every unit flows into the calibration load.
  int cmp_target = 19;

  assign cmp = cal && cmp_en && (&rt) && (&ct) && (int'(trim) < cmp_target);

  // Compute the references
  function automatic int devices_of(input logic [2:0] field);
    case (field)
      3'd0:    return 0;
      3'd1:    return 3;
      3'd2:    return 4;
      3'd3:    return 6;
      3'd4:    return 8;
      3'd5:    return 9;
      3'd6:    return 12;
      default: return -100;
    endcase
  endfunction

  // Judge a split
  function automatic bit split_ok(input logic [11:0] value);
    int sum = 0;
    for (int g = 0; g < 4; g++) sum += devices_of(value[3*g +: 3]);
    return sum == 12;
  endfunction

  // Expand a split into groups
  function automatic logic [47:0] groups_of(input logic [11:0] value);
    logic [47:0] lines = '0;
    for (int g = 0; g < 4; g++)
      for (int n = 0; n < devices_of(value[3*g +: 3]); n++) lines[12*g + n] = 1'b1;
    return lines;
  endfunction

  // Judge a group pattern
  function automatic bit groups_valid(input logic [47:0] lines);
    int sum = 0;
    for (int g = 0; g < 4; g++) begin
      logic [11:0] group = lines[12*g +: 12];
      int count = $countones(group);
      if (group != 12'((1 << count) - 1)) return 1'b0;
      if (count == 1 || count == 2 || count == 5 || count == 7 || count > 9 && count < 12)
        return 1'b0;
      sum += count;
    end
    return sum == 12;
  endfunction

  // Expand a code into lines
  function automatic logic [15:0] rows_of(input logic [7:0] value);
    logic [15:0] lines;
    for (int i = 0; i < 16; i++) lines[i] = (i <= value[7:4]);
    return lines;
  endfunction

  function automatic logic [14:0] columns_of(input logic [7:0] value);
    logic [14:0] lines;
    for (int j = 0; j < 15; j++) lines[j] = (j < value[3:0]);
    return lines;
  endfunction

  // Record output events by clock edge
  // The monitor runs 1 ns after each rising clk and numbers that edge; the
  // host side changes its inputs on falling edges.
  int          cycle = 0;
  int          dis_fall_cycle = -1;
  int          load_cycle = -1;
  int          clear_cycle = -1;
  int          rt_clear_cycle = -1;
  int          cal_cycle = -1;
  int          ready_cycle = -1;
  int          err_cycle = -1;
  int          leg_cycle[3] = '{-1, -1, -1};
  int          load_count = 0;
  int          hazard_count = 0;
  logic [47:0] loaded_groups = '0;
  logic [2:0]  last_dis = 3'b001;
  logic [47:0] last_groups = '0;
  logic        last_lines = 1'b0;
  logic        lines_at_load = 1'b0;
  logic        last_cal = 1'b0;
  logic        last_ready = 1'b0;
  logic        last_err = 1'b0;

  // Report a hazard
  function automatic void hazard(input string message);
    hazard_count++;
    if (hazard_count <= 10) $display("  hazard at clock %0d: %s", cycle, message);
  endfunction

  // Watch every edge
  always @(posedge clk) begin
    #1;
    cycle = cycle + 1;

    // Note edges
    if (last_dis != 3'b000 && dis == 3'b000) dis_fall_cycle = cycle;
    for (int leg = 0; leg < 3; leg++)
      if (!last_dis[leg] && dis[leg]) leg_cycle[leg] = cycle;
    if (last_groups == '0 && grp_en != '0) begin
      load_cycle    = cycle;
      loaded_groups = grp_en;
      lines_at_load = (rt == rows_of(code) && ct == columns_of(code));
      load_count++;
    end
    if (last_groups != '0 && grp_en == '0) clear_cycle = cycle;
    if (last_lines && rt == '0 && ct == '0) rt_clear_cycle = cycle;
    if (!last_cal && cal) cal_cycle = cycle;
    if (!last_ready && ready) ready_cycle = cycle;
    if (!last_err && err) err_cycle = cycle;

    // Count hazards
    if (grp_en != '0 && dis != 3'b000) hazard("group enabled with a discharge leg closed");
    if (cal && grp_en != '0) hazard("group enabled during calibration");
    if (grp_en != '0 && !groups_valid(grp_en)) hazard("invalid group pattern");
    if (grp_en != '0 && (rt != rows_of(code) && rt != '0)) hazard("rows do not follow the code");

    // Keep this edge
    last_dis    = dis;
    last_groups = grp_en;
    last_lines  = (rt != '0 || ct != '0);
    last_cal    = cal;
    last_ready  = ready;
    last_err    = err;
  end

  // Report cases
  int    passed = 0;
  int    failed = 0;
  int    case_errors = 0;
  string case_name;

  task automatic begin_case(input string name);
    case_name   = name;
    case_errors = 0;
    $display("case %s: running at clock %0d", name, cycle);
  endtask

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      case_errors++;
      $display("  check failed at clock %0d: %s", cycle, message);
    end
  endtask

  task automatic end_case;
    if (case_errors == 0) begin
      passed++;
      $display("PASS %s", case_name);
    end else begin
      failed++;
      $display("FAIL %s (%0d checks)", case_name, case_errors);
    end
  endtask

  // Step the host side on falling edges
  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  // Wait until the next edge is a given one
  task automatic until_edge(input int edge_number);
    while (cycle < edge_number - 1) @(negedge clk);
  endtask

  // Wait until the next host change acts on a given edge
  task automatic until_sync_edge(input int edge_number);
    until_edge(edge_number - SyncClocks);
  endtask

  // Raise and drop STIM, noting the edges that act on them
  int stim_edge;
  int stim_low_edge;

  task automatic raise_stim;
    stim      = 1'b1;
    stim_edge = cycle + 1 + SyncClocks;
  endtask

  task automatic drop_stim;
    stim          = 1'b0;
    stim_low_edge = cycle + 1 + SyncClocks;
  endtask

  // Calibrate from a falling and rising EN
  int   calibration_clocks;
  logic err_at_start;

  task automatic calibrate(input int target);
    int start;

    // Toggle EN
    cmp_target = target;
    en = 1'b0;
    cycles(1);
    en    = 1'b1;
    start = cycle + 1;

    // Check the first two edges after the synchroniser
    cycles(SyncClocks);
    check(!cal, "no cal before EN is through the synchroniser");
    cycles(1);
    check(cal && cmp_en && cal_cycle == start + SyncClocks, "cal and cmp_en set on the synchronised EN");
    check(rt == '0 && ct == '0, "lines still off with cal");
    check(grp_en == '0, "no group during calibration");
    err_at_start = err;
    cycles(1);
    check(rt == 16'hFFFF && ct == 15'h7FFF, "all lines on one clock after cal");
    check(trim == 5'd16, "first trial is 16");

    // Wait for ready
    for (int i = 0; i < 40 && !ready; i++) cycles(1);
    calibration_clocks = ready_cycle - start;
    check(ready, "ready raised");
    check(!cal && !cmp_en && rt == '0 && ct == '0, "calibration outputs released");
  endtask

  // Check the start of a pulse
  task automatic check_pulse_start(input logic [11:0] value);
    check(dis_fall_cycle == stim_edge, "dis falls on the accepting edge");
    check(load_cycle == stim_edge + 1, "groups load one clock later");
    check(lines_at_load, "lines hold the code when the groups load");
    check(loaded_groups == groups_of(value), $sformatf("groups %h for split %h", loaded_groups, value));
  endtask

  // Check the end of a pulse
  task automatic check_pulse_end(input int end_edge);
    check(clear_cycle == end_edge, $sformatf("groups clear on edge %0d, got %0d", end_edge, clear_cycle));
    if (en)
      check(rt_clear_cycle != end_edge && rt == rows_of(code) && ct == columns_of(code), "lines keep the code after the groups clear");
    else
      check(rt_clear_cycle == end_edge, "lines clear with the groups");
    check(leg_cycle[0] == end_edge + 1, "leg 1 one clock after the clear");
  endtask

  // Run a short pulse
  task automatic simple_pulse(input logic [11:0] value, input int length);
    split = value;
    raise_stim();
    cycles(length);
    drop_stim();
    cycles(2 + SyncClocks);
  endtask

  // List invalid splits: a code of 7, more and fewer than 12 devices
  logic [11:0] invalid_splits[4] = '{12'h007, 12'h00E, 12'h001, 12'hE00};

  // Run the cases
  initial begin
    int count;
    int loads_before;
    int end_edge;
    int release_edge;
    int first_edge;

    $display("hostim_ctrl bench starting");

    // Check the reset values
    begin_case("reset_values");
    cycles(3);
    check(rt == '0 && ct == '0 && grp_en == '0, "lines and groups off");
    check(!cal && !cmp_en && !ready && !err, "flags off");
    check(dis == 3'b001, "leg 1 only");
    check(trim == 5'd16, "trim 16");

    // Release with EN already high
    rst_n = 1'b1;
    en    = 1'b1;
    release_edge = cycle;
    cycles(40);
    check(cal_cycle >= 0 && ready, "EN held through the reset calibrates at release");
    end_case();

    // Refuse STIM in the window that the reset release opens
    // The window ends as if a pulse had ended on the edge before the release.
    begin_case("reset_window");
    loads_before = load_count;
    code  = 8'h20;
    split = 12'h006;
    raise_stim();
    cycles(2 + SyncClocks);
    check(err && grp_en == '0 && dis == 3'b001, "refused after READY inside the window");
    drop_stim();
    cycles(2 + SyncClocks);

    // Request at the last refused edge, then right after
    until_sync_edge(release_edge + 19998);
    raise_stim();
    cycles(1);
    drop_stim();
    cycles(1);
    raise_stim();
    cycles(SyncClocks);
    check(err && load_count == loads_before, "refused 19998 clocks after the release");
    cycles(2);
    check(!err && load_count == loads_before + 1 && load_cycle == release_edge + 20001,
          $sformatf("accepted 20000 clocks after the release, current from clock %0d", load_cycle - release_edge));
    drop_stim();
    cycles(2 + SyncClocks);
    end_edge = stim_low_edge;
    end_case();

    // Check the search at both ends
    begin_case("calibration_range");
    calibrate(0);
    check(trim == 5'd0 && err, "trim 0 raises err");
    calibrate(40);
    check(!err_at_start, "err clears when the next calibration starts");
    check(trim == 5'd31 && err, "trim 31 raises err");
    end_case();

    // Hold a range error through requests
    begin_case("range_error");
    calibrate(0);
    check(err, "trim 0 raises err");

    // Refuse an invalid split
    split = 12'h007;
    raise_stim();
    cycles(1 + SyncClocks);
    check(err && grp_en == '0 && dis == 3'b001, "split 007 refused");
    drop_stim();
    cycles(1 + SyncClocks);

    // Accept a pulse under the range error
    until_edge(end_edge + 20000);
    loads_before = load_count;
    code = 8'h20;
    simple_pulse(12'h006, 10);
    check(load_count == loads_before + 1, "pulse accepted with trim 0");
    check(err, "an accepted request leaves the range error");
    end_edge = stim_low_edge;

    // Clear it with the next calibration
    until_edge(end_edge + 20000);
    calibrate(19);
    check(!err_at_start, "err clears when the calibration starts");
    check(trim == 5'd18 && !err, "no err after a search inside the range");
    end_case();

    // Check the calibration result and time
    begin_case("calibration");
    calibrate(19);
    $display("  trim %0d after %0d clocks", trim, calibration_clocks);
    check(trim == 5'd18, "largest trim below the target");
    check(!err, "no err");
    check(calibration_clocks < 30, "under 30 clocks");
    end_case();

    // Keep a refusal through the next calibration start
    begin_case("refusal_err");
    split = 12'h00E;
    raise_stim();
    cycles(1 + SyncClocks);
    check(err, "split 00E refused");
    drop_stim();
    cycles(1 + SyncClocks);
    calibrate(19);
    check(err_at_start, "a refusal stays through the calibration start");
    check(!err && trim == 5'd18, "the search result replaces it");
    end_case();

    // Run two pulses on different cathodes
    begin_case("two_pulses");

    // Start on cathode 1 right after calibration
    loads_before = load_count;
    code  = 8'hA7;
    split = 12'h006;
    raise_stim();
    first_edge = cycle + 1;
    cycles(2 + SyncClocks);
    check_pulse_start(12'h006);
    check(load_cycle == first_edge + 1 + SyncClocks, "current three edges after the first edge with STIM high");
    check(rt == rows_of(8'hA7) && ct == columns_of(8'hA7), "lines follow code A7");
    check(!err, "accepted right after calibration");

    // Change the code mid-pulse
    cycles(100);
    code = 8'h3C;
    cycles(2);
    check(rt == rows_of(8'h3C) && ct == columns_of(8'h3C), "lines follow code 3C");

    // End the first pulse
    cycles(98);
    drop_stim();
    cycles(2 + SyncClocks);
    check_pulse_end(stim_low_edge);
    check(grp_en == '0, "cathode 1 group clear after the pulse");
    end_edge = stim_low_edge;

    // Start on cathodes 3 and 4
    until_sync_edge(end_edge + 20000);
    code  = 8'hFF;
    split = 12'h500;
    raise_stim();
    cycles(1 + SyncClocks);
    check(grp_en == '0 && dis == 3'b000, "no group while the legs open");

    // Change SPLIT between the check and the load
    split = 12'h036;
    cycles(1);
    check_pulse_start(12'h500);
    check(grp_en[11:0] == '0, "nothing on cathode 1");
    check(rt == 16'hFFFF && ct == 15'h7FFF, "lines follow code FF");

    // End it and time the legs
    cycles(50);
    drop_stim();
    cycles(2 + SyncClocks);
    check_pulse_end(stim_low_edge);
    end_edge = stim_low_edge;
    cycles(9600);
    check(leg_cycle[1] == end_edge + 1 + 5500, "leg 2 5500 clocks after leg 1");
    check(leg_cycle[2] == end_edge + 1 + 9500, "leg 3 9500 clocks after leg 1");
    check(load_count == loads_before + 2, "two pulses");
    end_case();

    // Refuse invalid splits
    begin_case("invalid_split");
    until_edge(end_edge + 20000);
    loads_before = load_count;
    foreach (invalid_splits[i]) begin
      split = invalid_splits[i];
      raise_stim();
      cycles(3 + SyncClocks);
      check(err, $sformatf("split %h refused with err", split));
      check(grp_en == '0 && dis == 3'b111, $sformatf("split %h left no group and the legs closed", split));

      // Hold the refused STIM over a valid split
      split = 12'h006;
      cycles(5);
      check(load_count == loads_before, "a refused STIM starts nothing later");
      drop_stim();
      cycles(2 + SyncClocks);
    end

    // Clear err with a valid request
    simple_pulse(12'h006, 10);
    check(load_count == loads_before + 1 && !err, "a valid request clears err");
    end_edge = stim_low_edge;
    end_case();

    // Sweep every split value
    begin_case("split_sweep");
    until_edge(end_edge + 20000);
    for (int value = 0; value < 4096; value++) begin
      if (split_ok(12'(value))) continue;
      loads_before = load_count;
      split = 12'(value);
      raise_stim();
      cycles(2 + SyncClocks);
      check(err && load_count == loads_before && dis == 3'b111, $sformatf("split %h refused", split));
      drop_stim();
      cycles(1 + SyncClocks);
    end
    $display("  every invalid split refused");

    // Accept each valid split once the window is over
    count = 0;
    for (int value = 0; value < 4096; value++) begin
      if (!split_ok(12'(value))) continue;
      until_edge(end_edge + 20000);
      loads_before = load_count;
      simple_pulse(12'(value), 3);
      check(load_count == loads_before + 1 && !err, $sformatf("split %h accepted", value));
      check(loaded_groups == groups_of(12'(value)), $sformatf("split %h decoded", value));
      end_edge = stim_low_edge;
      count++;
      if (count % 10 == 0) $display("  %0d valid splits done", count);
    end
    $display("  %0d valid splits accepted", count);
    end_case();

    // Hold STIM for 5 ms and past the window
    begin_case("stim_held");
    until_sync_edge(end_edge + 20000);
    loads_before = load_count;
    code  = 8'hFF;
    split = 12'h006;
    raise_stim();
    cycles(5000);
    check(load_cycle == stim_edge + 1, "pulse started");
    check(clear_cycle == load_cycle + 1000, $sformatf("1000 clocks of current, got %0d", clear_cycle - load_cycle));
    check(leg_cycle[0] == clear_cycle + 1, "leg 1 one clock after the clear");
    end_edge = clear_cycle;
    until_edge(end_edge + 21000);
    check(load_count == loads_before + 1, "no new pulse while STIM stays high");
    check(!err && grp_en == '0, "held STIM is no request");
    drop_stim();
    cycles(2 + SyncClocks);
    end_case();

    // Refuse STIM inside the 20 ms window
    begin_case("stim_window");
    simple_pulse(12'h006, 20);
    end_edge     = stim_low_edge;
    loads_before = load_count;
    until_sync_edge(end_edge + 100);
    raise_stim();
    cycles(2 + SyncClocks);
    check(err && grp_en == '0 && dis == 3'b001, "refused inside the window");

    // Hold STIM past the end of the window
    until_edge(end_edge + 21000);
    check(load_count == loads_before, "no pulse when the window expires under a held STIM");
    drop_stim();
    cycles(2 + SyncClocks);

    // Request at the last refused edge, then right after
    // STIM stays high for one sample and low for one, so the two requests
    // reach the logic on consecutive rising edges of the synchronised STIM.
    simple_pulse(12'h006, 20);
    end_edge     = stim_low_edge;
    loads_before = load_count;
    until_sync_edge(end_edge + 19999);
    raise_stim();
    cycles(1);
    drop_stim();
    cycles(1);
    raise_stim();
    cycles(SyncClocks);
    check(err && err_cycle == end_edge + 19999 && load_count == loads_before, "refused 19999 clocks after the end");
    cycles(2);
    check(!err && load_count == loads_before + 1 && load_cycle == end_edge + 20002, "accepted 20001 clocks after the end");
    drop_stim();
    cycles(2 + SyncClocks);

    // Request at the first accepted edge
    end_edge     = stim_low_edge;
    loads_before = load_count;
    until_sync_edge(end_edge + 20000);
    raise_stim();
    cycles(2 + SyncClocks);
    check(!err && load_count == loads_before + 1 && load_cycle == end_edge + 20001, "accepted 20000 clocks after the end");
    drop_stim();
    cycles(2 + SyncClocks);
    end_edge = stim_low_edge;
    end_case();

    // Reset during a pulse
    begin_case("reset_in_pulse");
    until_edge(end_edge + 20000);
    loads_before = load_count;
    raise_stim();
    cycles(300);
    check(grp_en != '0, "pulse running");

    // Assert the reset between edges
    #250;
    rst_n = 1'b0;
    #1;
    check(rt == '0 && ct == '0 && grp_en == '0, "lines and groups clear at once");
    check(dis == 3'b001, "leg 1 only");
    check(!cal && !cmp_en && !ready && !err && trim == 5'd16, "reset values");

    // Release and time the legs
    cycles(3);
    rst_n = 1'b1;
    release_edge = cycle;
    cycles(9600);
    check(leg_cycle[1] == release_edge + 5500, $sformatf("leg 2 5500 clocks after release, got %0d", leg_cycle[1] - release_edge));
    check(leg_cycle[2] == release_edge + 9500, $sformatf("leg 3 9500 clocks after release, got %0d", leg_cycle[2] - release_edge));
    check(load_count == loads_before + 1, "no pulse starts under a held STIM");
    check(ready, "EN held through the reset calibrates at release");
    check(cal_cycle == release_edge + ResetClocks + SyncClocks + 1, $sformatf("calibration starts %0d clocks after release", cal_cycle - release_edge));

    // Calibrate, then pulse inside and after the window of the release
    drop_stim();
    calibrate(19);
    simple_pulse(12'h006, 20);
    check(load_count == loads_before + 1 && err, "a pulse 9.6 ms after the release is refused");
    until_sync_edge(release_edge + 19999);
    simple_pulse(12'h006, 20);
    check(load_count == loads_before + 2 && !err && load_cycle == release_edge + 20000,
          "a pulse 19999 clocks after the release, the first edge after the window, is accepted");
    end_edge = stim_low_edge;
    end_case();

    // Drop EN during a pulse
    begin_case("en_drop_pulse");
    until_edge(end_edge + 20000);
    loads_before = load_count;
    raise_stim();
    cycles(100);
    en = 1'b0;
    end_edge = cycle + 1 + SyncClocks;
    cycles(2 + SyncClocks);
    check_pulse_end(end_edge);
    check(!ready, "ready cleared");

    // Raise EN again under the held STIM
    cycles(5);
    en = 1'b1;
    release_edge = cycle + 1 + SyncClocks;
    cycles(1 + SyncClocks);
    check(cal && cmp_en && cal_cycle == release_edge, "calibration starts on the synchronised EN");
    check(grp_en == '0, "no group while calibrating");
    for (int i = 0; i < 40 && !ready; i++) begin
      check(grp_en == '0 && dis != 3'b000, "no current on a cathode");
      cycles(1);
    end
    check(ready && trim == 5'd18, "calibrated again");
    cycles(10);
    check(load_count == loads_before + 1, "held STIM starts nothing after calibration");
    drop_stim();
    cycles(2 + SyncClocks);
    end_case();

    // Drop EN during calibration
    begin_case("en_drop_calibration");
    en = 1'b0;
    cycles(1);
    en = 1'b1;
    cycles(8);
    check(cal && rt == 16'hFFFF, "calibration running");
    en = 1'b0;
    end_edge = cycle + 1 + SyncClocks;
    cycles(1 + SyncClocks);
    check(!cal && !cmp_en && rt == '0 && ct == '0, "aborted on the synchronised falling EN");
    check(rt_clear_cycle == end_edge, "lines clear on that edge");
    cycles(40);
    check(!ready && !cal, "no ready and no restart");

    // Calibrate afterwards
    calibrate(19);
    check(ready && trim == 5'd18, "calibrates afterwards");
    end_case();

    // Check the hazard monitor
    begin_case("hazards");
    check(hazard_count == 0, $sformatf("%0d hazards seen", hazard_count));
    end_case();

    // Summarise
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "controller bench failed");
    $finish(0);
  end

endmodule
