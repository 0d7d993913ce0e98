// hostim channel controller

module hostim_ctrl #(
    // Clocks from a pulse's end or a reset release until the next request is taken
    parameter int WindowClocks = 20000
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        stim,
    input  logic [7:0]  code,
    input  logic [11:0] split,
    input  logic        cmp,
    output logic [15:0] rt,
    output logic [14:0] ct,
    output logic [4:0]  trim,
    output logic        cal,
    output logic        cmp_en,
    output logic [47:0] grp_en,
    output logic [2:0]  dis,
    output logic        ready,
    output logic        err
);

  // Time the phases in clocks
  localparam int PulseClocks  = 1000;
  localparam int Leg2Clocks   = 5500;
  localparam int Leg3Clocks   = 9500;
  localparam int TrialClocks  = 5;

  // Let the discharge timer run until the window and leg 3 are both over
  localparam int TimerClocks = (WindowClocks > Leg3Clocks) ? WindowClocks : Leg3Clocks;

  // Name the states
  typedef enum logic [2:0] {
    Idle,
    CalSetup,
    CalSearch,
    PulseArm,
    PulseOn
  } state_t;

  // Synchronise the reset
  // It asserts at once and releases on the second rising clk.
  logic reset_first;
  logic reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_first <= 1'b0;
      reset_n     <= 1'b0;
    end else begin
      reset_first <= 1'b1;
      reset_n     <= reset_first;
    end
  end

  // Synchronise EN, STIM and CMP
  // STIM's stages reset high like stim_last, so that a STIM held through a
  // reset is no request.
  logic [2:0] sync_first;
  logic [2:0] sync_second;
  logic       en_sync;
  logic       stim_sync;
  logic       cmp_sync;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      sync_first  <= 3'b010;
      sync_second <= 3'b010;
    end else begin
      sync_first  <= {cmp, stim, en};
      sync_second <= sync_first;
    end
  end

  assign {cmp_sync, stim_sync, en_sync} = sync_second;

  // Hold the sequencer state
  state_t      state;
  logic        en_last;
  logic        stim_last;
  logic [11:0] split_held;
  logic [9:0]  pulse_clocks;
  logic [14:0] discharge_clocks;
  logic [2:0]  trial_bit;
  logic [2:0]  trial_clocks;
  logic        range_error;

  // Decode the code thermometers
  logic [3:0]  code_row;
  logic [3:0]  code_column;
  logic [15:0] row_lines;
  logic [14:0] column_lines;

  assign code_row    = code[7:4];
  assign code_column = code[3:0];

  always_comb begin
    for (int i = 0; i < 16; i++) row_lines[i] = (4'(i) <= code_row);
    for (int j = 0; j < 15; j++) column_lines[j] = (4'(j) < code_column);
  end

  // Count devices per field
  function automatic logic [3:0] field_devices(input logic [2:0] field);
    case (field)
      3'd0:    field_devices = 4'd0;
      3'd1:    field_devices = 4'd3;
      3'd2:    field_devices = 4'd4;
      3'd3:    field_devices = 4'd6;
      3'd4:    field_devices = 4'd8;
      3'd5:    field_devices = 4'd9;
      3'd6:    field_devices = 4'd12;
      default: field_devices = 4'd0;
    endcase
  endfunction

  // Check the live split
  logic [5:0] device_sum;
  logic       split_valid;

  always_comb begin
    device_sum  = '0;
    split_valid = 1'b1;
    for (int g = 0; g < 4; g++) begin
      device_sum = device_sum + 6'(field_devices(split[3*g +: 3]));
      if (split[3*g +: 3] == 3'd7) split_valid = 1'b0;
    end
    if (device_sum != 6'd12) split_valid = 1'b0;
  end

  // Decode the held split
  // SPLIT is checked on the accepting edge and loaded one clock later, so
  // the checked value is held and a SPLIT changed in between never loads.
  logic [47:0] group_lines;

  always_comb begin
    for (int g = 0; g < 4; g++)
      for (int n = 0; n < 12; n++)
        group_lines[12*g + n] = (4'(n) < field_devices(split_held[3*g +: 3]));
  end

  // Flag a search that ends at either end of the trim range
  logic [4:0] trim_result;
  logic       trim_at_end;

  assign trim_result = {trim[4:1], cmp_sync};
  assign trim_at_end = (trim_result == 5'd0) || (trim_result == 5'd31);

  // Detect edges and requests
  logic en_rise;
  logic stim_rise;
  logic window_open;
  logic in_pulse;
  logic pulse_stop;
  logic request;
  logic accept;

  assign en_rise     = en_sync && !en_last;
  assign stim_rise   = stim_sync && !stim_last;
  assign window_open = discharge_clocks < 15'(WindowClocks - 1);
  assign in_pulse    = (state == PulseArm) || (state == PulseOn);
  assign pulse_stop  = !en_sync || !stim_sync || (state == PulseOn && pulse_clocks == 10'(PulseClocks - 1));
  assign request     = en_sync && ready && stim_rise && (state == Idle);
  assign accept      = request && split_valid && !window_open;

  // Keep the last EN and STIM
  // STIM resets high, so that a STIM held through a reset is no request. EN
  // resets low, so that an EN held high through a reset calibrates again.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      en_last   <= 1'b0;
      stim_last <= 1'b1;
    end else begin
      en_last   <= en_sync;
      stim_last <= stim_sync;
    end
  end

  // Run the discharge timer
  // A reset starts it as a pulse's end does, because the controller cannot
  // tell a power-up from a reset that cut a pulse or its discharge. It starts
  // at 3, 1 as after the edge that closes leg 1 at the end of a pulse and 2
  // for the reset synchroniser, so that legs 2 and 3 close 5.5 ms and 9.5 ms
  // after RST_N rises and the window ends 20 ms after it.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      discharge_clocks <= 15'd3;
    end else if (in_pulse && pulse_stop) begin
      discharge_clocks <= '0;
    end else if (discharge_clocks < 15'(TimerClocks)) begin
      discharge_clocks <= discharge_clocks + 15'd1;
    end
  end

  // Switch the discharge legs
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      dis <= 3'b001;
    end else if (accept || in_pulse) begin
      dis <= 3'b000;
    end else begin
      dis <= {discharge_clocks >= 15'(Leg3Clocks), discharge_clocks >= 15'(Leg2Clocks), 1'b1};
    end
  end

  // Load the code into the mirror between pulses
  // The groups stay off, so the code's units feed only the mirror reference,
  // and a pulse starts on a settled mirror gate line however low the code.
  logic load_lines;

  assign load_lines = en_sync && ready;

  // Sequence calibration and pulses
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state        <= Idle;
      rt           <= '0;
      ct           <= '0;
      grp_en       <= '0;
      cal          <= 1'b0;
      cmp_en       <= 1'b0;
      trim         <= 5'd16;
      ready        <= 1'b0;
      err          <= 1'b0;
      range_error  <= 1'b0;
      split_held   <= '0;
      pulse_clocks <= '0;
      trial_bit    <= '0;
      trial_clocks <= '0;
    end else begin
      case (state)

        // Wait for enable or a request
        // A range error holds ERR until the next calibration starts, and an
        // accepted request clears only a refusal.
        Idle: begin
          rt <= load_lines ? row_lines : '0;
          ct <= load_lines ? column_lines : '0;
          if (!en_sync) begin
            ready <= 1'b0;
          end else if (en_rise && grp_en == '0) begin
            state       <= CalSetup;
            cal         <= 1'b1;
            cmp_en      <= 1'b1;
            trim        <= 5'd16;
            ready       <= 1'b0;
            err         <= err && !range_error;
            range_error <= 1'b0;
          end else if (accept) begin
            state      <= PulseArm;
            split_held <= split;
            err        <= range_error;
          end else if (request) begin
            err <= 1'b1;
          end
        end

        // Turn on every unit
        CalSetup: begin
          if (!en_sync) begin
            state  <= Idle;
            cal    <= 1'b0;
            cmp_en <= 1'b0;
          end else begin
            state        <= CalSearch;
            rt           <= '1;
            ct           <= '1;
            trial_bit    <= 3'd4;
            trial_clocks <= '0;
          end
        end

        // Search the trim, MSB first
        // The synchroniser's first stage samples CMP three clocks into each
        // trial, and the decision follows two clocks later.
        CalSearch: begin
          if (!en_sync) begin
            state  <= Idle;
            rt     <= '0;
            ct     <= '0;
            cal    <= 1'b0;
            cmp_en <= 1'b0;
          end else if (trial_clocks != 3'(TrialClocks - 1)) begin
            trial_clocks <= trial_clocks + 3'd1;
          end else if (trial_bit != 3'd0) begin
            trim[trial_bit]     <= cmp_sync;
            trim[trial_bit - 1] <= 1'b1;
            trial_bit           <= trial_bit - 3'd1;
            trial_clocks        <= '0;
          end else begin
            state       <= Idle;
            trim[0]     <= cmp_sync;
            rt          <= '0;
            ct          <= '0;
            cal         <= 1'b0;
            cmp_en      <= 1'b0;
            ready       <= 1'b1;
            err         <= trim_at_end;
            range_error <= trim_at_end;
          end
        end

        // Load the groups after the legs open
        PulseArm: begin
          if (pulse_stop) begin
            state <= Idle;
            ready <= ready && en_sync;
          end else begin
            state        <= PulseOn;
            grp_en       <= group_lines;
            rt           <= row_lines;
            ct           <= column_lines;
            pulse_clocks <= '0;
          end
        end

        // Follow the code until the pulse ends
        // The lines are registered, so they follow CODE one clock late.
        PulseOn: begin
          if (pulse_stop) begin
            state  <= Idle;
            rt     <= load_lines ? row_lines : '0;
            ct     <= load_lines ? column_lines : '0;
            grp_en <= '0;
            ready  <= ready && en_sync;
          end else begin
            rt           <= row_lines;
            ct           <= column_lines;
            pulse_clocks <= pulse_clocks + 10'd1;
          end
        end

        default: state <= Idle;
      endcase
    end
  end

endmodule
