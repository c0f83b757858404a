`timescale 1ns/1ps

// Reset test of the sequencer with unknown and toggling inputs
module sequencer_reset_tb;

  localparam int PERIOD = 1000;

  logic       clk = 1'bx;
  logic       rst_n = 1'bx;
  logic       wake = 1'bx;
  logic [7:0] hold_cycles = 8'bx;
  logic       bias_en, hold_n;

  int     unknown_outputs = 0;
  int     failures = 0;
  integer seed = 7;

  // Outputs are not judged before the first reset, must be 0 in reset and
  // after it with wake low, and must be known while the sequencer runs.
  typedef enum {UNCHECKED, LOW, KNOWN} expectation_t;
  expectation_t expectation = UNCHECKED;

  sequencer dut (
    .clk, .rst_n, .wake, .hold_cycles, .bias_en, .hold_n
  );

  // 1 MHz clock, unknown for the first quarter period
  bit clock_unknown = 0;

  initial begin
    #(PERIOD / 4) clk = 1'b0;
    #(PERIOD / 4);
    forever begin
      clk = clock_unknown ? 1'bx : 1'b1;
      #(PERIOD / 2) clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  function automatic string now();
    return $sformatf("%0.3f us", $realtime / 1000.0);
  endfunction

  task automatic check_output(string name, logic value, string when);
    if (value === 1'bx || value === 1'bz) begin
      unknown_outputs++;
      $display("unknown: %s = %b %s at %s", name, value, when, now());
    end else if (expectation == LOW && value !== 1'b0) begin
      failures++;
      $display("fail: %s = %b %s at %s", name, value, when, now());
    end
  endtask

  task automatic check_outputs(string when);
    if (expectation != UNCHECKED) begin
      check_output("bias_en", bias_en, when);
      check_output("hold_n", hold_n, when);
    end
  endtask

  // every clock edge, once the registers have taken it
  always @(posedge clk) begin
    #1;
    check_outputs("after a rising edge");
  end

  always @(negedge clk) begin
    #1;
    check_outputs("after a falling edge");
  end

  // one of 0, 1, x and z from the fixed seed
  function automatic logic level();
    case ($unsigned($random(seed)) % 4)
      0: return 1'b0;
      1: return 1'b1;
      2: return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  function automatic logic [7:0] pattern();
    logic [7:0] value;
    for (int i = 0; i < 8; i++) value[i] = level();
    return value;
  endfunction

  // Inputs change every quarter period. The bench starts 100 ns late, so
  // no change falls on a clock edge.
  task automatic stir(int quarters, bit with_wake);
    repeat (quarters) begin
      #(PERIOD / 4);
      if (with_wake) wake = level();
      hold_cycles = pattern();
    end
  endtask

  initial begin
    #100;

    // power-up with everything unknown
    stir(8, 1);

    // reset between edges, inputs still moving
    rst_n = 1'b0;
    expectation = LOW;
    #1;
    check_outputs("as reset is asserted");
    stir(16, 1);

    // Three clock cycles go high as x, and reset must still hold.
    clock_unknown = 1;
    stir(12, 1);
    clock_unknown = 0;
    stir(8, 1);

    // Release with wake low. hold_cycles keeps moving, because it is read
    // only when the count loads.
    wake = 1'b0;
    stir(1, 0);
    rst_n = 1'b1;
    stir(48, 0);

    // run to armed
    expectation = KNOWN;
    hold_cycles = 8'd8;
    wake = 1'b1;
    #(14 * PERIOD);
    if (bias_en !== 1'b1 || hold_n !== 1'b1) begin
      failures++;
      $display("fail: not armed 14 us after wake, bias_en = %b and hold_n = %b", bias_en, hold_n);
    end

    // reset again from armed
    rst_n = 1'b0;
    expectation = LOW;
    #1;
    check_outputs("as reset is asserted when armed");
    stir(16, 1);
    wake = 1'b0;
    stir(1, 0);
    rst_n = 1'b1;
    stir(48, 0);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
