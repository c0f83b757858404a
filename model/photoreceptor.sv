`timescale 1ns/1ps
// Photoreceptor: vpr (relative to its level at 1 nA) moves by gain per
// e-fold of light, through a second-order response whose time constant and
// damping follow the light. Both are taken at 100 pA, 1 nA and 10 nA and
// interpolated in log(iph), held beyond the ends.
module photoreceptor (
  input  logic tick,
  input  real  iph,
  output real  vpr
);
  import model_args::*;

  real gain;
  real tau_dim, tau_mid, tau_bright;
  real zeta_dim, zeta_mid, zeta_bright;
  real slope;
  bit  settled;

  initial begin
    gain        = arg("pr_gain_mv") * 1e-3;
    tau_dim     = arg("pr_tau_100p_us") * 1e-6;
    tau_mid     = arg("pr_tau_1n_us") * 1e-6;
    tau_bright  = arg("pr_tau_10n_us") * 1e-6;
    zeta_dim    = arg("pr_zeta_100p");
    zeta_mid    = arg("pr_zeta_1n");
    zeta_bright = arg("pr_zeta_10n");
    vpr = 0.0;
    slope = 0.0;
    settled = 0;
  end

  // decades from 1 nA, within the three levels
  function automatic real decades(real current);
    real x = $log10((current > 1e-15 ? current : 1e-15) / 1e-9);
    return x < -1.0 ? -1.0 : (x > 1.0 ? 1.0 : x);
  endfunction

  function automatic real between(real x, real dim, real mid, real bright);
    return x < 0.0 ? mid + (mid - dim) * x : mid + (bright - mid) * x;
  endfunction

  // tau^2 vpr'' + 2 zeta tau vpr' + vpr = gain ln(iph / 1 nA)
  always @(posedge tick) begin
    real x, tau, zeta, target, next_slope;
    x = decades(iph);
    tau = $exp(between(x, $ln(tau_dim), $ln(tau_mid), $ln(tau_bright)));
    zeta = between(x, zeta_dim, zeta_mid, zeta_bright);
    target = gain * $ln((iph > 1e-15 ? iph : 1e-15) / 1e-9);
    if (!settled) begin
      vpr <= target;
      settled <= 1;
    end else begin
      next_slope = slope + STEP * (target - vpr - 2.0 * zeta * tau * slope) / (tau * tau);
      slope <= next_slope;
      vpr <= vpr + STEP * next_slope;
    end
  end

endmodule
