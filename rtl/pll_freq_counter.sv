`timescale 1ps/1ps
module pll_freq_counter (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        div_clk,
  input  logic [3:0]  st,
  input  logic        tspc,
  input  logic        measure,
  input  logic [8:0]  window,
  output logic [15:0] count,
  output logic        done
);

  function automatic logic [11:0] gray_to_binary(input logic [11:0] gray);
    logic [11:0] value;
    value = gray;
    for (int k = 1; k < 12; k++)
      value = value ^ (gray >> k);
    return value;
  endfunction

  // johnson state q0..q3 to its place in the cycle, 0000 is 0 and 0001 is 7
  function automatic logic [2:0] johnson_index(input logic [3:0] q);
    case (q)
      4'b0001: return 3'd1;
      4'b0011: return 3'd2;
      4'b0111: return 3'd3;
      4'b1111: return 3'd4;
      4'b1110: return 3'd5;
      4'b1100: return 3'd6;
      4'b1000: return 3'd7;
      default: return 3'd0;
    endcase
  endfunction

  // div_clk domain: a gray counter on the rising edge and its copy on the falling edge
  logic [11:0] gray_rise;
  logic [11:0] gray_fall;

  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n)
      gray_rise <= '0;
    else
      gray_rise <= (gray_to_binary(gray_rise) + 12'd1) ^ ((gray_to_binary(gray_rise) + 12'd1) >> 1);
  end

  always_ff @(negedge div_clk or negedge rst_n) begin
    if (!rst_n)
      gray_fall <= '0;
    else
      gray_fall <= gray_rise;
  end

  // two-flop synchronizers into clk
  logic [11:0] rise_meta, rise_sync;
  logic [11:0] fall_meta, fall_sync;
  logic [3:0]  st_meta, st_sync;
  logic        tspc_meta, tspc_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rise_meta <= '0;
      rise_sync <= '0;
      fall_meta <= '0;
      fall_sync <= '0;
      st_meta   <= '0;
      st_sync   <= '0;
      tspc_meta <= 1'b0;
      tspc_sync <= 1'b0;
    end else begin
      rise_meta <= gray_rise;
      rise_sync <= rise_meta;
      fall_meta <= gray_fall;
      fall_sync <= fall_meta;
      st_meta   <= st;
      st_sync   <= st_meta;
      tspc_meta <= tspc;
      tspc_sync <= tspc_meta;
    end
  end

  // snapshot in dco/2 periods
  // div_clk rises between index 3 and 4 and falls between 7 and 0. Each index reads the copy
  // that last changed at least two indices before it, so a copy caught in its update is never read.
  logic [2:0]  index;
  logic [11:0] cycles;
  logic [15:0] snapshot;

  assign index = johnson_index(st_sync);

  always_comb begin
    case (index)
      3'd2, 3'd3: cycles = gray_to_binary(fall_sync);
      3'd4, 3'd5: cycles = gray_to_binary(fall_sync) + 12'd1;
      default:    cycles = gray_to_binary(rise_sync);
    endcase
  end

  // the tspc output rises as the johnson state advances, so its high level is the first half
  assign snapshot = {cycles, 3'(index + 3'd4), !tspc_sync};

  // window
  logic [15:0] start;
  logic [8:0]  remaining;
  logic        busy;
  logic        closing;

  assign closing = !measure && busy && remaining <= 9'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remaining <= '0;
      busy      <= 1'b0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;
      if (measure) begin
        remaining <= window;
        busy      <= 1'b1;
      end else if (busy) begin
        if (remaining <= 9'd1) begin
          done <= 1'b1;
          busy <= 1'b0;
        end else begin
          remaining <= remaining - 9'd1;
        end
      end
    end
  end

  // start and count, clocked only at the two ends of a window
  logic ends_clk;

  pll_clock_gate ends_gate (
    .clk       (clk),
    .enable    (measure || closing),
    .gated_clk (ends_clk)
  );

  always_ff @(posedge ends_clk or negedge rst_n) begin
    if (!rst_n) begin
      start <= '0;
      count <= '0;
    end else if (measure) begin
      start <= snapshot;
    end else if (closing) begin
      count <= snapshot - start;
    end
  end

endmodule
