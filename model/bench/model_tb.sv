`timescale 1ns/1ps
// Runs of the pixel model: twofold steps (+run=step), slow ramps for the
// contrast thresholds (+run=ramp), 100 Hz flicker (+run=flicker) and the
// least step contrast that gives an event (+run=contrast). The array's
// acknowledge answers every request 200 ns after it rises and falls as soon
// as both requests are low.
module model_tb;
  import model_args::*;

  real  iph = 1e-9;
  logic en = 0, hold = 1, ack = 0;
  logic req_on, req_off;

  pixel_model pixel (.iph, .en, .hold, .ack, .req_on, .req_off);

  // acknowledge and event counts
  int   on_events = 0, off_events = 0;
  real  first_on = -1.0, first_off = -1.0;
  logic last_on = 0, last_off = 0;
  int   waited = 0;

  always #(STEP_NS) begin
    if (req_on && !last_on) begin
      on_events++;
      if (first_on < 0) first_on = $realtime;
    end
    if (req_off && !last_off) begin
      off_events++;
      if (first_off < 0) first_off = $realtime;
    end
    last_on = req_on;
    last_off = req_off;
    if (req_on || req_off) begin
      waited += STEP_NS;
      if (waited >= 200) ack = 1;
    end else begin
      waited = 0;
      ack = 0;
    end
  end

  task automatic clear_counts();
    on_events = 0;
    off_events = 0;
    first_on = -1.0;
    first_off = -1.0;
  endtask

  // light moves linearly from its present level to level over span ns
  task automatic ramp_to(real level, int span);
    real start = iph;
    for (int t = STEP_NS; t <= span; t += STEP_NS) begin
      #(STEP_NS);
      iph = start + (level - start) * t / span;
    end
  endtask

  // hold the pixel, settle at level, and arm it
  task automatic arm(real level, int settle_us);
    hold = 1;
    iph = level;
    #(settle_us * 1000);
    hold = 0;
    #40000;
  endtask

  // twofold step at 1 nA: first request of the right polarity, wrong ones in the 50 us after it
  task automatic step_run(real ratio);
    real first, start;
    int right, wrong;
    en = 1;
    arm(1e-9, 20);
    clear_counts();
    start = $realtime;
    ramp_to(ratio * 1e-9, 1000);
    #100000;
    first = ratio > 1.0 ? first_on : first_off;
    if (first < 0) $fatal(1, "no request follows the step of %g", ratio);
    right = ratio > 1.0 ? on_events : off_events;
    wrong = ratio > 1.0 ? off_events : on_events;
    $display("first_us = %.4f", (first - start) / 1000.0);
    $display("requests = %0d", right);
    $display("wrong = %0d", wrong);
  endtask

  // exponential ramp of 1 ms from 1 nA: ratio of light at the first request
  task automatic ramp_run(real direction);
    real start, level;
    en = 1;
    arm(1e-9, 20);
    clear_counts();
    start = $realtime;
    while ((direction > 0 ? first_on : first_off) < 0) begin
      #(STEP_NS);
      iph = 1e-9 * $exp(direction * ($realtime - start) * 1e-9 / 1e-3);
      if (iph > 2e-9 || iph < 0.5e-9) $fatal(1, "no request on a ramp to %g A", iph);
    end
    level = iph / 1e-9;
    if (direction > 0)
      $display("on_pct = %.4f", 100.0 * (level - 1.0));
    else
      $display("off_pct = %.4f", 100.0 * (1.0 - level));
  endtask

  // 100 Hz sine around mean with depth: ON events per rising half period and
  // OFF events per falling half over the counted periods, and the events of
  // the other polarity in each half, which should be none
  task automatic flicker_run(real mean, real depth, int periods);
    localparam int PERIOD_NS = 10_000_000;
    real phase;
    int on_at_peak, off_at_peak, on_falling, off_falling;
    if (mean <= 0.0 || depth <= 0.0 || depth >= 1.0 || periods < 1)
      $fatal(1, "flicker needs a positive mean, a depth between 0 and 1 and a period, not %g, %g, %0d",
             mean, depth, periods);
    en = 1;
    arm(mean, 50);
    on_falling = 0;
    off_falling = 0;
    for (int period = 0; period < periods + 1; period++) begin
      if (period == 1) clear_counts();
      for (int t = 0; t < PERIOD_NS; t += STEP_NS) begin
        #(STEP_NS);
        phase = 2.0 * 3.14159265358979 * t / PERIOD_NS;
        iph = mean * (1.0 + depth * $sin(phase));

        // light falls from the peak at a quarter period to the trough at three quarters
        if (period > 0 && t == PERIOD_NS / 4) begin
          on_at_peak = on_events;
          off_at_peak = off_events;
        end
        if (period > 0 && t == 3 * PERIOD_NS / 4) begin
          on_falling += on_events - on_at_peak;
          off_falling += off_events - off_at_peak;
        end
      end
    end
    $display("on_per_half = %.4f", real'(on_events) / periods);
    $display("off_per_half = %.4f", real'(off_events) / periods);
    $display("on_falling = %0d", on_falling);
    $display("off_rising = %0d", off_events - off_falling);
  endtask

  // does a step of ratio from 1 nA give an event of its polarity within 50 us?
  task automatic step_fires(real ratio, output bit fired);
    arm(1e-9, 30);
    clear_counts();
    ramp_to(ratio * 1e-9, 1000);
    #50000;
    fired = ratio > 1.0 ? on_events > 0 : off_events > 0;
  endtask

  // least contrast that fires, up and down, by bisection to 0.05%
  task automatic contrast_run();
    real low, high, middle;
    bit fired;
    en = 1;
    for (int direction = 1; direction >= -1; direction -= 2) begin
      low = 0.0;
      high = 0.6;
      step_fires(direction > 0 ? 1.0 + high : 1.0 - high, fired);
      if (!fired) $fatal(1, "a step of 60%% gives no event");
      while (high - low > 5e-4) begin
        middle = 0.5 * (low + high);
        step_fires(direction > 0 ? 1.0 + middle : 1.0 - middle, fired);
        if (fired) high = middle; else low = middle;
      end
      if (direction > 0)
        $display("step_on_pct = %.3f", 100.0 * high);
      else
        $display("step_off_pct = %.3f", 100.0 * high);
    end
  endtask

  initial begin
    string run;
    real ratio, direction, mean, depth;
    int periods;
    if (!$value$plusargs("run=%s", run)) $fatal(1, "no +run");
    #1000;
    case (run)
      "step": begin
        ratio = arg("ratio");
        step_run(ratio);
      end
      "ramp": begin
        ramp_run(1.0);
        ramp_run(-1.0);
      end
      "flicker": begin
        mean = arg("mean");
        depth = arg("depth");
        periods = int'(arg("periods"));
        flicker_run(mean, depth, periods);
      end
      "contrast": contrast_run();
      default: $fatal(1, "unknown run %s", run);
    endcase
    $finish;
  end

endmodule
