`timescale 1ns / 1ps

module wake_sequencer_logic #(
    parameter bit LoseRunt = 1'b1
) (
    input  logic [1:0] inputs,
    output logic [3:0] outputs
);

  logic pd, ctl_clk;
  logic sequencer_pd;

  // d_cosim's first node is the top bit of each vector
  assign {pd, ctl_clk} = inputs;

  // lost runt edge
  // A release of pd while ctl_clk is high gives a runt first edge, which the
  // first flop may lose. The release is held here until ctl_clk falls, so the
  // model takes the later count and gives the latest ready. The latch starts
  // unknown and runs at time zero, so the pd held high by the testbench gives
  // the chain its reset edge.
  always_latch
    if (pd || !ctl_clk || !LoseRunt) sequencer_pd = pd;

  wake_sequencer sequencer (
      .pd      (sequencer_pd),
      .ctl_clk (ctl_clk),
      .en_bias (outputs[3]),
      .en_front(outputs[2]),
      .en_back (outputs[1]),
      .ready   (outputs[0])
  );

endmodule

module wake_sequencer_dual_logic #(
    parameter bit LoseRunt = 1'b1
) (
    input  logic [2:0] inputs,
    output logic [7:0] outputs
);

  logic pd_a, pd_b, ctl_clk;
  logic sequencer_pd_a, sequencer_pd_b;

  assign {pd_a, pd_b, ctl_clk} = inputs;

  // lost runt edge, each lane on its own
  always_latch
    if (pd_a || !ctl_clk || !LoseRunt) sequencer_pd_a = pd_a;

  always_latch
    if (pd_b || !ctl_clk || !LoseRunt) sequencer_pd_b = pd_b;

  wake_sequencer_dual sequencer (
      .pd_a      (sequencer_pd_a),
      .pd_b      (sequencer_pd_b),
      .ctl_clk   (ctl_clk),
      .en_bias   (outputs[7]),
      .en_filter (outputs[6]),
      .en_front_a(outputs[5]),
      .en_back_a (outputs[4]),
      .ready_a   (outputs[3]),
      .en_front_b(outputs[2]),
      .en_back_b (outputs[1]),
      .ready_b   (outputs[0])
  );

endmodule
