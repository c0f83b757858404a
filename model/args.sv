`timescale 1ns/1ps
// Parameters of the pixel model, read from plusargs
package model_args;

  // every stage advances on one fixed step
  localparam real STEP = 10e-9;
  localparam int STEP_NS = 10;

  function automatic real arg(string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "pixel model: no +%s", name);
    return value;
  endfunction

endpackage
