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

  // counts wrap at 2^14 DCO/2 periods, which a 511-cycle window reaches only above 10 GHz
  localparam int BITS = 10;

  function automatic logic [BITS-1:0] gray_to_binary(input logic [BITS-1:0] gray);
    logic [BITS-1:0] value;
    value = gray;
    for (int k = 1; k < BITS; k++)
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
  logic [BITS-1:0] gray_rise;
  logic [BITS-1:0] gray_fall;
  logic [BITS-1:0] rise_next;

  assign rise_next = gray_to_binary(gray_rise) + 1'b1;

  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n)
      gray_rise <= '0;
    else
      gray_rise <= rise_next ^ (rise_next >> 1);
  end

  always_ff @(negedge div_clk or negedge rst_n) begin
    if (!rst_n)
      gray_fall <= '0;
    else
      gray_fall <= gray_rise;
  end

  // window control
  // The synchronizers are clocked only while no window is open, through a pending start and
  // over the last four cycles of a window, so that every snapshot follows at least three of
  // their edges. A start that comes while they are stopped waits for those three edges, and
  // its window is counted from the snapshot.
  logic [3:0]  remaining_high;
  logic [2:0]  remaining_middle;
  logic [1:0]  remaining_low;
  logic [8:0]  remaining;
  logic [8:0]  loaded;
  logic        busy;
  logic        pending;
  logic [1:0]  flushes;
  logic        fresh;
  logic        take_start;
  logic        closing;
  logic        sync_enable;

  assign remaining   = {remaining_high, remaining_middle, remaining_low};
  assign fresh       = flushes == 2'd3;
  assign take_start  = (measure || pending) && fresh;
  assign closing     = !measure && busy && !pending && remaining <= 9'd1;
  assign loaded      = measure ? window : remaining;
  assign sync_enable = !busy || pending || measure || remaining <= 9'd4;

  logic sync_clk;

  pll_clock_gate sync_gate (
    .clk       (clk),
    .enable    (sync_enable),
    .gated_clk (sync_clk)
  );

  // two-flop synchronizers into clk
  // st and tspc reach the first flops only while these are clocked, because tspc toggles at
  // DCO/4 and the master latch of a stopped flip-flop still follows its input.
  logic [BITS-1:0] rise_meta, rise_sync;
  logic [BITS-1:0] fall_meta, fall_sync;
  logic [3:0]      st_meta, st_sync, st_held;
  logic            tspc_meta, tspc_sync, tspc_held;

  assign st_held   = st & {4{sync_enable}};
  assign tspc_held = tspc && sync_enable;

  always_ff @(posedge sync_clk or negedge rst_n) begin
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
      st_meta   <= st_held;
      st_sync   <= st_meta;
      tspc_meta <= tspc_held;
      tspc_sync <= tspc_meta;
    end
  end

  // the synchronizers stop after a start whose window is longer than four cycles
  always_ff @(posedge sync_clk or negedge rst_n) begin
    if (!rst_n) begin
      flushes <= 2'd3;
      busy    <= 1'b0;
      pending <= 1'b0;
      done    <= 1'b0;
    end else begin
      done <= closing;

      if (take_start)
        flushes <= (loaded > 9'd4) ? 2'd0 : 2'd3;
      else if (!fresh)
        flushes <= flushes + 2'd1;

      if (measure || pending) begin
        busy    <= 1'b1;
        pending <= !fresh;
      end else if (closing) begin
        busy <= 1'b0;
      end
    end
  end

  // countdown, its middle bits clocked once in four cycles and its upper bits once in 32
  logic low_clk;
  logic middle_clk;
  logic high_clk;

  pll_clock_gate low_gate (
    .clk       (clk),
    .enable    (measure || (busy && !pending)),
    .gated_clk (low_clk)
  );

  pll_clock_gate middle_gate (
    .clk       (clk),
    .enable    (measure || (busy && !pending && remaining_low == 2'd0)),
    .gated_clk (middle_clk)
  );

  pll_clock_gate high_gate (
    .clk       (clk),
    .enable    (measure || (busy && !pending && remaining[4:0] == 5'd0)),
    .gated_clk (high_clk)
  );

  always_ff @(posedge low_clk or negedge rst_n) begin
    if (!rst_n)
      remaining_low <= '0;
    else if (measure)
      remaining_low <= window[1:0];
    else if (!closing)
      remaining_low <= remaining_low - 2'd1;
  end

  always_ff @(posedge middle_clk or negedge rst_n) begin
    if (!rst_n)
      remaining_middle <= '0;
    else if (measure)
      remaining_middle <= window[4:2];
    else if (!closing)
      remaining_middle <= remaining_middle - 3'd1;
  end

  always_ff @(posedge high_clk or negedge rst_n) begin
    if (!rst_n)
      remaining_high <= '0;
    else if (measure)
      remaining_high <= window[8:5];
    else if (!closing)
      remaining_high <= remaining_high - 4'd1;
  end

  // snapshot in dco/2 periods
  // div_clk rises between index 3 and 4 and falls between 7 and 0. Each index reads the copy
  // that last changed at least two indices before it, so a copy caught in its update is never read.
  logic [2:0]      index;
  logic [BITS-1:0] cycles;
  logic [BITS+3:0] snapshot;

  assign index = johnson_index(st_sync);

  always_comb begin
    case (index)
      3'd2, 3'd3: cycles = gray_to_binary(fall_sync);
      3'd4, 3'd5: cycles = gray_to_binary(fall_sync) + 1'b1;
      default:    cycles = gray_to_binary(rise_sync);
    endcase
  end

  // the tspc output rises as the johnson state advances, so its high level is the first half
  assign snapshot = {cycles, 3'(index + 3'd4), !tspc_sync};

  // start and count, clocked only at the two ends of a window
  logic [BITS+3:0] start;
  logic            ends_clk;

  pll_clock_gate ends_gate (
    .clk       (clk),
    .enable    (take_start || closing),
    .gated_clk (ends_clk)
  );

  always_ff @(posedge ends_clk or negedge rst_n) begin
    if (!rst_n) begin
      start           <= '0;
      count[BITS+3:0] <= '0;
    end else if (take_start) begin
      start <= snapshot;
    end else if (closing) begin
      count[BITS+3:0] <= snapshot - start;
    end
  end

  assign count[15:BITS+4] = '0;

endmodule
