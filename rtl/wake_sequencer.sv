module wake_sequencer (
    input  logic pd,
    input  logic ctl_clk,
    output logic en_bias,
    output logic en_front,
    output logic en_back,
    output logic ready
);

  localparam int Stages = 14;

  logic              gated_clk;
  logic [Stages-1:0] stage;

  // clock gate
  // The kit's and2b cell takes pd on its inverted input, so the gate is one cell
  // with no inverter for synthesis to share or move. In power-down only its input
  // nand sees ctl_clk and no node behind it toggles. A latch-based gate would be
  // glitch-free, but its latch clock keeps toggling in power-down (about 0.7 uA).
  (* keep *)
  sky130_fd_sc_hd__and2b_1 clock_gate (
      .A_N(pd),
      .B  (ctl_clk),
      .X  (gated_clk)
  );

  // shift chain
  // Releasing pd may hand the first flop a runt edge and a recovery violation,
  // so stages 0 to 2 only synchronize. Stage k rises on the (k+1)th gated edge.
  always_ff @(posedge gated_clk or posedge pd) begin
    if (pd) stage <= '0;
    else stage <= {stage[Stages-2:0], 1'b1};
  end

  // enables
  // ready follows en_back by six cycles, so it rises 130 to 141 ns after the
  // release even when the first flop loses a runt edge, and a seventh cycle
  // would let it reach 151 ns. The output still settles about 42 ns before
  // ready, since a lost edge delays the enables as much.
  assign en_bias  = stage[3];
  assign en_front = stage[5];
  assign en_back  = stage[7];
  assign ready    = stage[13];

endmodule
