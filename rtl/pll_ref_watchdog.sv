`timescale 1ps/1ps
module pll_ref_watchdog (
  input  logic clk_ref,
  input  logic div_clk,
  input  logic rst_n,
  input  logic lock_found,
  output logic lock,
  output logic stopped,
  output logic returned
);

  // lost is set on the eighth div_clk period in a row without a change of the toggle
  localparam logic [2:0] QUIET_LIMIT = 3'd7;

  // reference side
  logic ref_toggle;
  logic stop_meta, stop_sync, stop_last;
  logic acknowledge;

  // div_clk side
  logic       toggle_meta, toggle_sync, toggle_last;
  logic       acknowledge_meta, acknowledge_sync;
  logic [2:0] quiet;
  logic       lost;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      ref_toggle <= 1'b0;
    else
      ref_toggle <= !ref_toggle;
  end

  // While the reference runs, quiet sits at 0 and lost and the acknowledge's synchronizer hold
  // 0, so their flip-flops are clocked only when the toggle has stopped or a loss is in hand.
  logic quiet_clk;
  logic loss_clk;

  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      toggle_meta <= 1'b0;
      toggle_sync <= 1'b0;
      toggle_last <= 1'b0;
    end else begin
      toggle_meta <= ref_toggle;
      toggle_sync <= toggle_meta;
      toggle_last <= toggle_sync;
    end
  end

  pll_clock_gate quiet_gate (
    .clk       (div_clk),
    .enable    (toggle_sync == toggle_last || quiet != '0),
    .gated_clk (quiet_clk)
  );

  always_ff @(posedge quiet_clk or negedge rst_n) begin
    if (!rst_n)
      quiet <= '0;
    else if (toggle_sync != toggle_last)
      quiet <= '0;
    else if (quiet != QUIET_LIMIT)
      quiet <= quiet + 3'd1;
  end

  pll_clock_gate loss_gate (
    .clk       (div_clk),
    .enable    (lost || acknowledge_sync || quiet == QUIET_LIMIT),
    .gated_clk (loss_clk)
  );

  // lost is cleared only once the reference side has acknowledged it, and set again only once
  // the acknowledge has fallen, so that neither side can miss a change of the other
  always_ff @(posedge loss_clk or negedge rst_n) begin
    if (!rst_n) begin
      acknowledge_meta <= 1'b0;
      acknowledge_sync <= 1'b0;
      lost             <= 1'b0;
    end else begin
      acknowledge_meta <= acknowledge;
      acknowledge_sync <= acknowledge_meta;

      if (!lost && !acknowledge_sync && toggle_sync == toggle_last && quiet == QUIET_LIMIT)
        lost <= 1'b1;
      else if (lost && acknowledge_sync)
        lost <= 1'b0;
    end
  end

  // The acknowledge waits until the sequencer has restarted and the lock detector's flag is
  // low, so that lost falls while lock_found is held low and the lock output cannot pulse.
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      stop_meta   <= 1'b0;
      stop_sync   <= 1'b0;
      stop_last   <= 1'b0;
      acknowledge <= 1'b0;
    end else begin
      stop_meta   <= lost;
      stop_sync   <= stop_meta;
      stop_last   <= stop_sync;
      acknowledge <= stop_sync && stop_last && !lock_found;
    end
  end

  assign stopped  = stop_sync;
  assign returned = stop_sync && !stop_last;

  // lock falls with lost and no reference edge, through one gate whose other input is steady
  assign lock = lock_found && !lost;

endmodule
