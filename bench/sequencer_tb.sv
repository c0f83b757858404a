`timescale 1ns/1ps

// Sequencer bench with the pixel model: release edges, arming and wake drops
module sequencer_tb;

  localparam longint PERIOD = 1000;
  localparam longint FIRST_EDGE = PERIOD / 2;

  // request timing, in clock edges (1 us each)
  localparam int RESPONSE_EDGES = 20;
  localparam int QUIET_EDGES = 20;
  localparam int SETTLE_LIMIT = 300;
  localparam longint EDGE_LIMIT = 60000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       wake = 1'b0;
  logic [7:0] hold_cycles = 8'd32;
  logic       bias_en, hold_n;

  logic en, hold;
  logic ack = 1'b0;
  logic req_on, req_off;
  real  iph = 1e-9;

  int failures = 0;

  sequencer dut (
    .clk, .rst_n, .wake, .hold_cycles, .bias_en, .hold_n
  );

  // level shifters
  assign en = bias_en;
  assign hold = !hold_n;

  pixel_model pixel (
    .iph, .en, .hold, .ack, .req_on, .req_off
  );

  // 1 MHz clock, rising edges at 0.5 us, 1.5 us, ...
  initial forever #(PERIOD / 2) clk = ~clk;

  function automatic void fail(string message);
    failures++;
    $display("fail: %s", message);
  endfunction

  function automatic string now();
    return $sformatf("%0.3f us", $realtime / 1000.0);
  endfunction

  // Edges are numbered from 1 by their time, which keeps every record free of
  // races with the clocked processes.
  function automatic longint last_edge();
    longint t = $time;
    return t < FIRST_EDGE ? 0 : (t - FIRST_EDGE) / PERIOD + 1;
  endfunction

  function automatic bit on_edge();
    longint t = $time;
    return t >= FIRST_EDGE && (t - FIRST_EDGE) % PERIOD == 0;
  endfunction

  // Output changes are coded as edge * 2 + new value. Verilator wakes these
  // processes at time 0 with no change, so only a new value is logged.
  longint bias_log[$];
  longint hold_log[$];
  logic   bias_last = 1'b0;
  logic   hold_last = 1'b0;

  always @(bias_en) begin
    if (bias_en !== bias_last) begin
      if (!on_edge()) fail($sformatf("bias_en changed off a clock edge at %s", now()));
      bias_log.push_back(last_edge() * 2 + longint'(bias_en));
      bias_last = bias_en;
    end
  end

  always @(hold_n) begin
    if (hold_n !== hold_last) begin
      if (!on_edge()) fail($sformatf("hold_n changed off a clock edge at %s", now()));
      hold_log.push_back(last_edge() * 2 + longint'(hold_n));
      hold_last = hold_n;
    end
  end

  function automatic longint rise(longint edge_index);
    return edge_index * 2 + 1;
  endfunction

  function automatic longint fall(longint edge_index);
    return edge_index * 2;
  endfunction

  function automatic string changes(longint log[$]);
    string text = "";
    foreach (log[i]) begin
      text = {text, i > 0 ? ", " : "", log[i] % 2 == 1 ? "rise " : "fall ",
        $sformatf("%0d", log[i] / 2)};
    end
    return log.size() > 0 ? text : "none";
  endfunction

  function automatic void check_log(string label, string name, longint log[$], longint expected[$]);
    bit same = log.size() == expected.size();
    foreach (log[i]) begin
      if (same && log[i] != expected[i]) same = 0;
    end
    if (!same) begin
      fail($sformatf("%s: %s changes at edges {%s}, expected {%s}", label, name,
        changes(log), changes(expected)));
    end
  endfunction

  // clock edges from bias_en to the release, less one
  function automatic longint loaded(logic [7:0] count);
    return count < 8'd8 ? 64'd8 : 64'(count);
  endfunction

  function automatic void clear_logs();
    bias_log.delete();
    hold_log.delete();
  endfunction

  // wake samples
  longint low_samples = 0;
  longint first_low = 0;

  always @(posedge clk) begin
    if (!wake) begin
      if (low_samples == 0) first_low = last_edge();
      low_samples++;
    end
  end

  // array acknowledge
  int on_count = 0;
  int off_count = 0;

  always @(posedge req_on) on_count++;
  always @(posedge req_off) off_count++;

  initial forever begin
    wait (req_on || req_off);
    #200;
    if (req_on || req_off) begin
      ack = 1'b1;
      wait (!req_on && !req_off);
      ack = 1'b0;
    end
  end

  // no request while held
  always @(posedge req_on) begin
    if (hold) fail($sformatf("req_on rose at %s while hold was asserted", now()));
  end

  always @(posedge req_off) begin
    if (hold) fail($sformatf("req_off rose at %s while hold was asserted", now()));
  end

  // A request that was up when hold rose is given one half cycle to be
  // forced low, because the model acts only on its own time step.
  logic held_before = 1'b1;
  bit   flagged = 0;

  always @(negedge clk) begin
    if (hold && held_before && (req_on || req_off) && !flagged) begin
      fail($sformatf("a request stayed up at %s while hold was asserted", now()));
      flagged = 1;
    end
    if (!hold) flagged = 0;
    held_before = hold;
  end

  // bench limit
  initial begin
    #(EDGE_LIMIT * PERIOD);
    fail($sformatf("the bench ran past %0d clock edges", EDGE_LIMIT));
    $display("failures = %0d", failures);
    $finish;
  end

  // stepping

  task automatic at_edge(longint edge_index, longint offset);
    while (last_edge() < edge_index) @(posedge clk);
    #(offset);
  endtask

  task automatic after_next_edge(longint offset);
    @(posedge clk);
    #(offset);
  endtask

  // Wake is raised 250 ns after an edge. The next edge samples it and
  // bias_en rises two edges later.
  task automatic raise_wake(output longint bias_edge);
    after_next_edge(250);
    wake = 1'b1;
    bias_edge = last_edge() + 3;
  endtask

  // Light steps up and down by two while the pixel is held, 7 edges in all.
  task automatic flash(string label);
    after_next_edge(250);
    iph = iph * 2.0;
    repeat (2) @(posedge clk);
    iph = iph / 2.0;
    repeat (2) @(posedge clk);
    iph = iph / 2.0;
    repeat (2) @(posedge clk);
    iph = iph * 2.0;
    if (!hold) fail($sformatf("%s: the hold ended during the light steps", label));
  endtask

  // Waits until no request has come for QUIET_EDGES edges.
  task automatic quiet(string label);
    int calm = 0;
    int seen = on_count + off_count;
    for (int i = 0; i < SETTLE_LIMIT && calm < QUIET_EDGES; i++) begin
      @(posedge clk);
      if (req_on || req_off || ack || on_count + off_count != seen) calm = 0;
      else calm++;
      seen = on_count + off_count;
    end
    if (calm < QUIET_EDGES) begin
      fail($sformatf("%s: requests still coming %0d us on", label, SETTLE_LIMIT));
    end
  endtask

  task automatic respond(string label, real ratio, bit expect_on);
    int on_before = on_count;
    int off_before = off_count;
    int waited = 0;
    string step = expect_on ? "up" : "down";
    after_next_edge(250);
    if (hold) fail($sformatf("%s: the pixel is still held before the %s step", label, step));
    iph = iph * ratio;
    while (waited < RESPONSE_EDGES && on_count == on_before && off_count == off_before) begin
      @(posedge clk);
      waited++;
    end
    if (on_count == on_before && off_count == off_before) begin
      fail($sformatf("%s: no request within %0d us of the %s step", label, RESPONSE_EDGES, step));
    end else if (expect_on && off_count != off_before) begin
      fail($sformatf("%s: the up step raised req_off", label));
    end else if (!expect_on && on_count != on_before) begin
      fail($sformatf("%s: the down step raised req_on", label));
    end
  endtask

  // Armed pixel answers a step each way, ending at the light it started from.
  task automatic live(string label);
    quiet(label);
    respond(label, 2.0, 1'b1);
    quiet(label);
    respond(label, 0.5, 1'b0);
    quiet(label);
  endtask

  // Wake stays low, and the outputs must clear two edges after its first sample.
  task automatic sleep(string label);
    bit biased = bias_en;
    bit released = hold_n;
    longint sampled;
    longint expected_bias[$];
    longint expected_hold[$];
    clear_logs();
    after_next_edge(250);
    wake = 1'b0;
    sampled = last_edge() + 1;
    if (biased) expected_bias.push_back(fall(sampled + 2));
    if (released) expected_hold.push_back(fall(sampled + 2));
    at_edge(sampled + 4, 100);
    flash({label, ", asleep"});
    check_log({label, ", asleep"}, "bias_en", bias_log, expected_bias);
    check_log({label, ", asleep"}, "hold_n", hold_log, expected_hold);
  endtask

  // cases

  task automatic count_run(logic [7:0] count);
    string label = $sformatf("count %0d", count);
    longint hold_edges = loaded(count);
    longint bias_edge, release_edge;
    clear_logs();
    hold_cycles = count;
    raise_wake(bias_edge);
    release_edge = bias_edge + hold_edges + 1;
    at_edge(bias_edge, 0);
    flash(label);
    at_edge(release_edge + 2, 100);
    check_log(label, "bias_en", bias_log, '{rise(bias_edge)});
    check_log(label, "hold_n", hold_log, '{rise(release_edge)});
    if (hold_log.size() > 0 && bias_log.size() > 0 && hold_log[0] % 2 == 1 && bias_log[0] % 2 == 1) begin
      if (hold_log[0] / 2 - bias_log[0] / 2 != hold_edges + 1) begin
        fail($sformatf("%s: hold_n rose %0d edges after bias_en, expected %0d", label,
          hold_log[0] / 2 - bias_log[0] / 2, hold_edges + 1));
      end
    end
    live(label);
    sleep(label);
  endtask

  task automatic count_change(logic [7:0] first, logic [7:0] second);
    string label = $sformatf("count %0d changed to %0d", first, second);
    longint first_edges = loaded(first);
    longint second_edges = loaded(second);
    longint bias_edge;
    clear_logs();
    hold_cycles = first;
    raise_wake(bias_edge);
    at_edge(bias_edge + 4, 250);
    hold_cycles = second;
    at_edge(bias_edge + first_edges + 3, 100);
    check_log(label, "bias_en", bias_log, '{rise(bias_edge)});
    check_log(label, "hold_n", hold_log, '{rise(bias_edge + first_edges + 1)});
    sleep(label);

    label = {label, ", next wake"};
    clear_logs();
    raise_wake(bias_edge);
    at_edge(bias_edge + second_edges + 3, 100);
    check_log(label, "bias_en", bias_log, '{rise(bias_edge)});
    check_log(label, "hold_n", hold_log, '{rise(bias_edge + second_edges + 1)});
    live(label);
    sleep(label);
  endtask

  // A drop of length ns, starting offset ns after an edge, is sampled low on
  // samples edges. Each sample holds the synchroniser low one more edge, so
  // after k samples from edge s the outputs clear at s + 2 and bias_en rises
  // again at s + k + 2.
  task automatic drop(string label, longint length, longint offset, longint samples);
    low_samples = 0;
    after_next_edge(offset);
    wake = 1'b0;
    #(length);
    wake = 1'b1;
    if (low_samples != samples) begin
      fail($sformatf("%s: the drop was sampled %0d times, the case expects %0d", label,
        low_samples, samples));
    end
  endtask

  task automatic drop_counting(longint length, longint offset, longint samples);
    string label = $sformatf("%0d ns wake drop while counting, %0d ns after an edge", length, offset);
    longint hold_edges = 32;
    longint bias_edge, rewake_edge;
    longint expected_bias[$];
    longint expected_hold[$];
    clear_logs();
    hold_cycles = 8'(hold_edges);
    raise_wake(bias_edge);
    at_edge(bias_edge + 10, 100);
    drop(label, length, offset, samples);
    expected_bias.push_back(rise(bias_edge));
    if (low_samples == 0) begin
      expected_hold.push_back(rise(bias_edge + hold_edges + 1));
      at_edge(bias_edge + hold_edges + 3, 100);
    end else begin
      rewake_edge = first_low + low_samples + 2;
      expected_bias.push_back(fall(first_low + 2));
      expected_bias.push_back(rise(rewake_edge));
      expected_hold.push_back(rise(rewake_edge + hold_edges + 1));
      at_edge(rewake_edge + hold_edges + 3, 100);
    end
    check_log(label, "bias_en", bias_log, expected_bias);
    check_log(label, "hold_n", hold_log, expected_hold);
    live(label);
    sleep(label);
  endtask

  task automatic drop_armed(longint length, longint offset, longint samples);
    string label = $sformatf("%0d ns wake drop while armed, %0d ns after an edge", length, offset);
    logic [7:0] count = 8'd5;
    longint hold_edges = loaded(count);
    longint bias_edge, rewake_edge, drop_end;
    longint expected_bias[$];
    longint expected_hold[$];
    clear_logs();
    hold_cycles = count;
    raise_wake(bias_edge);
    at_edge(bias_edge + hold_edges + 3, 100);
    check_log(label, "bias_en", bias_log, '{rise(bias_edge)});
    check_log(label, "hold_n", hold_log, '{rise(bias_edge + hold_edges + 1)});
    live(label);

    clear_logs();
    drop(label, length, offset, samples);
    drop_end = last_edge();
    if (low_samples == 0) begin
      at_edge(drop_end + hold_edges + 5, 100);
    end else begin
      rewake_edge = first_low + low_samples + 2;
      expected_bias.push_back(fall(first_low + 2));
      expected_bias.push_back(rise(rewake_edge));
      expected_hold.push_back(fall(first_low + 2));
      expected_hold.push_back(rise(rewake_edge + hold_edges + 1));
      at_edge(rewake_edge + hold_edges + 3, 100);
    end
    check_log(label, "bias_en", bias_log, expected_bias);
    check_log(label, "hold_n", hold_log, expected_hold);
    live({label, ", after the drop"});
    sleep(label);
  endtask

  // drop lengths and offsets in ns, with the samples each must take
  longint drops[6][3] = '{
    '{300, 250, 0},
    '{300, 850, 1},
    '{1000, 250, 1},
    '{1000, 850, 1},
    '{1500, 250, 1},
    '{1500, 850, 2}
  };

  logic [7:0] counts[6] = '{8'd0, 8'd1, 8'd8, 8'd32, 8'd95, 8'd255};

  initial begin
    // reset, wake low
    at_edge(3, 250);
    if (bias_en !== 1'b0 || hold_n !== 1'b0) begin
      fail($sformatf("in reset bias_en = %b and hold_n = %b", bias_en, hold_n));
    end
    rst_n = 1'b1;
    flash("after reset");
    if (bias_log.size() > 0 || hold_log.size() > 0) begin
      fail($sformatf("outputs changed with wake low: bias_en {%s}, hold_n {%s}",
        changes(bias_log), changes(hold_log)));
    end

    foreach (counts[i]) count_run(counts[i]);

    count_change(8'd40, 8'd3);
    count_change(8'd20, 8'd200);

    foreach (drops[i]) drop_counting(drops[i][0], drops[i][1], drops[i][2]);
    foreach (drops[i]) drop_armed(drops[i][0], drops[i][1], drops[i][2]);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
