// ------------------------------------------------------------------------------
// towstack_checks.sv    procedural checks of the real-number models
// ------------------------------------------------------------------------------
`timescale 1ps/1ps

package towstack_checks;

  // check kinds
  localparam int SAMPLER_WINDOW = 0;
  localparam int TRIM_RANGE     = 1;
  localparam int CLOCK_STOP     = 2;
  localparam int KINDS          = 3;

  // Counts and masks are scalars per kind, since Icarus does not parse an
  // unpacked array with an initial value in a package.
  int         sampler_window_armed  = 0;
  int         sampler_window_fired  = 0;
  logic [9:0] sampler_window_disarm = '0;
  int         trim_range_armed      = 0;
  int         trim_range_fired      = 0;
  logic [9:0] trim_range_disarm     = '0;
  int         clock_stop_armed      = 0;
  int         clock_stop_fired      = 0;
  logic [9:0] clock_stop_disarm     = '0;

  function automatic string checks_name(input int kind);
    case (kind)
      SAMPLER_WINDOW: return "SAMPLER_WINDOW";
      TRIM_RANGE:     return "TRIM_RANGE";
      CLOCK_STOP:     return "CLOCK_STOP";
      default:        return "UNKNOWN_CHECK";
    endcase
  endfunction

  function automatic logic [9:0] checks_mask(input int kind);
    case (kind)
      SAMPLER_WINDOW: return sampler_window_disarm;
      TRIM_RANGE:     return trim_range_disarm;
      CLOCK_STOP:     return clock_stop_disarm;
      default:        return '1;
    endcase
  endfunction

  function automatic int checks_armed(input int kind);
    case (kind)
      SAMPLER_WINDOW: return sampler_window_armed;
      TRIM_RANGE:     return trim_range_armed;
      CLOCK_STOP:     return clock_stop_armed;
      default:        return 0;
    endcase
  endfunction

  function automatic int checks_fired(input int kind);
    case (kind)
      SAMPLER_WINDOW: return sampler_window_fired;
      TRIM_RANGE:     return trim_range_fired;
      CLOCK_STOP:     return clock_stop_fired;
      default:        return 0;
    endcase
  endfunction

  // One evaluation of an armed check: counted unless the bench has disarmed
  // that lane. Returns 1 when the caller must go on and judge it.
  function bit checks_evaluate(input int kind, input int lane);
    case (kind)
      SAMPLER_WINDOW: begin
        if (sampler_window_disarm[lane] === 1'b1)
          return 0;
        sampler_window_armed++;
      end
      TRIM_RANGE: begin
        if (trim_range_disarm[lane] === 1'b1)
          return 0;
        trim_range_armed++;
      end
      CLOCK_STOP: begin
        if (clock_stop_disarm[lane] === 1'b1)
          return 0;
        clock_stop_armed++;
      end
      default:
        return 0;
    endcase
    return 1;
  endfunction

  task automatic checks_fire(input int kind, input int lane, input realtime now_ps, input string detail);
    case (kind)
      SAMPLER_WINDOW: sampler_window_fired++;
      TRIM_RANGE:     trim_range_fired++;
      CLOCK_STOP:     clock_stop_fired++;
    endcase
    $display("towstack_checks: %s fired on lane %0d at %0.3f ns: %s",
             checks_name(kind), lane, now_ps / 1000.0, detail);
  endtask

  // bench controls
  task automatic checks_disarm(input int kind, input logic [9:0] lanes);
    case (kind)
      SAMPLER_WINDOW: sampler_window_disarm = sampler_window_disarm | lanes;
      TRIM_RANGE:     trim_range_disarm     = trim_range_disarm | lanes;
      CLOCK_STOP:     clock_stop_disarm     = clock_stop_disarm | lanes;
    endcase
  endtask

  task automatic checks_rearm(input int kind, input logic [9:0] lanes);
    case (kind)
      SAMPLER_WINDOW: sampler_window_disarm = sampler_window_disarm & ~lanes;
      TRIM_RANGE:     trim_range_disarm     = trim_range_disarm & ~lanes;
      CLOCK_STOP:     clock_stop_disarm     = clock_stop_disarm & ~lanes;
    endcase
  endtask

  task automatic checks_clear();
    sampler_window_armed = 0;
    sampler_window_fired = 0;
    trim_range_armed     = 0;
    trim_range_fired     = 0;
    clock_stop_armed     = 0;
    clock_stop_fired     = 0;
  endtask

  task automatic checks_report();
    for (int kind = 0; kind < KINDS; kind++)
      $display("towstack_checks: %-14s armed %0d fired %0d disarmed lanes 0x%03h",
               checks_name(kind), checks_armed(kind), checks_fired(kind), checks_mask(kind));
  endtask

endpackage
