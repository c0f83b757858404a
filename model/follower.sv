`timescale 1ns/1ps
// Source follower: a gain below one and one time constant into C1
module follower (
  input  logic tick,
  input  real  vpr,
  output real  vsf
);
  import model_args::*;

  real gain, tau;
  bit  settled;

  initial begin
    gain = arg("sf_gain");
    tau = arg("sf_tau_us") * 1e-6;
    vsf = 0.0;
    settled = 0;
  end

  always @(posedge tick) begin
    if (!settled) begin
      vsf <= gain * vpr;
      settled <= 1;
    end else
      vsf <= vsf + STEP * (gain * vpr - vsf) / tau;
  end

endmodule
