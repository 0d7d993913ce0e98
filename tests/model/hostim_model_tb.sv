// hostim model test

module hostim_model_tb;

  timeunit 1ns;
  timeprecision 1ps;

  localparam real Unit = 0.625e-6;
  localparam real Weight0 = 0.011;
  localparam real Weight1 = 0.019;
  localparam real Weight2 = 0.041;
  localparam real Weight3 = 0.079;
  localparam real Weight4 = 0.162;
  localparam real Gain = 8.0;
  localparam real Delay1 = 2.0e-6;
  localparam real Delay16 = 0.4e-6;
  localparam real Delay255 = 100.0e-9;
  localparam real Tau1 = 100.0e-9;
  localparam real Tau16 = 40.0e-9;
  localparam real Tau255 = 20.0e-9;
  localparam real Trip = 255 * Unit * Gain * 1.005;
  localparam real Leg1 = 4.7e3;
  localparam real Leg2 = 4.0e3;
  localparam real Leg3 = 0.9e3;
  localparam real Legs = 1.0 / (1.0 / Leg1 + 1.0 / Leg2 + 1.0 / Leg3);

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
  real         band;
  real         expected;

  int checks = 0;
  int failures = 0;

  hostim_model #(
      .UnitCurrent(Unit),
      .TrimWeight0(Weight0),
      .TrimWeight1(Weight1),
      .TrimWeight2(Weight2),
      .TrimWeight3(Weight3),
      .TrimWeight4(Weight4),
      .MirrorGain(Gain),
      .Delay1(Delay1),
      .Delay16(Delay16),
      .Delay255(Delay255),
      .Settle1(Tau1),
      .Settle16(Tau16),
      .Settle255(Tau255),
      .TripCurrent(Trip),
      .Leg1Resistance(Leg1),
      .Leg2Resistance(Leg2),
      .Leg3Resistance(Leg3)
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

  task automatic check_near(input string name, input real value, input real expected, input real limit);
    checks++;
    if ($abs(value - expected) > limit) begin
      failures++;
      $display("FAIL %s: %e, expected %e within %e", name, value, expected, limit);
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

  // Wait the longest dead time and 40 of the slowest settling constants
  task automatic settle();
    #((Delay1 + 40.0 * Tau1) * 1.0e9);
  endtask

  // Time a step from idle into the 2.5% band around its final value
  task automatic step_from_idle(input int code, output real into_band);
    real final_value;
    set_code(0);
    grp_en = '0;
    settle();
    final_value = code * Unit * Gain;
    start = $realtime;
    set_code(code);
    grp_en[11:0] = '1;
    while (cathode_current[0] < 0.975 * final_value) #1;
    into_band = ($realtime - start) * 1.0e-9;
    settle();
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

    // Check the step response on cathode 1: nothing in the dead time, then one time constant
    $display("model test: step response");
    set_code(255);
    grp_en[11:0] = '1;
    // Read between two model steps, which fall on multiples of 10 ns
    #(0.8 * Delay255 * 1.0e9);
    check_small("no current in the dead time", cathode_current[0], 1.0e-12);
    #((0.2 * Delay255 + Tau255) * 1.0e9);
    check("current one time constant after the dead time", cathode_current[0], 255 * Unit * Gain * (1.0 - $exp(-1.0)), 0.05);
    settle();
    check("full scale", cathode_current[0], 255 * Unit * Gain, 1.0e-9);
    check_small("cathode 2 off", cathode_current[1], 1.0e-12);

    // Time steps from idle at the three measured codes and one between them
    $display("model test: steps from idle");
    step_from_idle(1, band);
    check_near("code 1 into the band", band, Delay1 + Tau1 * $ln(40.0), 20.0e-9);
    step_from_idle(16, band);
    check_near("code 16 into the band", band, Delay16 + Tau16 * $ln(40.0), 20.0e-9);
    step_from_idle(255, band);
    check_near("code 255 into the band", band, Delay255 + Tau255 * $ln(40.0), 20.0e-9);
    step_from_idle(4, band);
    expected = Delay1 * $pow(Delay16 / Delay1, 0.5) + Tau1 * $pow(Tau16 / Tau1, 0.5) * $ln(40.0);
    check_near("code 4 into the band, halfway on log scales", band, expected, 20.0e-9);
    grp_en = '0;
    #(5.0 * Tau255 * 1.0e9);
    // One model step may fall on the edge itself, so the current may have fallen for 4.5 constants
    check("the current falls with the full-scale constant", cathode_current[0], 4 * Unit * Gain * $exp(-4.75), 0.3);
    settle();
    set_code(255);
    grp_en[11:0] = '1;
    settle();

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
    check("TRIM 0", cathode_current[0], 255 * Unit * (1.0 - Weight4) * Gain, 1.0e-9);
    trim = 5'd31;
    settle();
    check("TRIM 31", cathode_current[0], 255 * Unit * (1.0 + Weight0 + Weight1 + Weight2 + Weight3) * Gain, 1.0e-9);
    trim = 5'd5;
    settle();
    check("TRIM 5", cathode_current[0], 255 * Unit * (1.0 + Weight0 + Weight2 - Weight4) * Gain, 1.0e-9);
    trim = 5'd26;
    settle();
    check("TRIM 26", cathode_current[0], 255 * Unit * (1.0 + Weight1 + Weight3) * Gain, 1.0e-9);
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
    check("leg 1 reverses the current", electrode_current[0], -electrode_voltage[0] / (Leg1 + 1.7e3), 0.01);
    dis = 3'b010;
    #100;
    check("leg 2 alone", electrode_current[0], -electrode_voltage[0] / (Leg2 + 1.7e3), 0.01);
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
