`timescale 1ns/1ps
// Reset switch: the requests follow the comparators unless hold is high or
// the biases are off. ack, hold or biases off keep the amplifier in reset,
// and it opens one refractory time after the last of them falls.
module reset_switch (
  input  logic tick,
  input  logic en,
  input  logic hold,
  input  logic ack,
  input  logic on,
  input  logic off,
  output logic req_on,
  output logic req_off,
  output logic rst
);
  import model_args::*;

  real refractory, remaining;

  initial begin
    refractory = arg("refractory_us") * 1e-6;
    remaining = refractory;
  end

  always @(posedge tick) begin
    if (!en || hold || ack)
      remaining <= refractory;
    else if (remaining > 0.0)
      remaining <= remaining - STEP;
  end

  assign rst = !en || hold || ack || remaining > 0.0;
  assign req_on = en && !hold && on;
  assign req_off = en && !hold && off;

endmodule
