// Self-checking testbench of the sequencer

`timescale 1ns / 1ps

`define WAIT_FOR(condition, limit, what) \
  begin \
    int waited; \
    waited = 0; \
    while (!(condition) && waited < (limit)) begin \
      @(negedge clk); \
      waited++; \
    end \
    if (!(condition)) fail({"no ", what, " within the expected clocks"}); \
  end

module arkos_sequencer_tb;

  parameter int RING_CLOCKS = 50;

  localparam real PERIOD = 20.0;
  localparam int WAKE_CLOCKS = 40;
  localparam int RECHARGE_CLOCKS = 20;
  localparam int TIMEOUT_CLOCKS = 512;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       pd = 1'b1;
  logic [2:0] sel = 3'd3;
  logic       tx_req = 1'b0;
  logic [7:0] pre, boost, iso, dis, hold, rx;
  logic       ready, armed, bias_pd;

  int failures = 0;
  int cycle = 0;

  arkos_sequencer #(.RING_CLOCKS(RING_CLOCKS)) dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  always @(posedge clk) cycle <= cycle + 1;

  task automatic fail(string what);
    failures++;
    if (failures <= 50) $display("%t, clock %0d, RING_CLOCKS %0d: %s", $time, cycle, RING_CLOCKS, what);
  endtask

  // channel levels as {pre, boost, iso, dis, hold, rx}
  typedef enum {POWERDOWN, UNSELECTED, HOLD_LOW, RECEIVE, PRE_LOW, TRANSMIT, RELEASE} level_t;

  function automatic logic [5:0] levels(level_t level);
    case (level)
      POWERDOWN:  return 6'b000110;
      UNSELECTED: return 6'b101010;
      HOLD_LOW:   return 6'b101000;
      RECEIVE:    return 6'b101001;
      PRE_LOW:    return 6'b001010;
      TRANSMIT:   return 6'b010010;
      default:    return 6'b000110;
    endcase
  endfunction

  function automatic logic [5:0] channel(int i);
    return {pre[i], boost[i], iso[i], dis[i], hold[i], rx[i]};
  endfunction

  // Compares every output: channel `active` at `level`, the others at `rest`.
  task automatic expect_levels(int active, level_t level, level_t rest, logic want_ready,
                               logic want_armed, string step);
    logic [5:0] want;
    for (int i = 0; i < 8; i++) begin
      want = (i == active) ? levels(level) : levels(rest);
      if (channel(i) !== want)
        fail($sformatf("%s: channel %0d at %b, expected %b", step, i, channel(i), want));
    end
    if (ready !== want_ready) fail($sformatf("%s: ready %b, expected %b", step, ready, want_ready));
    if (armed !== want_armed) fail($sformatf("%s: armed %b, expected %b", step, armed, want_armed));
    if (bias_pd !== (rest == POWERDOWN))
      fail($sformatf("%s: bias_pd %b, expected %b", step, bias_pd, rest == POWERDOWN));
  endtask

  task automatic clocks(int count);
    repeat (count) @(negedge clk);
  endtask

  // Monitors

  // Outputs are flop outputs, so they move only on a clock edge or at reset.
  time last_edge = 0;
  always @(posedge clk) last_edge = $time;
  always @(pre, boost, iso, dis, hold, rx, ready, armed, bias_pd)
    if ($time > 0 && $time != last_edge && rst_n !== 1'b0)
      fail("output moved away from a clock edge");

  logic       reset_in_clock = 1'b1;
  logic [7:0] pre_last, boost_last, hold_last, rx_last;

  always @(negedge rst_n) reset_in_clock = 1'b1;

  always @(negedge clk) begin
    int away;
    away = 0;
    for (int i = 0; i < 8; i++) begin
      if (pre[i] && boost[i]) fail($sformatf("pre and boost of channel %0d high together", i));
      if (boost[i] && !boost_last[i] && pre_last[i])
        fail($sformatf("boost of channel %0d rose one clock after pre was high", i));
      if (pre[i] && !pre_last[i] && boost_last[i])
        fail($sformatf("pre of channel %0d rose one clock after boost was high", i));
      if (rx[i] && hold[i]) fail($sformatf("rx and hold of channel %0d high together", i));
      if (!reset_in_clock && hold[i] !== hold_last[i] && rx[i] !== rx_last[i])
        fail($sformatf("hold and rx of channel %0d changed on the same clock", i));
      if (channel(i) !== levels(UNSELECTED)) away++;
    end
    if (!bias_pd && away > 1) fail($sformatf("%0d channels away from the unselected levels", away));
    if ($countones(boost) > 1) fail("boost high on several channels");
    if (armed && boost == 8'd0) fail("armed without boost");
    if (bias_pd && iso != 8'd0) fail("iso high in power-down");
    pre_last = pre;
    boost_last = boost;
    hold_last = hold;
    rx_last = rx;
    reset_in_clock = !rst_n;
  end

  // iso may rise only two clocks or more after boost fell, reset included
  for (genvar i = 0; i < 8; i++) begin : guard
    realtime boost_fell = 0.0;
    always @(negedge boost[i]) boost_fell = $realtime;
    always @(posedge iso[i])
      if ($realtime - boost_fell < 2.0 * PERIOD - 0.5)
        fail($sformatf("iso of channel %0d rose %0.1f ns after boost fell", i, $realtime - boost_fell));
  end

  // clock edges inside the gate, counted in power-down
  int gated_edges = 0;
  always @(posedge dut.gated_clk) gated_edges++;

  task automatic expect_clock_stopped(string step);
    int edges_at_start;
    edges_at_start = gated_edges;
    clocks(20);
    if (gated_edges != edges_at_start) fail($sformatf("%s: %0d gated clock edges in power-down", step, gated_edges - edges_at_start));
    if (bias_pd !== 1'b1) fail($sformatf("%s: bias_pd low in power-down", step));
  endtask

  // Sequences

  // Called with pd just released: checks the wake-up and entry into receive.
  // The wake_ready limit of the macro is 1000 ns from pd falling to ready.
  task automatic check_wake(int active, string step);
    realtime released;
    released = $realtime;
    `WAIT_FOR(bias_pd === 1'b0, 10, {step, " wake"})
    for (int k = 0; k < WAKE_CLOCKS; k++) begin
      expect_levels(active, UNSELECTED, UNSELECTED, 1'b0, 1'b0, {step, ", waking"});
      clocks(1);
    end
    expect_levels(active, UNSELECTED, UNSELECTED, 1'b1, 1'b0, {step, ", ready"});
    if ($realtime - released > 1000.0)
      fail($sformatf("%s: ready %0.1f ns after pd fell", step, $realtime - released));
    clocks(1);
    expect_levels(active, HOLD_LOW, UNSELECTED, 1'b1, 1'b0, {step, ", hold low"});
    clocks(1);
    expect_levels(active, RECEIVE, UNSELECTED, 1'b1, 1'b0, {step, ", receive"});
  endtask

  // Called in receive on `active`: raises tx_req and checks the entry up to armed.
  task automatic start_transmit(int active, string step);
    @(negedge clk) tx_req = 1'b1;
    `WAIT_FOR(rx[active] === 1'b0, 6, {step, " transmit entry"})
    expect_levels(active, HOLD_LOW, UNSELECTED, 1'b1, 1'b0, {step, ", rx off"});
    clocks(1);
    expect_levels(active, UNSELECTED, UNSELECTED, 1'b1, 1'b0, {step, ", hold up"});
    clocks(1);
    expect_levels(active, PRE_LOW, UNSELECTED, 1'b1, 1'b0, {step, ", pre off"});
    for (int k = 0; k < 3; k++) begin
      clocks(1);
      expect_levels(active, TRANSMIT, UNSELECTED, 1'b1, k == 2, {step, ", boost"});
    end
  endtask

  // Called on the clock boost fell: release, recovery, recharge and return to receive.
  task automatic check_release(int active, int next_active, string step);
    int last;
    last = 2 + ((RING_CLOCKS + 2 > RECHARGE_CLOCKS + 2) ? RING_CLOCKS + 2 : RECHARGE_CLOCKS + 2);
    for (int k = 0; k < last; k++) begin
      logic want_ready;
      want_ready = k >= 2 + RECHARGE_CLOCKS;
      if (k < 2)
        expect_levels(active, RELEASE, UNSELECTED, 1'b0, 1'b0, {step, ", release"});
      else if (k < 2 + RING_CLOCKS)
        expect_levels(active, UNSELECTED, UNSELECTED, want_ready, 1'b0, {step, ", ringing"});
      else if (k == 2 + RING_CLOCKS)
        expect_levels(next_active, HOLD_LOW, UNSELECTED, want_ready, 1'b0, {step, ", hold low"});
      else
        expect_levels(next_active, RECEIVE, UNSELECTED, want_ready, 1'b0, {step, ", receive"});
      clocks(1);
    end
  endtask

  task automatic end_transmit(int active, string step);
    @(negedge clk) tx_req = 1'b0;
    `WAIT_FOR(boost[active] === 1'b0, 6, {step, " release"})
    check_release(active, active, step);
  endtask

  // Stays `count` clocks in receive on `active` with no transmit.
  task automatic expect_no_transmit(int active, int count, string step);
    for (int k = 0; k < count; k++) begin
      expect_levels(active, RECEIVE, UNSELECTED, 1'b1, 1'b0, step);
      clocks(1);
    end
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // reset with the clock running, then power-down
    rst_n = 1'b0;
    #1;
    expect_levels(-1, POWERDOWN, POWERDOWN, 1'b0, 1'b0, "reset");
    clocks(4);
    rst_n = 1'b1;
    for (int k = 0; k < 10; k++) begin
      clocks(1);
      expect_levels(-1, POWERDOWN, POWERDOWN, 1'b0, 1'b0, "power-down after reset");
    end
    expect_clock_stopped("power-down after reset");

    // wake on channel 3
    pd = 1'b0;
    check_wake(3, "wake");
    expect_no_transmit(3, 10, "receive after wake");

    // channel change 3 to 6
    sel = 3'd6;
    `WAIT_FOR(rx[3] === 1'b0, 5, "channel change")
    expect_levels(3, HOLD_LOW, UNSELECTED, 1'b1, 1'b0, "change, old rx off");
    clocks(1);
    expect_levels(3, UNSELECTED, UNSELECTED, 1'b1, 1'b0, "change, old hold up");
    clocks(1);
    expect_levels(6, HOLD_LOW, UNSELECTED, 1'b1, 1'b0, "change, new hold low");
    clocks(1);
    expect_levels(6, RECEIVE, UNSELECTED, 1'b1, 1'b0, "change, new rx on");
    expect_no_transmit(6, 10, "receive after change");

    // transmit ended by tx_req, sel moved during the transmit
    start_transmit(6, "transmit");
    sel = 3'd1;
    for (int k = 0; k < 100; k++) begin
      clocks(1);
      expect_levels(6, TRANSMIT, UNSELECTED, 1'b1, 1'b1, "transmit held");
    end
    @(negedge clk) tx_req = 1'b0;
    `WAIT_FOR(boost[6] === 1'b0, 6, "release")
    check_release(6, 1, "end by tx_req");
    expect_no_transmit(1, 10, "receive after transmit");

    // time-out 512 clocks after boost rose, and no new transmit until tx_req toggles
    start_transmit(1, "time-out");
    for (int k = 3; k < TIMEOUT_CLOCKS; k++) begin
      clocks(1);
      expect_levels(1, TRANSMIT, UNSELECTED, 1'b1, 1'b1, "before time-out");
    end
    clocks(1);
    check_release(1, 1, "time-out");
    expect_no_transmit(1, 100, "tx_req still high after time-out");
    @(negedge clk) tx_req = 1'b0;
    expect_no_transmit(1, 10, "tx_req low after time-out");
    start_transmit(1, "transmit after time-out");
    end_transmit(1, "transmit after time-out");

    // request while ready is low, held until ready: ignored
    start_transmit(1, "short transmit");
    @(negedge clk) tx_req = 1'b0;
    `WAIT_FOR(boost[1] === 1'b0, 6, "short release")
    clocks(5);
    tx_req = 1'b1;
    `WAIT_FOR(ready === 1'b1 && rx[1] === 1'b1, RING_CLOCKS + RECHARGE_CLOCKS, "return to receive")
    expect_no_transmit(1, 100, "request while ready was low");
    @(negedge clk) tx_req = 1'b0;
    clocks(5);
    start_transmit(1, "request after the ignored one");
    end_transmit(1, "request after the ignored one");

    // power-down from receive: rx falls, then hold rises
    @(negedge clk) pd = 1'b1;
    `WAIT_FOR(rx[1] === 1'b0, 5, "rx off for power-down")
    if (hold[1] !== 1'b0) fail("hold rose with rx at power-down");
    clocks(1);
    expect_levels(-1, POWERDOWN, POWERDOWN, 1'b0, 1'b0, "power-down from receive");
    expect_clock_stopped("power-down from receive");

    // request during power-down and during the wake: both ignored
    tx_req = 1'b1;
    clocks(10);
    tx_req = 1'b0;
    clocks(5);
    pd = 1'b0;
    clocks(10);
    tx_req = 1'b1;
    `WAIT_FOR(rx[1] === 1'b1, WAKE_CLOCKS + 10, "receive after the wake")
    expect_no_transmit(1, 60, "request during the wake");
    @(negedge clk) tx_req = 1'b0;
    clocks(5);

    // tx_req raised during power-down and still high at the wake: ignored
    pd = 1'b1;
    clocks(10);
    tx_req = 1'b1;
    clocks(10);
    pd = 1'b0;
    check_wake(1, "wake with tx_req high");
    expect_no_transmit(1, 60, "tx_req high through the wake");
    @(negedge clk) tx_req = 1'b0;
    clocks(5);

    // pd during a transmit goes through release, then power-down
    start_transmit(1, "transmit before pd");
    clocks(10);
    pd = 1'b1;
    `WAIT_FOR(boost[1] === 1'b0, 6, "release for pd")
    expect_levels(1, RELEASE, UNSELECTED, 1'b0, 1'b0, "pd, release");
    clocks(1);
    expect_levels(1, RELEASE, UNSELECTED, 1'b0, 1'b0, "pd, release");
    clocks(1);
    expect_levels(-1, POWERDOWN, POWERDOWN, 1'b0, 1'b0, "pd, power-down");
    expect_clock_stopped("pd during transmit");
    tx_req = 1'b0;
    pd = 1'b0;
    check_wake(1, "wake after pd in transmit");

    // pd pulse in a transmit that ends right after boost falls
    start_transmit(1, "transmit before a pd pulse");
    clocks(10);
    pd = 1'b1;
    `WAIT_FOR(boost[1] === 1'b0, 6, "release for the pd pulse")
    pd = 1'b0;
    tx_req = 1'b0;
    `WAIT_FOR(ready === 1'b1 && rx[1] === 1'b1, 200, "receive after the pd pulse")
    expect_no_transmit(1, 10, "receive after the pd pulse");

    // reset during a transmit, then a wake
    start_transmit(1, "transmit before reset");
    clocks(10);
    #3 rst_n = 1'b0;
    #1 expect_levels(-1, POWERDOWN, POWERDOWN, 1'b0, 1'b0, "reset in transmit");
    clocks(3);
    tx_req = 1'b0;
    rst_n = 1'b1;
    check_wake(1, "wake after reset in transmit");

    // reset pulse shorter than a clock, during a transmit
    start_transmit(1, "transmit before a short reset");
    clocks(10);
    #3 rst_n = 1'b0;
    #2 rst_n = 1'b1;
    expect_levels(-1, POWERDOWN, POWERDOWN, 1'b0, 1'b0, "short reset in transmit");
    tx_req = 1'b0;
    check_wake(1, "wake after a short reset");

    // sel and tx_req change together: the transmit goes to the new channel
    @(negedge clk);
    sel = 3'd5;
    tx_req = 1'b1;
    `WAIT_FOR(boost !== 8'd0, 20, "transmit on the new channel")
    if (boost !== 8'b0010_0000) fail($sformatf("boost %b, expected channel 5", boost));
    @(negedge clk) tx_req = 1'b0;
    `WAIT_FOR(boost[5] === 1'b0, 6, "release of channel 5")
    check_release(5, 5, "new channel");

    // every channel once
    for (int c = 0; c < 8; c++) begin
      @(negedge clk) sel = c[2:0];
      `WAIT_FOR(rx[c] === 1'b1, 8, "receive on each channel")
      start_transmit(c, $sformatf("channel %0d", c));
      end_transmit(c, $sformatf("channel %0d", c));
    end

    $display("failures = %0d", failures);
    $finish;
  end

  // overall bound on the run
  initial begin
    #2ms;
    fail("bench did not finish");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
