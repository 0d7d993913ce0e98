// hostim controller reset test

`timescale 1ns / 1ps

module hostim_ctrl_reset_tb;

  // Leave every host input unknown until the host drives it
  logic        clk = 1'b0;
  logic        rst_n;
  logic        en;
  logic        stim;
  logic [7:0]  code;
  logic [11:0] split;
  logic        cmp;

  logic [15:0] rt;
  logic [14:0] ct;
  logic [4:0]  trim;
  logic        cal;
  logic        cmp_en;
  logic [47:0] grp_en;
  logic [2:0]  dis;
  logic        ready;
  logic        err;

  hostim_ctrl dut (.*);

  // Start the 1 MHz clock on request
  logic clock_on = 1'b0;

  always begin
    wait (clock_on);
    #500 clk = ~clk;
  end

  // Model the comparator, too low below TRIM 19
  assign cmp = cal && cmp_en && (&rt) && (&ct) && (trim < 5'd19);

  // Gather the outputs in the d_cosim bit order
  logic [90:0] outputs;

  assign outputs = {err, ready, dis, grp_en, cmp_en, cal, trim, ct, rt};

  function automatic string bit_name(input int index);
    if (index < 16) return $sformatf("rt[%0d]", index);
    if (index < 31) return $sformatf("ct[%0d]", index - 16);
    if (index < 36) return $sformatf("trim[%0d]", index - 31);
    if (index == 36) return "cal";
    if (index == 37) return "cmp_en";
    if (index < 86) return $sformatf("grp_en[%0d]", index - 38);
    if (index < 89) return $sformatf("dis[%0d]", index - 86);
    if (index == 89) return "ready";
    return "err";
  endfunction

  // Record every output bit that is ever unknown
  logic [90:0] unknown_seen = '0;
  logic [90:0] unknown_in_case = '0;
  int          samples = 0;
  string       case_name = "power_up";

  task automatic sample(input string moment);
    logic [90:0] unknown;
    for (int i = 0; i < 91; i++) unknown[i] = $isunknown(outputs[i]);
    samples++;
    if (unknown != '0 && (unknown & ~unknown_in_case) != '0)
      for (int i = 0; i < 91; i++)
        if (unknown[i] && !unknown_in_case[i])
          $display("  %s: %s unknown %s", case_name, bit_name(i), moment);
    unknown_in_case |= unknown;
    unknown_seen    |= unknown;
  endtask

  // Sample 1 ns after every rising clk once the test runs
  logic watching = 1'b0;

  always @(posedge clk) begin
    #1;
    if (watching) sample("after a clock edge");
  end

  // Step the host side on falling edges
  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  // Assert RST_N between edges, hold it for three edges and release it
  task automatic reset_pulse;
    #250;
    rst_n = 1'b0;
    #1;
    sample("as RST_N falls");
    cycles(3);
    sample("while RST_N is held");
    rst_n = 1'b1;
    #1;
    sample("as RST_N rises");
  endtask

  // Close a case
  task automatic end_case;
    $display("case %s: %0d output bits unknown", case_name, $countones(unknown_in_case));
    unknown_in_case = '0;
  endtask

  // Stop on a case that did not reach its state
  task automatic expect_state(input bit reached, input string state);
    if (!reached) begin
      $display("case %s: the controller is not %s, so the reset would test nothing", case_name, state);
      $fatal(1, "reset test did not run");
    end
  endtask

  initial begin
    $display("hostim_ctrl reset test starting");

    // Power up with the reset asserted before any clock
    #10;
    rst_n = 1'b0;
    #10;
    sample("before any clock");
    watching = 1'b1;
    clock_on = 1'b1;
    cycles(4);

    // Drive the host inputs, then release with EN high
    en    = 1'b1;
    stim  = 1'b0;
    code  = 8'hFF;
    split = 12'h006;
    cycles(2);
    rst_n = 1'b1;
    #1;
    sample("as RST_N rises");
    cycles(40);
    expect_state(ready === 1'b1, "calibrated after power-up");
    end_case();

    // Reset in a calibration
    case_name = "calibration";
    en = 1'b0;
    cycles(2);
    en = 1'b1;
    cycles(12);
    expect_state(cal === 1'b1 && rt === 16'hFFFF, "in a calibration");
    reset_pulse();
    cycles(40);
    expect_state(ready === 1'b1, "calibrated after the reset");
    end_case();

    // Reset in a pulse, once the window of the last release is over
    case_name = "pulse";
    cycles(20000);
    stim = 1'b1;
    cycles(50);
    expect_state(grp_en !== '0 && grp_en !== 'x, "in a pulse");
    reset_pulse();
    cycles(40);
    stim = 1'b0;
    cycles(5);
    end_case();

    // Reset in the discharge window, between legs 2 and 3
    case_name = "discharge_window";
    cycles(20000);
    stim = 1'b1;
    cycles(20);
    expect_state(grp_en !== '0 && grp_en !== 'x, "in a second pulse");
    stim = 1'b0;
    cycles(6000);
    expect_state(dis === 3'b011, "between legs 2 and 3");
    reset_pulse();
    cycles(10000);
    expect_state(dis === 3'b111, "on all three legs after the reset");
    end_case();

    // Report the figure
    $display("%0d samples", samples);
    if (unknown_seen != '0)
      for (int i = 0; i < 91; i++)
        if (unknown_seen[i]) $display("unknown: %s", bit_name(i));
    $display("unknown_outputs = %0d", $countones(unknown_seen));
    $finish(0);
  end

endmodule
