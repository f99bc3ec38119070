`timescale 1ns / 1ps

module wake_sequencer_reset_tb;

  localparam real Period = 10.0;
  localparam real Settle = 0.02;
  localparam int ReadyEdge = 14;

  // Two copies start with every flop unknown, since a reset that has
  // once cleared the chain can't be tried again from unknown flops.
  // Copy 0 keeps ctl_clk running through pd and copy 1 has it stopped.
  logic [1:0] pd = '0;
  logic [1:0] ctl_clk = '0;
  logic [1:0] clock_running = 2'b01;
  logic [1:0] watching = '0;
  wire  [1:0] en_bias, en_front, en_back, ready;

  int unknown_outputs = 0;

  // The outputs go through a variable because Icarus 13 calls a
  // concatenation of net bit-selects unknown under $isunknown.
  task automatic sample(input int copy);
    logic [3:0] outputs;
    #(Settle);
    outputs = {en_bias[copy], en_front[copy], en_back[copy], ready[copy]};
    if ($isunknown(outputs)) begin
      unknown_outputs++;
      $display("%t copy %0d en_bias %b en_front %b en_back %b ready %b", $realtime, copy,
               outputs[3], outputs[2], outputs[1], outputs[0]);
    end
  endtask

  for (genvar copy = 0; copy < 2; copy++) begin : copies
    wake_sequencer dut (
        .pd      (pd[copy]),
        .ctl_clk (ctl_clk[copy]),
        .en_bias (en_bias[copy]),
        .en_front(en_front[copy]),
        .en_back (en_back[copy]),
        .ready   (ready[copy])
    );

    always #(Period / 2) if (clock_running[copy]) ctl_clk[copy] = ~ctl_clk[copy];

    always @(ctl_clk[copy] or pd[copy]) if (watching[copy]) sample(copy);
  end

  // stimulus
  task automatic stopped_samples(input int copy, input int count);
    repeat (count) begin
      #(Period);
      sample(copy);
    end
  endtask

  task automatic wake(input int copy);
    @(posedge ctl_clk[copy]);
    #3.1 pd[copy] = 1'b0;
    repeat (ReadyEdge + 3) @(posedge ctl_clk[copy]);
    watching[copy] = 1'b0;
  endtask

  initial begin
    $timeformat(-9, 2, " ns", 0);

    // pd with ctl_clk running
    #7.3 watching[0] = 1'b1;
    pd[0] = 1'b1;
    repeat (4) @(posedge ctl_clk[0]);
    @(negedge ctl_clk[0]);
    #1 clock_running[0] = 1'b0;
    stopped_samples(0, 4);
    clock_running[0] = 1'b1;
    wake(0);

    // pd with ctl_clk stopped
    #2.3 watching[1] = 1'b1;
    pd[1] = 1'b1;
    stopped_samples(1, 4);
    #1 clock_running[1] = 1'b1;
    repeat (4) @(posedge ctl_clk[1]);
    wake(1);

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
