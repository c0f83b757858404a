`timescale 1ns/1ps
// Change amplifier: vdiff (relative to its reset level) is held at 0 while
// rst is high. When the switch opens it steps by the release offset, and
// from then on follows -gain times the change of vsf since the release,
// through one time constant. Gain and time constant are taken apart for vdiff
// falling (ON) and rising (OFF), because the output stage compresses upward.
module change_amp (
  input  logic tick,
  input  real  vsf,
  input  logic rst,
  output real  vdiff
);
  import model_args::*;

  real gain_on, gain_off, tau_on, tau_off, release_step;
  real stored;
  bit  armed;

  initial begin
    gain_on = arg("amp_gain_on");
    gain_off = arg("amp_gain_off");
    tau_on = arg("amp_tau_us_on") * 1e-6;
    tau_off = arg("amp_tau_us_off") * 1e-6;
    release_step = arg("release_mv") * 1e-3;
    vdiff = 0.0;
    stored = 0.0;
    armed = 0;
  end

  always @(posedge tick) begin
    real change;
    change = vsf - stored;
    if (rst) begin
      vdiff <= 0.0;
      stored <= vsf;
      armed <= 0;
    end else if (!armed) begin
      vdiff <= release_step;
      armed <= 1;
    end else if (change > 0.0)
      vdiff <= vdiff + STEP * (release_step - gain_on * change - vdiff) / tau_on;
    else
      vdiff <= vdiff + STEP * (release_step - gain_off * change - vdiff) / tau_off;
  end

endmodule
