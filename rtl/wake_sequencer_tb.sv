`timescale 1ns / 1ps

module wake_sequencer_tb;

  localparam real Period = 10.0;
  localparam real Settle = 0.02;
  localparam int ReadyEdge = 14;
  localparam real ReadyLimit = 150.0;

  logic pd;
  logic ctl_clk = 1'b0;
  logic clock_running = 1'b1;
  wire  en_bias, en_front, en_back, ready;

  int edges = 0;
  int failures = 0;

  wake_sequencer dut (
      .pd      (pd),
      .ctl_clk (ctl_clk),
      .en_bias (en_bias),
      .en_front(en_front),
      .en_back (en_back),
      .ready   (ready)
  );

  // control clock
  always #(Period / 2) if (clock_running) ctl_clk = ~ctl_clk;

  // reference model
  // The and2b model has no delay, so a release of pd while ctl_clk is high is a
  // gated edge. The first flop may count or lose that runt edge, so both counts
  // stay allowed until the outputs show which one the sequencer followed, and
  // the other is ruled out until pd is next asserted. A dropped first edge is
  // treated the same way.
  logic counted_allowed = 1'b1;
  logic lost_allowed = 1'b0;
  logic dropping = 1'b0;

  always @(posedge pd) begin
    edges = 0;
    counted_allowed = 1'b1;
    lost_allowed = 1'b0;
  end

  always @(negedge pd) begin
    if (ctl_clk === 1'b1) edges = 1;
    counted_allowed = 1'b1;
    lost_allowed = ctl_clk === 1'b1 || dropping;
  end

  always @(posedge ctl_clk) if (pd === 1'b0) edges++;

  function automatic logic [3:0] expected(input int count);
    return {count >= 4, count >= 6, count >= 8, count >= ReadyEdge};
  endfunction

  // checker
  task automatic compare;
    logic [3:0] seen, counted, lost;
    logic counted_match, lost_match;
    seen = {en_bias, en_front, en_back, ready};
    counted = expected(edges);
    lost = expected(edges > 0 ? edges - 1 : 0);
    counted_match = counted_allowed && seen === counted;
    lost_match = lost_allowed && seen === lost;
    if (!counted_match && !lost_match) begin
      failures++;
      $display("%t en_bias en_front en_back ready %b, expected %b%s", $realtime, seen, counted,
               lost_allowed ? $sformatf(" or %b with the first edge lost", lost) : "");
    end else begin
      counted_allowed = counted_match;
      lost_allowed = lost_match;
    end
  endtask

  always @(ctl_clk or pd) begin
    #(Settle);
    compare();
  end

  // ready after release
  realtime released_at = 0.0;
  realtime ready_at = 0.0;
  realtime latest_ready = 0.0;

  always @(negedge pd) released_at = $realtime;
  always @(posedge ready) ready_at = $realtime;

  task automatic check_ready_time(input string label);
    if (ready !== 1'b1 || ready_at < released_at) begin
      failures++;
      $display("%t %s: ready has not risen since the release at %t", $realtime, label, released_at);
    end else begin
      if (ready_at - released_at > latest_ready) latest_ready = ready_at - released_at;
      if (ready_at - released_at > ReadyLimit) begin
        failures++;
        $display("%t %s: ready rose %0.2f ns after the release, over %0.1f ns", $realtime, label,
                 ready_at - released_at, ReadyLimit);
      end
    end
  endtask

  // stimulus
  task automatic wait_edges(input int count);
    repeat (count) @(posedge ctl_clk);
  endtask

  task automatic release_after(input real delay);
    @(posedge ctl_clk);
    #(delay) pd = 1'b0;
  endtask

  task automatic dropped_release_after(input real delay);
    @(posedge ctl_clk);
    #(delay);
    dropping = 1'b1;
    force dut.sequencer.lanes[0].clock_gate.X = 1'b0;
    pd = 1'b0;
    @(negedge ctl_clk);
    #(Settle / 2) release dut.sequencer.lanes[0].clock_gate.X;
    dropping = 1'b0;
  endtask

  task automatic assert_after(input real delay);
    @(posedge ctl_clk);
    #(delay) pd = 1'b1;
  endtask

  task automatic pulse_after(input real delay, input real width);
    assert_after(delay);
    #(width) pd = 1'b0;
  endtask

  task automatic hold_clock(input logic level, input int periods);
    if (level) @(posedge ctl_clk);
    else @(negedge ctl_clk);
    #1 clock_running = 1'b0;
    #(periods * Period) clock_running = 1'b1;
  endtask

  initial begin
    $timeformat(-9, 2, " ns", 0);
    #0.5 pd = 1'b1;
    wait_edges(3);

    // release at each tenth of a period
    // Each release lies 100 ps past its tenth so that none meets a clock edge,
    // where the zero-delay gate would race the clock.
    for (int tenth = 0; tenth < 10; tenth++) begin
      release_after(tenth * Period / 10 + 0.1);
      wait_edges(ReadyEdge + 3);
      check_ready_time($sformatf("release at tenth %0d", tenth));
      assert_after(2.3);
      wait_edges(2);
    end

    // first gated edge lost at each tenth
    // The gated clock is forced low from the release until ctl_clk next falls,
    // which drops the runt edge of a release while ctl_clk is high and the first
    // whole edge otherwise. The force is released a little after the fall so
    // that it never meets the gate's own falling output.
    for (int tenth = 0; tenth < 10; tenth++) begin
      dropped_release_after(tenth * Period / 10 + 0.1);
      wait_edges(ReadyEdge + 3);
      check_ready_time($sformatf("release at tenth %0d, first edge lost", tenth));
      assert_after(2.3);
      wait_edges(2);
    end

    // short pd pulses mid-sequence
    release_after(3.1);
    wait_edges(6);
    pulse_after(2.1, 4.0);
    wait_edges(5);
    pulse_after(7.3, 4.0);
    wait_edges(ReadyEdge + 3);

    // short pd pulses after ready
    pulse_after(4.6, 3.0);
    wait_edges(ReadyEdge + 3);
    pulse_after(8.2, 6.0);
    wait_edges(ReadyEdge + 3);

    // clock held low mid-sequence
    assert_after(2.3);
    wait_edges(2);
    release_after(6.1);
    wait_edges(6);
    hold_clock(1'b0, 6);
    wait_edges(ReadyEdge + 3);

    // clock held high mid-sequence
    assert_after(2.3);
    wait_edges(2);
    release_after(1.1);
    wait_edges(4);
    hold_clock(1'b1, 6);
    wait_edges(ReadyEdge + 3);

    $display("latest ready after a timed release: %0.2f ns", latest_ready);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
