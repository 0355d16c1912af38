// Escalo phase sequencer

`timescale 1ns / 1ns

module seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       range_in,
  input  logic       settle_in,
  output logic [11:0] phase
);

  logic [1:0] reset_sync;
  logic       local_rst_n;
  logic [1:0] range_sync;
  logic [1:0] settle_sync;
  logic [4:0] count;
  logic [4:0] count_next;
  logic [1:0] periods_left;
  logic [1:0] periods_next;
  logic       wrap;
  logic       range_change;
  logic       rst_next;

  logic chop, shut, trka, trkb, bsta, bstb, rda, rdb, rst, rng, pull, fast;

  assign phase = {fast, pull, rng, rst, rdb, rda, bstb, bsta, trkb, trka, shut, chop};

  // synchronise reset release
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign local_rst_n = reset_sync[1];

  // synchronise range pin
  always_ff @(posedge clk or negedge local_rst_n)
    if (!local_rst_n)
      range_sync <= 2'b11;
    else
      range_sync <= {range_sync[0], range_in};

  // synchronise settle pin
  // FAST is taken straight from the last flop. It follows SETTLE alone, never
  // the reset periods or a range change.
  always_ff @(posedge clk or negedge local_rst_n)
    if (!local_rst_n)
      settle_sync <= 2'b00;
    else
      settle_sync <= {settle_sync[0], settle_in};

  assign fast = settle_sync[1];

  // decode next state
  assign count_next   = count + 5'd1;
  assign wrap         = (count_next == 5'd0);
  assign range_change = wrap && (range_sync[1] != rng);

  // A range change seen on the edge where rst would fall keeps rst high one
  // more period, so the feedback caps never switch as the reset opens.
  always_comb begin
    periods_next = periods_left;
    if (wrap) begin
      if (periods_left != 2'd0)
        periods_next = periods_left - 2'd1;
      if (range_change && periods_next == 2'd0)
        periods_next = 2'd1;
    end
  end

  assign rst_next = (periods_next != 2'd0);

  // count and register every phase
  always_ff @(posedge clk or negedge local_rst_n)
    if (!local_rst_n) begin
      count        <= 5'd0;
      periods_left <= 2'd2;
      chop         <= 1'b1;
      shut         <= 1'b1;
      trka         <= 1'b0;
      trkb         <= 1'b0;
      bsta         <= 1'b0;
      bstb         <= 1'b0;
      rda          <= 1'b0;
      rdb          <= 1'b0;
      rst          <= 1'b1;
      rng          <= 1'b1;
      pull         <= 1'b1;
    end else begin
      count        <= count_next;
      periods_left <= periods_next;
      chop         <= (count_next <= 5'd15);
      shut         <= rst_next || rst;
      trka         <= (count_next >= 5'd3)  && (count_next <= 5'd14);
      trkb         <= (count_next >= 5'd19) && (count_next <= 5'd30);
      bsta         <= (count_next >= 5'd16);
      bstb         <= (count_next <= 5'd15);
      rda          <= (count_next >= 5'd17) && (count_next <= 5'd30);
      rdb          <= (count_next >= 5'd1)  && (count_next <= 5'd14);
      rst          <= rst_next;
      // The summing nodes are pulled to vcm in the first period of a power-on reset only.
      // The Cfb short alone then settles the OTA, so no common-mode step is stored at release.
      pull         <= (periods_next == 2'd2);
      if (wrap)
        rng <= range_sync[1];
    end

endmodule
