// hostim model test

module hostim_model_tb;

  timeunit 1ns;
  timeprecision 1ps;

  localparam real Unit = 0.625e-6;
  localparam real Step = 0.01;
  localparam real Gain = 8.0;
  localparam real Tau = 50.0e-9;
  localparam real Legs = 1.0 / (1.0 / 4.9e3 + 1.0 / 4.2e3 + 1.0 / 1.0e3);

  logic [15:0] rt;
  logic [14:0] ct;
  logic [4:0]  trim;
  logic        cal;
  logic        cmp_en;
  logic [47:0] grp_en;
  logic [2:0]  dis;
  logic        cmp;
  real         cathode_current[4];
  real         electrode_current[4];
  real         electrode_voltage[4];
  real         cal_current;
  real         start;

  int checks = 0;
  int failures = 0;

  hostim_model #(
      .UnitCurrent(Unit),
      .TrimStep(Step),
      .MirrorGain(Gain),
      .SettleTime(Tau)
  ) model (
      .rt,
      .ct,
      .trim,
      .cal,
      .cmp_en,
      .grp_en,
      .dis,
      .cmp,
      .cathode_current,
      .electrode_current,
      .electrode_voltage,
      .cal_current
  );

  task automatic check(input string name, input real value, input real expected, input real share);
    checks++;
    if ($abs(value - expected) > share * $abs(expected)) begin
      failures++;
      $display("FAIL %s: %e, expected %e", name, value, expected);
    end
  endtask

  task automatic check_small(input string name, input real value, input real limit);
    checks++;
    if ($abs(value) > limit) begin
      failures++;
      $display("FAIL %s: %e, limit %e", name, value, limit);
    end
  endtask

  task automatic check_bit(input string name, input logic value, input logic expected);
    checks++;
    if (value !== expected) begin
      failures++;
      $display("FAIL %s: %b, expected %b", name, value, expected);
    end
  endtask

  // Decode a code as the controller does
  task automatic set_code(input int code);
    for (int i = 0; i < 16; i++) rt[i] = (i <= code / 16);
    for (int j = 0; j < 15; j++) ct[j] = (j < code % 16);
  endtask

  task automatic settle();
    #(40.0 * Tau * 1.0e9);
  endtask

  initial begin
    rt     = '0;
    ct     = '0;
    trim   = 5'd16;
    cal    = 1'b0;
    cmp_en = 1'b0;
    grp_en = '0;
    dis    = 3'b000;
    #105;

    // Check the step response on cathode 1
    $display("model test: step response");
    set_code(255);
    grp_en[11:0] = '1;
    // Read between two model steps, which fall on multiples of 10 ns
    #(Tau * 1.0e9);
    check("current after one time constant", cathode_current[0], 255 * Unit * Gain * (1.0 - $exp(-1.0)), 0.01);
    settle();
    check("full scale", cathode_current[0], 255 * Unit * Gain, 1.0e-9);
    check_small("cathode 2 off", cathode_current[1], 1.0e-12);

    // Walk every code
    $display("model test: code walk");
    for (int code = 0; code < 256; code++) begin
      set_code(code);
      settle();
      if (code == 0) check_small("code 0", cathode_current[0], 1.0e-12);
      else check($sformatf("code %0d", code), cathode_current[0], code * Unit * Gain, 1.0e-9);
    end

    // Check both ends of the trim range
    $display("model test: trim range");
    set_code(255);
    trim = 5'd0;
    settle();
    check("TRIM 0", cathode_current[0], 255 * Unit * (1.0 - 16 * Step) * Gain, 1.0e-9);
    trim = 5'd31;
    settle();
    check("TRIM 31", cathode_current[0], 255 * Unit * (1.0 + 15 * Step) * Gain, 1.0e-9);
    trim = 5'd16;

    // Share the current between cathodes
    $display("model test: splits");
    grp_en = '0;
    grp_en[5:0] = '1;
    grp_en[17:12] = '1;
    settle();
    check("I0/2 on cathode 1", cathode_current[0], 255 * Unit * Gain / 2, 1.0e-9);
    check("I0/2 on cathode 2", cathode_current[1], 255 * Unit * Gain / 2, 1.0e-9);
    grp_en = '0;
    grp_en[32:24] = '1;
    grp_en[38:36] = '1;
    settle();
    check("3I0/4 on cathode 3", cathode_current[2], 255 * Unit * Gain * 3 / 4, 1.0e-9);
    check("I0/4 on cathode 4", cathode_current[3], 255 * Unit * Gain / 4, 1.0e-9);
    grp_en = '0;
    grp_en[7:0] = '1;
    grp_en[47:44] = '1;
    settle();
    check("2I0/3 on cathode 1", cathode_current[0], 255 * Unit * Gain * 2 / 3, 1.0e-9);
    check("I0/3 on cathode 4", cathode_current[3], 255 * Unit * Gain / 3, 1.0e-9);
    grp_en = '0;

    // Calibrate into the load: below the trip at TRIM 16, above it at TRIM 31
    $display("model test: calibration path");
    cal = 1'b1;
    cmp_en = 1'b1;
    settle();
    check("CAL current", cal_current, 255 * Unit * Gain, 1.0e-9);
    check_small("cathode 1 off in calibration", cathode_current[0], 1.0e-12);
    check_bit("CMP below the trip", cmp, 1'b1);
    trim = 5'd31;
    settle();
    check_bit("CMP above the trip", cmp, 1'b0);
    cmp_en = 1'b0;
    #10;
    check_bit("CMP off", cmp, 1'b0);
    cal = 1'b0;
    trim = 5'd16;

    // Pulse for 1 ms, then close leg 1
    $display("model test: pulse and discharge");
    start = electrode_voltage[0];
    grp_en[11:0] = '1;
    #1_000_000;
    check("electrode charge after 1 ms", electrode_voltage[0] - start, 255 * Unit * Gain * 1.0e-3 / 2.0e-6, 0.01);
    check("pulse current through the electrode", electrode_current[0], 255 * Unit * Gain, 1.0e-6);
    grp_en = '0;
    set_code(0);
    settle();
    check_small("no current with the legs open", electrode_current[0], 1.0e-12);
    dis = 3'b001;
    #100;
    check("leg 1 reverses the current", electrode_current[0], -electrode_voltage[0] / (4.9e3 + 1.7e3), 0.01);
    dis = 3'b111;
    #100;
    check("three legs", electrode_current[0], -electrode_voltage[0] / (Legs + 1.7e3), 0.01);
    start = electrode_voltage[0];
    #5_000_000;
    check("decay over 5 ms", electrode_voltage[0], start * $exp(-5.0e-3 / ((Legs + 1.7e3) * 2.0e-6)), 0.01);

    $display("model test: %0d checks, %0d failed", checks, failures);
    if (failures != 0) $fatal(1, "model test failed");
    $display("model test: PASS");
    $finish;
  end

endmodule
