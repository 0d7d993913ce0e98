// hostim analog channel, real-number model

module hostim_model #(
    // Measured at the corner by the model bench
    parameter real UnitCurrent,
    parameter real TrimStep,
    parameter real MirrorGain,
    parameter real SettleTime,

    // Calibration path
    parameter real ReferenceCurrent = 10.0e-6,
    parameter real HalfStep = 0.005,
    parameter real LoadRatio = 127.5,

    // Electrode and discharge legs
    parameter real ElectrodeResistance = 1.7e3,
    parameter real ElectrodeCapacitance = 2.0e-6,
    parameter real Leg1Resistance = 4.9e3,
    parameter real Leg2Resistance = 4.2e3,
    parameter real Leg3Resistance = 1.0e3,

    parameter real TimeStep = 10.0e-9
) (
    input  logic [15:0] rt,
    input  logic [14:0] ct,
    input  logic [4:0]  trim,
    input  logic        cal,
    input  logic        cmp_en,
    input  logic [47:0] grp_en,
    input  logic [2:0]  dis,
    output logic        cmp,
    output real         cathode_current[4],
    output real         electrode_current[4],
    output real         electrode_voltage[4],
    output real         cal_current
);

  timeunit 1ns;
  timeprecision 1ps;

  localparam int Slices = 12;
  localparam int TrimMiddle = 16;

  // Count the unit cells that the row and column lines turn on
  // Cell (i, j) is on when row i + 1 is on, or row i and column j are. Row 15 has
  // no next row and column 15 no column line, so cell (15, 15) never turns on.
  function automatic int units_on(input logic [15:0] rows, input logic [14:0] columns);
    int count;
    logic next_row;
    logic column;
    count = 0;
    for (int i = 0; i < 16; i++) begin
      for (int j = 0; j < 16; j++) begin
        next_row = (i < 15) ? rows[i+1] : 1'b0;
        column   = (j < 15) ? columns[j] : 1'b0;
        if (next_row || (rows[i] && column)) count++;
      end
    end
    return count;
  endfunction

  // Count the enabled slices of one cathode group
  // The SPLIT codes 0 to 6 enable 0, 3, 4, 6, 8, 9 or 12 of the 12 slices, which
  // gives the shares 0, I0/4, I0/3, I0/2, 2I0/3, 3I0/4 and I0.
  function automatic int slices_on(input logic [Slices-1:0] enables);
    int count;
    count = 0;
    for (int s = 0; s < Slices; s++) if (enables[s]) count++;
    return count;
  endfunction

  real unit_current;
  real mirror_input;
  real slice_current;
  real cathode_target[4];
  real cal_target;
  real settle_share;
  real leg_conductance;

  initial begin
    for (int k = 0; k < 4; k++) begin
      cathode_current[k]   = 0.0;
      electrode_current[k] = 0.0;
      electrode_voltage[k] = 0.0;
    end
    cal_current = 0.0;
  end

  // Trim, unit array and mirror
  always @* begin
    unit_current  = UnitCurrent * (1.0 + TrimStep * real'(int'(trim) - TrimMiddle));
    mirror_input  = real'(units_on(rt, ct)) * unit_current;
    slice_current = MirrorGain / real'(Slices) * mirror_input;
  end

  // Steer the slices to the cathodes, or group 1 to the calibration load
  // CAL takes every slice of group 1, whatever its enable.
  always @* begin
    for (int k = 0; k < 4; k++) begin
      cathode_target[k] = slice_current * real'(slices_on(grp_en[Slices*k+:Slices]));
    end
    if (cal) cathode_target[0] = 0.0;
    cal_target = cal ? slice_current * real'(Slices) : 0.0;
  end

  // Compare the drops on R_d and R_ref = LoadRatio x R_d
  // The reference branch carries half a trim step more while the comparator is on,
  // so the search rounds.
  assign cmp = cmp_en && (cal_current < LoadRatio * ReferenceCurrent * (1.0 + HalfStep));

  // Closed legs in parallel, the same for every cathode
  always @* begin
    leg_conductance = 0.0;
    if (dis[0]) leg_conductance += 1.0 / Leg1Resistance;
    if (dis[1]) leg_conductance += 1.0 / Leg2Resistance;
    if (dis[2]) leg_conductance += 1.0 / Leg3Resistance;
  end

  // Step the currents and the electrodes
  // Each output settles to its target with one time constant. The electrode is
  // ElectrodeResistance and ElectrodeCapacitance from the anode to the cathode, and the
  // legs tie the cathode to the anode, so the current through the electrode is
  // (I_sink x R_legs - V_C) / (R_legs + R_electrode), which is I_sink with every leg open.
  initial settle_share = 1.0 - $exp(-TimeStep / SettleTime);

  always #(TimeStep * 1.0e9) begin
    cal_current += (cal_target - cal_current) * settle_share;
    for (int k = 0; k < 4; k++) begin
      cathode_current[k] += (cathode_target[k] - cathode_current[k]) * settle_share;
      electrode_current[k] = (cathode_current[k] - leg_conductance * electrode_voltage[k])
          / (1.0 + leg_conductance * ElectrodeResistance);
      electrode_voltage[k] += electrode_current[k] * TimeStep / ElectrodeCapacitance;
    end
  end

endmodule
