// ------------------------------------------------------------------------------
// rx_frontend_model.sv    pad comparator with trim, cal switch and settling
// ------------------------------------------------------------------------------
`timescale 1ps/1ps

module rx_frontend_model #(
  parameter int LANE = 0
) (
  input  real        pad_mv,
  input  logic       cal,
  input  logic [4:0] trim,
  input  real        vref_mv,
  input  real        offset_mv,
  input  real        trim_step_mv,
  input  real        trim_zero_code,
  input  real        settle_ns,
  input  real        delay_ps,
  output logic       dout,
  output logic       listening
);

  import towstack_checks::*;

  // state in use: none until the power-up settling ends
  bit   applied     = 0;
  int   code        = 0;
  logic cal_applied = 1'b0;
  logic decision    = 1'b0;
  logic next;
  real  threshold_mv;
  real  output_ps;

  // settling
  int changes = 0;
  int settled = -1;

  initial begin
    dout      = 1'b0;
    listening = 1'b0;
    #1;
    restart_settling();
  end

  always @(cal, trim)
    restart_settling();

  task restart_settling();
    changes++;
    settled <= #(settle_ns * 1000.0) changes;
  endtask

  // A change inside the settling time restarts it, so the new state is taken
  // settle_ns after the last change.
  always @(settled)
    if (settled == changes)
      apply();

  task apply();
    if (checks_evaluate(TRIM_RANGE, LANE) && $isunknown(trim))
      checks_fire(TRIM_RANGE, LANE, $realtime, $sformatf("trim code %b taken", trim));
    if (!$isunknown(trim))
      code = trim;
    if (cal === 1'b0 || cal === 1'b1)
      cal_applied = cal;
    applied = 1;
    output_ps = delay_ps > 0.0 ? delay_ps : 0.0;
    listening <= #(output_ps) !cal_applied;
    decide();
  endtask

  // Threshold(code, cal): with cal low the front end adds half a step, so a
  // search that ends on the last code with dout high leaves a residual within
  // half a step of zero. In cal mode the pad input sits at the reference.
  task decide();
    threshold_mv = vref_mv + offset_mv + (code - trim_zero_code) * trim_step_mv
                 + (cal_applied ? 0.0 : trim_step_mv / 2.0);
    next = cal_applied ? vref_mv > threshold_mv : pad_mv > threshold_mv;
    if (next !== decision) begin
      decision = next;
      dout <= #(output_ps) next;
    end
  endtask

  always @(pad_mv)
    if (applied && !cal_applied) begin
      next = pad_mv > threshold_mv;
      if (next !== decision) begin
        decision = next;
        dout <= #(output_ps) next;
      end
    end

  always @(vref_mv, offset_mv, trim_step_mv, trim_zero_code, delay_ps)
    if (applied) begin
      output_ps = delay_ps > 0.0 ? delay_ps : 0.0;
      decide();
    end

endmodule
