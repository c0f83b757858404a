`timescale 1ns/1ps
// Real-number model of the pixel: photoreceptor, follower, change amplifier,
// ON and OFF comparators and the reset switch, each advanced on one fixed
// time step. Voltages are relative to their levels at 1 nA and at reset, so
// vdiff falls on ON and rises on OFF. en and hold are the level-shifted
// bias_en and the complement of hold_n.
module pixel_model (
  input  real  iph,
  input  logic en,
  input  logic hold,
  input  logic ack,
  output logic req_on,
  output logic req_off
);
  import model_args::*;

  logic tick = 0;
  real  vpr, vsf, vdiff;
  logic on, off, rst;

  always #(STEP_NS / 2) tick = ~tick;

  photoreceptor front (.tick, .iph, .vpr);
  follower buffer (.tick, .vpr, .vsf);
  change_amp amplifier (.tick, .vsf, .rst, .vdiff);
  comparator #(.NAME("on"), .ABOVE(0)) on_comparator (.tick, .vdiff, .trip(on));
  comparator #(.NAME("off"), .ABOVE(1)) off_comparator (.tick, .vdiff, .trip(off));
  reset_switch handshake (.tick, .en, .hold, .ack, .on, .off, .req_on, .req_off, .rst);

endmodule
