// Controller around the channel model, with its monitors

module ctrl_bench_channel #(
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
) (
    input logic        clk,
    input logic        rst_n,
    input logic        en,
    input logic        stim,
    input logic [7:0]  code,
    input logic [11:0] split
);

  timeunit 1ns;
  timeprecision 1ps;

  import ctrl_bench_report::*;

  // The closed legs are read from the electrode only while it holds some charge
  localparam real ChargeFloor = 1.0e-3;

  // Split the model's totals of one, two and three legs at their geometric means
  // Legs count as open above four times leg 1 alone.
  localparam real OneLeg = Leg1Resistance;
  localparam real TwoLegs = 1.0 / (1.0 / Leg1Resistance + 1.0 / Leg2Resistance);
  localparam real ThreeLegs = 1.0 / (1.0 / Leg1Resistance + 1.0 / Leg2Resistance + 1.0 / Leg3Resistance);
  localparam real OpenFloor = 4.0 * OneLeg;
  localparam real OneLegFloor = $sqrt(OneLeg * TwoLegs);
  localparam real TwoLegsFloor = $sqrt(TwoLegs * ThreeLegs);

  // Place the controller and the model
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
  real         cathode_current[4];
  real         electrode_current[4];
  real         electrode_voltage[4];
  real         cal_current;

  hostim_ctrl ctrl (.*);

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

  // Count the legs that the electrode sees closed
  // The legs carry the sink current less the electrode's, across the
  // capacitor and the electrode resistance. Returns -1 while no electrode
  // holds enough charge to tell.
  function automatic int legs_closed();
    int  fullest;
    real across;
    real through;
    real resistance;
    fullest = 0;
    for (int k = 1; k < 4; k++)
      if (magnitude(electrode_voltage[k]) > magnitude(electrode_voltage[fullest])) fullest = k;
    across  = electrode_voltage[fullest] + electrode_current[fullest] * model.ElectrodeResistance;
    through = cathode_current[fullest] - electrode_current[fullest];
    if (magnitude(through) * OpenFloor < magnitude(across) || magnitude(through) < 1.0e-12) begin
      if (magnitude(across) < ChargeFloor && cathode_current[fullest] < SinkFloor) return -1;
      return 0;
    end
    if (magnitude(across) < ChargeFloor) return -1;
    resistance = across / through;
    if (resistance > OneLegFloor) return 1;
    if (resistance > TwoLegsFloor) return 2;
    return 3;
  endfunction

  // Current that a cathode settles to at the present lines, trim and groups
  function automatic real settled_current(input int k);
    return model.mirror_input * MirrorGain / 12.0 * real'($countones(grp_en[12*k+:12]));
  endfunction

  function automatic real largest_cathode();
    real largest;
    largest = cathode_current[0];
    for (int k = 1; k < 4; k++) if (cathode_current[k] > largest) largest = cathode_current[k];
    return largest;
  endfunction

  // Watched since the last clear
  int  edge_number = 0;
  bit  sinking = 1'b0;
  int  sink_start_edge = -1;
  int  sink_stop_edge = -1;
  int  pulses = 0;
  int  legs = -1;
  int  legs_edge[4] = '{-1, -1, -1, -1};
  int  first_leg_edge = -1;
  int  legs_open_edge = -1;
  real step_peak[4] = '{0.0, 0.0, 0.0, 0.0};
  real largest_sink[4] = '{0.0, 0.0, 0.0, 0.0};
  real largest_cal = 0.0;
  real held_current[4] = '{0.0, 0.0, 0.0, 0.0};
  real stop_voltage[4] = '{0.0, 0.0, 0.0, 0.0};

  function automatic void clear_watch();
    largest_cal = 0.0;
    for (int n = 0; n < 4; n++) begin
      step_peak[n]    = 0.0;
      largest_sink[n] = 0.0;
    end
  endfunction

  function automatic real largest_since_clear();
    real largest;
    largest = largest_sink[0];
    for (int k = 1; k < 4; k++) if (largest_sink[k] > largest) largest = largest_sink[k];
    return largest;
  endfunction

  function automatic void watch_sinks();
    for (int k = 0; k < 4; k++) if (cathode_current[k] > largest_sink[k]) largest_sink[k] = cathode_current[k];
  endfunction

  // Follow the legs that the electrode shows, and the largest current of each step
  function automatic void watch_steps();
    int seen;
    seen = legs_closed();
    if (seen >= 0 && seen != legs) begin
      if (legs == 0 && first_leg_edge < 0) first_leg_edge = edge_number;
      legs = seen;
      legs_edge[seen] = edge_number;
    end
    for (int k = 0; k < 4; k++)
      if (legs > 0 && -electrode_current[k] > step_peak[legs]) step_peak[legs] = -electrode_current[k];
  endfunction

  // Check for current through a closed leg while a cathode sinks
  function automatic void watch_legs(input string when);
    for (int k = 0; k < 4; k++)
      if (cathode_current[k] > SinkFloor && cathode_current[k] - electrode_current[k] > SinkFloor)
        hazard($sformatf("at edge %0d%s: cathode %0d sinks %.4g A, %.4g A of it through closed legs",
                         edge_number, when, k + 1, cathode_current[k], cathode_current[k] - electrode_current[k]));
  endfunction

  // Sample the model after each rising clock
  // The first sample, 20 ns after the edge, sees a leg that closes while the
  // sink is still falling (tens of ns). The second, at 400 ns, sees settled
  // currents and the peak of a discharge step, which then falls over ms. It
  // waits 15 settling constants of the slowest corner (27 ns), because a full
  // scale that has just stopped is still above SinkFloor at 200 ns.
  initial forever begin
    @(posedge clk);
    edge_number = edge_number + 1;

    #20;
    watch_legs(" + 20 ns");
    watch_steps();
    watch_sinks();
    if (dis != 3'b000) legs_open_edge = -1;
    else if (legs_open_edge < 0) legs_open_edge = edge_number;

    #380;
    watch_legs(" + 400 ns");
    watch_steps();
    watch_sinks();
    if (cal_current > largest_cal) largest_cal = cal_current;
    if (cal && largest_cathode() > SinkFloor)
      hazard($sformatf("at edge %0d: a cathode sinks %.4g A during calibration", edge_number, largest_cathode()));

    // Mark the pulse edges
    if (largest_cathode() > SinkFloor) begin
      if (!sinking) begin
        sink_start_edge = edge_number;
        first_leg_edge  = -1;
        pulses++;
        if (legs_open_edge < 0 || legs_open_edge >= edge_number)
          hazard($sformatf("at edge %0d: the current starts before DIS has opened the legs for a clock", edge_number));
      end
      sinking = 1'b1;
      for (int k = 0; k < 4; k++) held_current[k] = cathode_current[k];
    end else begin
      if (sinking) begin
        sink_stop_edge = edge_number;
        for (int k = 0; k < 4; k++) stop_voltage[k] = electrode_voltage[k];
      end
      sinking = 1'b0;
    end
  end

endmodule
