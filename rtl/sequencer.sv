`timescale 1ns/1ps

// Wake-up sequencer of the pixel. A wake request, once it has passed a
// two-flop synchroniser, turns the biases on and starts a count of hold_cycles
// clock cycles (never fewer than 8), after which the pixel's hold is released.
// A sampled low on wake returns everything to the reset state at once.
module sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       wake,
  input  logic [7:0] hold_cycles,
  output logic       bias_en,
  output logic       hold_n
);

  localparam logic [7:0] MIN_HOLD = 8'd8;

  logic       wake_meta, wake_sync;
  logic [7:0] count;

  // wake synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wake_meta <= 1'b0;
      wake_sync <= 1'b0;
    end else begin
      wake_meta <= wake;
      wake_sync <= wake_meta;
    end
  end

  // bias, count and release
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bias_en <= 1'b0;
      hold_n  <= 1'b0;
      count   <= 8'd0;
    end else if (!wake_sync) begin
      bias_en <= 1'b0;
      hold_n  <= 1'b0;
      count   <= 8'd0;
    end else if (!bias_en) begin
      bias_en <= 1'b1;
      count   <= (hold_cycles < MIN_HOLD) ? MIN_HOLD : hold_cycles;
    end else if (count == 8'd0) begin
      hold_n  <= 1'b1;
    end else begin
      count   <= count - 8'd1;
    end
  end

endmodule
