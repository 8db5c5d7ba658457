`timescale 1ps/1ps
module pll_gear (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic       regear,
  input  logic       update,
  input  logic [7:0] pull_updates,
  input  logic [7:0] acq_updates,
  input  logic [7:0] acq_step,
  input  logic [3:0] acq_halvings,
  input  logic       alt_shift_en,
  input  logic       alternation,
  input  logic       settled,
  output logic       pull,
  output logic       track,
  output logic [3:0] halvings
);

  logic [7:0] count;
  logic [8:0] count_next;
  logic [7:0] step_count;
  logic       ramp_done;

  assign count_next = {1'b0, count} + 9'd1;
  assign ramp_done  = (halvings == acq_halvings);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count      <= '0;
      step_count <= '0;
      halvings   <= '0;
      pull       <= 1'b0;
      track      <= 1'b0;
    end else if (load || regear) begin
      count      <= '0;
      step_count <= '0;
      halvings   <= '0;
      pull       <= (pull_updates != 8'd0);
      track      <= (pull_updates == 8'd0) && (acq_updates == 8'd0);
    end else if (update && pull) begin
      // pull-in, then acquire from a cleared count
      if (count_next == {1'b0, pull_updates}) begin
        count <= '0;
        pull  <= 1'b0;
        track <= (acq_updates == 8'd0);
      end else begin
        count <= count_next[7:0];
      end
    end else if (update && !track && acq_step == 8'd0) begin
      count <= count_next[7:0];
      track <= (count_next == {1'b0, acq_updates}) || (alt_shift_en && alternation);
    end else if (update && !track) begin
      // Acquire gains halve after acq_step updates and a settled window, acq_halvings times, so
      // that a loop that has lost the phase keeps its gains until it returns. The last stage also
      // runs its updates and ends on a settled window, which bounds the residual handed over.
      if (step_count < acq_step - 8'd1) begin
        step_count <= step_count + 8'd1;
      end else if (settled) begin
        step_count <= '0;
        if (ramp_done)
          track <= 1'b1;
        else
          halvings <= halvings + 4'd1;
      end
    end
  end

endmodule
