// hostim analog channel, real-number model

module hostim_model #(
    // Unit current at TRIM 16, and each trim bit's weight as a share of it
    parameter real UnitCurrent,
    parameter real TrimWeight0,
    parameter real TrimWeight1,
    parameter real TrimWeight2,
    parameter real TrimWeight3,
    parameter real TrimWeight4,

    // Output stage, and its turn-on from idle at codes 1, 16 and 255
    parameter real MirrorGain,
    parameter real Delay1,
    parameter real Delay16,
    parameter real Delay255,
    parameter real Settle1,
    parameter real Settle16,
    parameter real Settle255,

    // CAL current at which the comparator output falls
    parameter real TripCurrent,

    // Discharge legs, each alone
    parameter real Leg1Resistance,
    parameter real Leg2Resistance,
    parameter real Leg3Resistance,

    // Electrode of the specification
    parameter real ElectrodeResistance = 1.7e3,
    parameter real ElectrodeCapacitance = 2.0e-6,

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

  // Unit current at a trim code, share of its value at TRIM 16
  function automatic real trim_share(input logic [4:0] code);
    return 1.0 + TrimWeight0 * real'(code[0]) + TrimWeight1 * real'(code[1]) + TrimWeight2 * real'(code[2])
        + TrimWeight3 * real'(code[3]) + TrimWeight4 * (real'(code[4]) - 1.0);
  endfunction

  // Interpolate a step figure between codes 1, 16 and 255 on log-log scales
  // Below code 1 and above 255 the end segments extend.
  function automatic real on_steps(input real code, input real at1, input real at16, input real at255);
    if (code < 16.0) return at1 * $exp($ln(code) * $ln(at16 / at1) / $ln(16.0));
    return at16 * $exp($ln(code / 16.0) * $ln(at255 / at16) / $ln(255.0 / 16.0));
  endfunction

  real unit_current;
  real mirror_input;
  real mirror_level;
  real turn_on_charge;
  real charge_left;
  real mirror_share;
  real fall_share;
  real slice_current;
  int  group_slices[4];
  real cathode_target[4];
  real cal_target;
  real leg_conductance;

  initial begin
    for (int k = 0; k < 4; k++) begin
      cathode_current[k]   = 0.0;
      electrode_current[k] = 0.0;
      electrode_voltage[k] = 0.0;
    end
    cal_current  = 0.0;
    mirror_level = 0.0;
    charge_left  = -1.0;
  end

  // Trim, unit array and the turn-on of the mirror at this input
  // The gate line takes the charge that the measured dead time gives at this input.
  always @* begin
    unit_current   = UnitCurrent * trim_share(trim);
    mirror_input   = real'(units_on(rt, ct)) * unit_current;
    turn_on_charge = 0.0;
    mirror_share   = 1.0;
    if (mirror_input > 0.0) begin
      turn_on_charge = mirror_input * on_steps(mirror_input / UnitCurrent, Delay1, Delay16, Delay255);
      mirror_share   = 1.0 - $exp(-TimeStep / on_steps(mirror_input / UnitCurrent, Settle1, Settle16, Settle255));
    end
  end

  // Count the slices that each cathode's group enables
  always @* for (int k = 0; k < 4; k++) group_slices[k] = slices_on(grp_en[Slices*k+:Slices]);

  // Compare the CAL current with the trip current of the calibration path
  assign cmp = cmp_en && (cal_current < TripCurrent);

  // Closed legs in parallel, the same for every cathode
  always @* begin
    leg_conductance = 0.0;
    if (dis[0]) leg_conductance += 1.0 / Leg1Resistance;
    if (dis[1]) leg_conductance += 1.0 / Leg2Resistance;
    if (dis[2]) leg_conductance += 1.0 / Leg3Resistance;
  end

  // Follow a target from above with the full-scale settling constant
  // A falling output is the slice gates being pulled down, which the mirror does not slow.
  initial fall_share = 1.0 - $exp(-TimeStep / Settle255);

  function automatic real follow(input real present, input real target);
    if (target >= present) return target;
    return present + (target - present) * fall_share;
  endfunction

  // Step the mirror, the outputs and the electrodes
  // From idle the input current charges the mirror gate line before the mirror
  // conducts, so a code that rises during that time shortens it. The mirror then
  // settles with the settling constant of its input. Both come from the three
  // measured steps. With no input the gate line counts as idle again.
  // The electrode is ElectrodeResistance and ElectrodeCapacitance from the anode to
  // the cathode, and the legs tie the cathode to the anode, so the current through
  // the electrode is (I_sink x R_legs - V_C) / (R_legs + R_electrode), which is I_sink
  // with every leg open.
  always #(TimeStep * 1.0e9) begin
    if (mirror_input <= 0.0) begin
      mirror_level = 0.0;
      charge_left  = -1.0;
    end else begin
      if (charge_left < 0.0) charge_left = turn_on_charge;
      if (charge_left > 0.0)
        charge_left = (charge_left > mirror_input * TimeStep) ? charge_left - mirror_input * TimeStep : 0.0;
      else mirror_level += (mirror_input - mirror_level) * mirror_share;
    end

    // Steer the slices to the cathodes, or group 1 to the calibration load
    // CAL takes every slice of group 1, whatever its enable.
    slice_current = MirrorGain / real'(Slices) * mirror_level;
    for (int k = 0; k < 4; k++) cathode_target[k] = slice_current * real'(group_slices[k]);
    if (cal) cathode_target[0] = 0.0;
    cal_target = cal ? slice_current * real'(Slices) : 0.0;

    cal_current = follow(cal_current, cal_target);
    for (int k = 0; k < 4; k++) begin
      cathode_current[k] = follow(cathode_current[k], cathode_target[k]);
      electrode_current[k] = (cathode_current[k] - leg_conductance * electrode_voltage[k])
          / (1.0 + leg_conductance * ElectrodeResistance);
      electrode_voltage[k] += electrode_current[k] * TimeStep / ElectrodeCapacitance;
    end
  end

endmodule
