`timescale 1ns / 1ps

module wake_sequencer_dual_tb;

  localparam real Period = 10.0;
  localparam real Settle = 0.02;
  localparam int ReadyEdge = 14;
  localparam real ReadyLimit = 150.0;
  localparam int A = 0;
  localparam int B = 1;

  logic [1:0] pd;
  logic ctl_clk = 1'b0;
  logic clock_running = 1'b1;
  wire en_bias, en_filter;
  wire [1:0] en_front, en_back, ready;

  int failures = 0;

  // ports by position, as the decks instantiate the netlist
  wake_sequencer_dual dut (
      pd[A],
      pd[B],
      ctl_clk,
      en_bias,
      en_filter,
      en_front[A],
      en_back[A],
      ready[A],
      en_front[B],
      en_back[B],
      ready[B]
  );

  // control clock
  always #(Period / 2) if (clock_running) ctl_clk = ~ctl_clk;

  function automatic string lane_name(input int lane);
    return lane == A ? "a" : "b";
  endfunction

  // reference model
  // Each lane counts its own gated edges. As in the single-lane testbench, a
  // release while ctl_clk is high or a forced-away first edge leaves two counts
  // allowed until the outputs show which one the lane followed. The shared
  // enables are compared against every pairing of the counts still allowed,
  // since a lane whose bias stage is hidden behind the other lane's can't yet
  // be told apart.
  int edges[2] = '{0, 0};
  logic [1:0] counted_allowed = 2'b11;
  logic [1:0] lost_allowed = 2'b00;
  logic [1:0] dropping = 2'b00;

  for (genvar lane = 0; lane < 2; lane++) begin : models
    always @(posedge pd[lane]) begin
      edges[lane] = 0;
      counted_allowed[lane] = 1'b1;
      lost_allowed[lane] = 1'b0;
    end

    always @(negedge pd[lane]) begin
      if (ctl_clk === 1'b1) edges[lane] = 1;
      counted_allowed[lane] = 1'b1;
      lost_allowed[lane] = ctl_clk === 1'b1 || dropping[lane];
    end

    always @(posedge ctl_clk) if (pd[lane] === 1'b0) edges[lane]++;
  end

  function automatic logic [7:0] expected(input int count_a, input int count_b);
    return {
      count_a >= 4 || count_b >= 4,
      count_a >= 6 || count_b >= 6,
      count_a >= 6,
      count_a >= 8,
      count_a >= ReadyEdge,
      count_b >= 6,
      count_b >= 8,
      count_b >= ReadyEdge
    };
  endfunction

  // checker
  task automatic compare;
    logic [7:0] seen, want;
    logic [1:0] lost, counted_match, lost_match;
    logic allowed, matched;
    int count[2];
    seen = {en_bias, en_filter, en_front[A], en_back[A], ready[A], en_front[B], en_back[B], ready[B]};
    counted_match = '0;
    lost_match = '0;
    matched = 1'b0;

    // each bit of lost marks a lane that dropped its first edge
    for (int pairing = 0; pairing < 4; pairing++) begin
      lost = pairing[1:0];
      allowed = 1'b1;
      for (int lane = 0; lane < 2; lane++) begin
        if (lost[lane]) begin
          allowed &= lost_allowed[lane];
          count[lane] = edges[lane] > 0 ? edges[lane] - 1 : 0;
        end else begin
          allowed &= counted_allowed[lane];
          count[lane] = edges[lane];
        end
      end
      if (allowed && seen === expected(count[A], count[B])) begin
        matched = 1'b1;
        lost_match |= lost;
        counted_match |= ~lost;
      end
    end

    if (!matched) begin
      failures++;
      want = expected(edges[A], edges[B]);
      $display("%t en_bias en_filter, front back ready a, b: %b %b, %b, %b; expected %b %b, %b, %b",
               $realtime, seen[7], seen[6], seen[5:3], seen[2:0], want[7], want[6], want[5:3],
               want[2:0]);
      $display("%t   gated edges a %0d, b %0d, first edge lost allowed a %b, b %b", $realtime,
               edges[A], edges[B], lost_allowed[A], lost_allowed[B]);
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
  realtime released_at[2] = '{0.0, 0.0};
  realtime ready_at[2] = '{0.0, 0.0};
  realtime latest_ready = 0.0;

  for (genvar lane = 0; lane < 2; lane++) begin : timers
    always @(negedge pd[lane]) released_at[lane] = $realtime;
    always @(posedge ready[lane]) ready_at[lane] = $realtime;
  end

  task automatic check_ready_time(input int lane, input string label);
    realtime delay;
    delay = ready_at[lane] - released_at[lane];
    if (ready[lane] !== 1'b1 || delay < 0) begin
      failures++;
      $display("%t %s: ready_%s has not risen since the release at %t", $realtime, label,
               lane_name(lane), released_at[lane]);
    end else begin
      if (delay > latest_ready) latest_ready = delay;
      if (delay > ReadyLimit) begin
        failures++;
        $display("%t %s: ready_%s rose %0.2f ns after the release, over %0.1f ns", $realtime, label,
                 lane_name(lane), delay, ReadyLimit);
      end
    end
  endtask

  // stimulus
  task automatic wait_edges(input int count);
    repeat (count) @(posedge ctl_clk);
  endtask

  task automatic release_after(input int lane, input real delay);
    @(posedge ctl_clk);
    #(delay) pd[lane] = 1'b0;
  endtask

  task automatic assert_after(input int lane, input real delay);
    @(posedge ctl_clk);
    #(delay) pd[lane] = 1'b1;
  endtask

  task automatic pulse_after(input int lane, input real delay, input real width);
    assert_after(lane, delay);
    #(width) pd[lane] = 1'b0;
  endtask

  // The force is released a little after ctl_clk falls so that it never meets
  // the gate's own falling output. Hierarchical names take constant indices.
  task automatic dropped_release_after(input int lane, input real delay);
    @(posedge ctl_clk);
    #(delay);
    dropping[lane] = 1'b1;
    if (lane == A) force dut.sequencer.lanes[0].clock_gate.X = 1'b0;
    else force dut.sequencer.lanes[1].clock_gate.X = 1'b0;
    pd[lane] = 1'b0;
    @(negedge ctl_clk);
    #(Settle / 2);
    if (lane == A) release dut.sequencer.lanes[0].clock_gate.X;
    else release dut.sequencer.lanes[1].clock_gate.X;
    dropping[lane] = 1'b0;
  endtask

  task automatic hold_clock(input logic level, input int periods);
    if (level) @(posedge ctl_clk);
    else @(negedge ctl_clk);
    #1 clock_running = 1'b0;
    #(periods * Period) clock_running = 1'b1;
  endtask

  // release at each tenth of a period, kept or with the first edge lost
  // Each release lies 100 ps past its tenth so that none meets a clock edge,
  // where the zero-delay gate would race the clock.
  task automatic release_at_tenths(input int lane, input string context_label);
    for (int tenth = 0; tenth < 10; tenth++) begin
      release_after(lane, tenth * Period / 10 + 0.1);
      wait_edges(ReadyEdge + 3);
      check_ready_time(lane, $sformatf("%s, release at tenth %0d", context_label, tenth));
      assert_after(lane, 2.3);
      wait_edges(2);
    end
    for (int tenth = 0; tenth < 10; tenth++) begin
      dropped_release_after(lane, tenth * Period / 10 + 0.1);
      wait_edges(ReadyEdge + 3);
      check_ready_time(lane, $sformatf("%s, release at tenth %0d, first edge lost", context_label,
                                       tenth));
      assert_after(lane, 2.3);
      wait_edges(2);
    end
  endtask

  initial begin
    $timeformat(-9, 2, " ns", 0);
    #0.5 pd = 2'b11;
    wait_edges(3);

    // each lane with the other asleep, then awake
    for (int lane = 0; lane < 2; lane++) begin
      release_at_tenths(lane, $sformatf("lane %s, other asleep", lane_name(lane)));
      release_after(1 - lane, 4.1);
      wait_edges(ReadyEdge + 3);
      release_at_tenths(lane, $sformatf("lane %s, other awake", lane_name(lane)));
      assert_after(1 - lane, 6.7);
      wait_edges(2);
    end

    // one lane woken at each stage of the other's wake-up
    // The follower's release moves through the period with the offset. Both
    // lanes then sleep one cycle apart, and the shared enables must stay on
    // until the second one does.
    for (int offset = 0; offset <= ReadyEdge + 2; offset++) begin
      int leader, follower;
      leader = offset % 2 ? A : B;
      follower = 1 - leader;
      release_after(leader, 3.1);
      wait_edges(offset);
      release_after(follower, (offset % 10) * Period / 10 + 0.6);
      wait_edges(ReadyEdge + 3);
      check_ready_time(leader, $sformatf("lane %s leading by %0d edges", lane_name(leader), offset));
      check_ready_time(follower, $sformatf("lane %s following by %0d edges", lane_name(follower),
                                           offset));
      assert_after(leader, 2.3);
      assert_after(follower, 5.7);
      wait_edges(2);
    end

    // one lane put to sleep at each stage of the other's wake-up
    // The sleeping lane held the shared enables on, which the woken lane's own
    // chain must take over at its own stages.
    for (int offset = 0; offset <= ReadyEdge + 2; offset++) begin
      int sleeper, runner;
      sleeper = offset % 2 ? B : A;
      runner = 1 - sleeper;
      release_after(sleeper, 1.1);
      wait_edges(ReadyEdge + 3);
      release_after(runner, 7.1);
      wait_edges(offset);
      assert_after(sleeper, (offset % 10) * Period / 10 + 0.4);
      wait_edges(ReadyEdge + 3);
      check_ready_time(runner, $sformatf("lane %s with lane %s asleep after %0d edges",
                                         lane_name(runner), lane_name(sleeper), offset));
      assert_after(runner, 2.3);
      wait_edges(2);
    end

    // both released together, both asleep together
    fork
      release_after(A, 2.6);
      release_after(B, 2.6);
    join
    wait_edges(ReadyEdge + 3);
    check_ready_time(A, "both released together");
    check_ready_time(B, "both released together");
    fork
      assert_after(A, 8.6);
      assert_after(B, 8.6);
    join
    wait_edges(2);

    // short pd pulses mid-sequence and after ready
    // The other lane is asleep, awake, or waking two cycles behind.
    for (int lane = 0; lane < 2; lane++) begin
      for (int other = 0; other < 3; other++) begin
        if (other == 1) begin
          release_after(1 - lane, 5.1);
          wait_edges(ReadyEdge + 3);
        end
        release_after(lane, 3.1);
        if (other == 2) begin
          wait_edges(2);
          release_after(1 - lane, 8.4);
          wait_edges(3);
        end else begin
          wait_edges(6);
        end
        pulse_after(lane, 2.1, 4.0);
        wait_edges(5);
        pulse_after(lane, 7.3, 4.0);
        wait_edges(ReadyEdge + 3);
        pulse_after(lane, 4.6, 3.0);
        wait_edges(ReadyEdge + 3);
        pulse_after(lane, 8.2, 6.0);
        wait_edges(ReadyEdge + 3);
        assert_after(lane, 2.3);
        if (other != 0) assert_after(1 - lane, 6.3);
        wait_edges(2);
      end
    end

    // clock held low, then high, with both lanes mid-sequence
    release_after(A, 6.1);
    wait_edges(3);
    release_after(B, 1.1);
    wait_edges(3);
    hold_clock(1'b0, 6);
    wait_edges(ReadyEdge + 3);
    assert_after(A, 2.3);
    assert_after(B, 4.3);
    wait_edges(2);
    release_after(B, 1.1);
    wait_edges(2);
    release_after(A, 7.7);
    wait_edges(4);
    hold_clock(1'b1, 6);
    wait_edges(ReadyEdge + 3);

    // both asleep
    assert_after(B, 2.3);
    wait_edges(3);
    assert_after(A, 6.3);
    wait_edges(2);

    $display("latest ready after a timed release: %0.2f ns", latest_ready);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
