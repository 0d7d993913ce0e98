// Controller bench reporting

package ctrl_bench_report;

  timeunit 1ns;
  timeprecision 1ps;

  // A cathode sinks above a fifth of its 5 uA step
  localparam real SinkFloor = 1.0e-6;

  string case_name = "start";
  bit    case_known = 1'b0;
  int    case_failures = 0;
  int    case_hazards = 0;
  string first_hazard = "";
  int    checks = 0;
  int    failures = 0;
  int    known_misses = 0;

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Print a share as a signed percentage
  function automatic string percent(input real share, input int digits = 3);
    string sign;
    sign = share < -0.5e-5 ? "-" : "+";
    if (digits == 1) return $sformatf("%s%.1f%%", sign, magnitude(share) * 100.0);
    return $sformatf("%s%.3f%%", sign, magnitude(share) * 100.0);
  endfunction

  // Count a failed check against its case
  // A case on the list of known misses prints MISS and counts apart, so the
  // bench's failure figure holds only new faults.
  function automatic void check(input bit condition, input string message);
    checks++;
    if (condition) return;
    case_failures++;
    if (case_known) begin
      known_misses++;
      $display("MISS %s: %s", case_name, message);
    end else begin
      failures++;
      $display("FAIL %s: %s", case_name, message);
    end
  endfunction

  // Note a hazard that a monitor saw
  // The case checks the count once at its end, so a stuck fault prints one line.
  function automatic void hazard(input string message);
    if (case_hazards == 0) first_hazard = message;
    case_hazards++;
  endfunction

  function automatic void begin_case(input string name, input bit known = 1'b0);
    string note;
    note          = known ? " (a known miss)" : "";
    case_name     = name;
    case_known    = known;
    case_failures = 0;
    case_hazards  = 0;
    $display("case %s%s: running at %0.3f ms", name, note, $realtime / 1.0e6);
  endfunction

  function automatic void end_case();
    check(case_hazards == 0, $sformatf("%0d hazards, the first %s", case_hazards, first_hazard));
    if (case_known && case_failures == 0)
      $display("case %s: passed, so it can leave the list of known misses", case_name);
    else
      $display("case %s: %0d failed checks", case_name, case_failures);
  endfunction

  function automatic void summary(input string bench);
    $display("%s: %0d checks, %0d failed, %0d known misses", bench, checks, failures, known_misses);
  endfunction

endpackage
