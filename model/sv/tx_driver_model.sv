// ------------------------------------------------------------------------------
// tx_driver_model.sv    low-swing pad driver on the 0.4 V rail
// ------------------------------------------------------------------------------
`timescale 1ps/1ps

module tx_driver_model (
  input  logic din,
  input  logic stuck,
  input  logic stuck_value,
  input  real  swing_mv,
  input  real  vdrv_mv,
  output real  pad_mv
);

  logic level;

  // An unknown input leaves the pad at mid-rail, where neither predriver
  // branch would win.
  assign level  = stuck === 1'b1 ? stuck_value : din;
  assign pad_mv = level === 1'b1 ? (vdrv_mv + swing_mv) / 2.0
                : level === 1'b0 ? (vdrv_mv - swing_mv) / 2.0
                :                  vdrv_mv / 2.0;

endmodule
