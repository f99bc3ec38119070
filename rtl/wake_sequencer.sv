module wake_sequencer_lanes #(
    parameter int Lanes = 1
) (
    input  logic [Lanes-1:0] pd,
    input  logic             ctl_clk,
    output logic             en_bias,
    output logic             en_filter,
    output logic [Lanes-1:0] en_front,
    output logic [Lanes-1:0] en_back,
    output logic [Lanes-1:0] ready
);

  localparam int Stages = 14;

  logic [Lanes-1:0] bias_stage;
  logic [Lanes-1:0] filter_stage;

  for (genvar lane = 0; lane < Lanes; lane++) begin : lanes
    logic              gated_clk;
    logic [Stages-1:0] stage;

    // clock gate
    // The kit's and2b cell takes pd on its inverted input, so the gate is one cell
    // with no inverter for synthesis to share or move. In power-down only its input
    // nand sees ctl_clk and no node behind it toggles. A latch-based gate would be
    // glitch-free, but its latch clock keeps toggling in power-down (about 0.7 uA).
    (* keep *)
    sky130_fd_sc_hd__and2b_1 clock_gate (
        .A_N(pd[lane]),
        .B  (ctl_clk),
        .X  (gated_clk)
    );

    // shift chain
    // Releasing pd may hand the first flop a runt edge and a recovery violation,
    // so stages 0 to 2 only synchronize. Stage k rises on the (k+1)th gated edge.
    always_ff @(posedge gated_clk or posedge pd[lane]) begin
      if (pd[lane]) stage <= '0;
      else stage <= {stage[Stages-2:0], 1'b1};
    end

    // lane enables
    // ready follows en_back by six cycles, so it rises 130 to 141 ns after the
    // release even when the first flop loses a runt edge, and a seventh cycle
    // would let it reach 151 ns. The output still settles about 42 ns before
    // ready, since a lost edge delays the enables as much.
    assign bias_stage[lane]   = stage[3];
    assign filter_stage[lane] = stage[5];
    assign en_front[lane]     = stage[5];
    assign en_back[lane]      = stage[7];
    assign ready[lane]        = stage[13];
  end

  // shared enables
  // The bias and the filters stay on while any lane's own chain has them on, so
  // a lane woken beside a running one still counts its own cycles to ready.
  assign en_bias   = |bias_stage;
  assign en_filter = |filter_stage;

endmodule

// single lane
// The filters wake with the amplifiers here, so en_filter is left out and the
// port list stays as the decks instantiate it.
module wake_sequencer (
    input  logic pd,
    input  logic ctl_clk,
    output logic en_bias,
    output logic en_front,
    output logic en_back,
    output logic ready
);

  wake_sequencer_lanes #(
      .Lanes(1)
  ) sequencer (
      .pd       (pd),
      .ctl_clk  (ctl_clk),
      .en_bias  (en_bias),
      .en_filter(),
      .en_front (en_front),
      .en_back  (en_back),
      .ready    (ready)
  );

endmodule

// two lanes sharing the receiver and the filters
module wake_sequencer_dual (
    input  logic pd_a,
    input  logic pd_b,
    input  logic ctl_clk,
    output logic en_bias,
    output logic en_filter,
    output logic en_front_a,
    output logic en_back_a,
    output logic ready_a,
    output logic en_front_b,
    output logic en_back_b,
    output logic ready_b
);

  wake_sequencer_lanes #(
      .Lanes(2)
  ) sequencer (
      .pd       ({pd_b, pd_a}),
      .ctl_clk  (ctl_clk),
      .en_bias  (en_bias),
      .en_filter(en_filter),
      .en_front ({en_front_b, en_front_a}),
      .en_back  ({en_back_b, en_back_a}),
      .ready    ({ready_b, ready_a})
  );

endmodule
