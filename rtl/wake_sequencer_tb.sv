`timescale 1ns / 1ps

module wake_sequencer_tb;

  localparam real Period = 10.0;
  localparam real Settle = 0.02;
  localparam int ReadyEdge = 17;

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
  // the and2b model has no delay, so a release of pd while ctl_clk is high is a gated edge and counts as the first
  always @(posedge pd) edges = 0;
  always @(negedge pd) if (ctl_clk === 1'b1) edges = 1;
  always @(posedge ctl_clk) if (pd === 1'b0) edges++;

  // checker
  task automatic compare(input string name, input logic seen, input logic expected);
    if (seen !== expected) begin
      failures++;
      $display("%t %s expected %b seen %b", $realtime, name, expected, seen);
    end
  endtask

  always @(ctl_clk or pd) begin
    #(Settle);
    compare("en_bias", en_bias, edges >= 4);
    compare("en_front", en_front, edges >= 6);
    compare("en_back", en_back, edges >= 8);
    compare("ready", ready, edges >= ReadyEdge);
  end

  // stimulus
  task automatic wait_edges(input int count);
    repeat (count) @(posedge ctl_clk);
  endtask

  task automatic release_after(input real delay);
    @(posedge ctl_clk);
    #(delay) pd = 1'b0;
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

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
