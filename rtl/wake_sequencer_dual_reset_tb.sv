`timescale 1ns / 1ps

module wake_sequencer_dual_reset_tb;

  localparam real Period = 10.0;
  localparam real Settle = 0.02;
  localparam int ReadyEdge = 14;
  localparam int A = 0;
  localparam int B = 1;

  // Two copies start with every flop unknown. Copy 0 keeps ctl_clk running
  // through the resets and copy 1 has it stopped. A lane's own outputs are
  // watched from its own pd onwards, and the shared enables once both lanes
  // have been reset, since a lane never reset leaves them unknown.
  logic [1:0] pd_a = '0;
  logic [1:0] pd_b = '0;
  logic [1:0] ctl_clk = '0;
  logic [1:0] clock_running = 2'b01;
  logic [1:0] watching_a = '0;
  logic [1:0] watching_b = '0;
  wire [1:0] en_bias, en_filter, en_front_a, en_back_a, ready_a, en_front_b, en_back_b, ready_b;

  int unknown_outputs = 0;

  // The outputs go through variables because Icarus 13 calls a
  // concatenation of net bit-selects unknown under $isunknown.
  task automatic sample(input int copy);
    logic [1:0] shared;
    logic [2:0] lane_a, lane_b;
    logic unknown;
    #(Settle);
    shared = {en_bias[copy], en_filter[copy]};
    lane_a = {en_front_a[copy], en_back_a[copy], ready_a[copy]};
    lane_b = {en_front_b[copy], en_back_b[copy], ready_b[copy]};
    unknown = (watching_a[copy] && $isunknown(lane_a)) || (watching_b[copy] && $isunknown(lane_b)) ||
        (watching_a[copy] && watching_b[copy] && $isunknown(shared));
    if (unknown) begin
      unknown_outputs++;
      $display("%t copy %0d en_bias en_filter %b, front back ready a %b, b %b", $realtime, copy,
               shared, lane_a, lane_b);
    end
  endtask

  for (genvar copy = 0; copy < 2; copy++) begin : copies
    wake_sequencer_dual dut (
        pd_a[copy],
        pd_b[copy],
        ctl_clk[copy],
        en_bias[copy],
        en_filter[copy],
        en_front_a[copy],
        en_back_a[copy],
        ready_a[copy],
        en_front_b[copy],
        en_back_b[copy],
        ready_b[copy]
    );

    always #(Period / 2) if (clock_running[copy]) ctl_clk[copy] = ~ctl_clk[copy];

    always @(ctl_clk[copy] or pd_a[copy] or pd_b[copy])
      if (watching_a[copy] || watching_b[copy]) sample(copy);
  end

  // stimulus
  task automatic stopped_samples(input int copy, input int count);
    repeat (count) begin
      #(Period);
      sample(copy);
    end
  endtask

  task automatic wake(input int copy, input int lane);
    @(posedge ctl_clk[copy]);
    #3.1;
    if (lane == A) pd_a[copy] = 1'b0;
    else pd_b[copy] = 1'b0;
  endtask

  task automatic stop_watching(input int copy);
    repeat (ReadyEdge + 3) @(posedge ctl_clk[copy]);
    watching_a[copy] = 1'b0;
    watching_b[copy] = 1'b0;
  endtask

  initial begin
    $timeformat(-9, 2, " ns", 0);

    // pd with ctl_clk running, lane a first
    #7.3 watching_a[0] = 1'b1;
    pd_a[0] = 1'b1;
    repeat (2) @(posedge ctl_clk[0]);
    #2.2 watching_b[0] = 1'b1;
    pd_b[0] = 1'b1;
    repeat (3) @(posedge ctl_clk[0]);
    @(negedge ctl_clk[0]);
    #1 clock_running[0] = 1'b0;
    stopped_samples(0, 4);
    clock_running[0] = 1'b1;
    wake(0, A);
    repeat (5) @(posedge ctl_clk[0]);
    wake(0, B);
    stop_watching(0);

    // pd with ctl_clk stopped, lane b first
    #2.3 watching_b[1] = 1'b1;
    pd_b[1] = 1'b1;
    stopped_samples(1, 2);
    watching_a[1] = 1'b1;
    pd_a[1] = 1'b1;
    stopped_samples(1, 3);
    #1 clock_running[1] = 1'b1;
    repeat (4) @(posedge ctl_clk[1]);
    wake(1, B);
    repeat (3) @(posedge ctl_clk[1]);
    wake(1, A);
    stop_watching(1);

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
