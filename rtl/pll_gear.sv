`timescale 1ps/1ps
module pll_gear (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic       update,
  input  logic [7:0] acq_updates,
  output logic       track
);

  logic [7:0] count;
  logic [8:0] count_next;

  assign count_next = {1'b0, count} + 9'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      track <= 1'b0;
    end else if (load) begin
      count <= '0;
      track <= (acq_updates == 8'd0);
    end else if (update && !track) begin
      count <= count_next[7:0];
      track <= (count_next == {1'b0, acq_updates});
    end
  end

endmodule
