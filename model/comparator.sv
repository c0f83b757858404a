`timescale 1ns/1ps
// Comparator: trips once vdiff has stayed past its trip level (relative to
// the reset level) for the delay, and clears as soon as it is back
module comparator #(
  parameter string NAME  = "on",
  parameter bit    ABOVE = 0
) (
  input  logic tick,
  input  real  vdiff,
  output logic trip
);
  import model_args::*;

  real level, delay, elapsed;

  initial begin
    level = arg({NAME, "_trip_mv"}) * 1e-3;
    delay = arg({NAME, "_delay_us"}) * 1e-6;
    elapsed = 0.0;
    trip = 0;
  end

  always @(posedge tick) begin
    if (ABOVE ? vdiff > level : vdiff < level) begin
      if (elapsed >= delay)
        trip <= 1;
      else
        elapsed <= elapsed + STEP;
    end else begin
      elapsed <= 0.0;
      trip <= 0;
    end
  end

endmodule
