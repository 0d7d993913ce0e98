// hostim model at TRIM 16 and code 255

module model_full_scale #(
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
  real         first;

  hostim_model #(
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

  initial begin
    // Start idle after calibration, leg 1 closed
    rt     = '0;
    ct     = '0;
    trim   = 5'd16;
    cal    = 1'b0;
    cmp_en = 1'b0;
    grp_en = '0;
    dis    = 3'b001;
    #1000;

    // Open the legs, then release code 255 on group 1 a clock later
    dis = 3'b000;
    #1000;
    rt = '1;
    ct = '1;
    grp_en[11:0] = '1;
    $display("model: code 255 on cathode 1 at TRIM 16 from %.0f ns", $realtime);

    // Wait out the dead time and 40 time constants, then check that the current has stopped moving
    #((Delay255 + 40.0 * Settle255) * 1.0e9);
    first = cathode_current[0];
    #(10.0 * Settle255 * 1.0e9);
    if (cathode_current[0] <= 0.0 || $abs(cathode_current[0] - first) > 1.0e-9 * first) begin
      $display("model: cathode 1 has not settled (%e A, then %e A)", first, cathode_current[0]);
      $fatal(1);
    end
    $display("cathode_current = %.9e", cathode_current[0]);
    $finish;
  end

endmodule
