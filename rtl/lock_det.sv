// Lock and loss-of-lock detector
`timescale 1ns/1ps

module lock_det #(
  parameter int unsigned LockCycles  = 64,
  parameter int unsigned MissWindow  = 16,
  parameter int unsigned FlagCycles  = 16
) (
  input  logic clk_i,
  input  logic clk_ni,
  input  logic rst_ni,
  input  logic fb_i,
  input  logic active_i,
  input  logic vhi_i,
  input  logic vlo_i,
  output logic lock_o,
  output logic lol_o,
  output logic flag_o
);

  localparam int unsigned HitWidth  = $clog2(LockCycles + 1);
  localparam int unsigned MissWidth = $clog2(MissWindow + 1);
  localparam int unsigned FlagWidth = $clog2(FlagCycles + 1);

  // fb domain: two-bit Gray edge counter
  logic [1:0] gray_fb_q;

  always_ff @(posedge fb_i or negedge rst_ni) begin
    if (!rst_ni) begin
      gray_fb_q <= 2'b00;
    end else begin
      gray_fb_q <= {gray_fb_q[0], ~gray_fb_q[1]};
    end
  end

  // sample at the falling reference edge, away from the fb edges of a locked loop
  logic [1:0] gray_sampled;
  logic [1:0] gray_prev_q;
  logic       hit_q;

  sync2 #(.Width(2)) u_sync_gray (
    .clk_i  (clk_ni),
    .rst_ni (rst_ni),
    .d_i    (gray_fb_q),
    .q_o    (gray_sampled)
  );

  function automatic logic [1:0] gray_to_binary(input logic [1:0] gray);
    gray_to_binary = {gray[1], gray[1] ^ gray[0]};
  endfunction

  always_ff @(posedge clk_ni or negedge rst_ni) begin
    if (!rst_ni) begin
      gray_prev_q <= 2'b00;
      hit_q       <= 1'b0;
    end else begin
      gray_prev_q <= gray_sampled;
      hit_q       <= (gray_to_binary(gray_sampled) - gray_to_binary(gray_prev_q)) == 2'd1;
    end
  end

  // lock after LockCycles hits in a row, loss on two misses within MissWindow
  logic [HitWidth-1:0]  hits_q, hits_d;
  logic [MissWidth-1:0] since_miss_q, since_miss_d;
  logic [FlagWidth-1:0] flag_count_q, flag_count_d;
  logic                 lock_q, lock_d;
  logic                 lol_q, lol_d;
  logic                 flag_q, flag_d;

  always_comb begin
    hits_d       = hits_q;
    since_miss_d = since_miss_q;
    flag_count_d = flag_count_q;
    lock_d       = lock_q;
    lol_d        = 1'b0;
    flag_d       = 1'b0;

    if (!active_i) begin
      hits_d       = '0;
      since_miss_d = MissWidth'(MissWindow);
      flag_count_d = '0;
      lock_d       = 1'b0;
    end else begin
      if (!lock_q) begin
        if (!hit_q) begin
          hits_d = '0;
        end else if (hits_q == HitWidth'(LockCycles - 1)) begin
          lock_d = 1'b1;
        end else begin
          hits_d = hits_q + 1'b1;
        end
      end else if (!hit_q) begin
        if (since_miss_q < MissWidth'(MissWindow)) begin
          lock_d = 1'b0;
          lol_d  = 1'b1;
          hits_d = '0;
        end
        since_miss_d = '0;
      end else if (since_miss_q < MissWidth'(MissWindow)) begin
        since_miss_d = since_miss_q + 1'b1;
      end

      // vint held at a window flag
      if (vhi_i || vlo_i) begin
        if (flag_count_q == FlagWidth'(FlagCycles - 1)) begin
          flag_d       = 1'b1;
          flag_count_d = '0;
          lock_d       = 1'b0;
          hits_d       = '0;
        end else begin
          flag_count_d = flag_count_q + 1'b1;
        end
      end else begin
        flag_count_d = '0;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      hits_q       <= '0;
      since_miss_q <= MissWidth'(MissWindow);
      flag_count_q <= '0;
      lock_q       <= 1'b0;
      lol_q        <= 1'b0;
      flag_q       <= 1'b0;
    end else begin
      hits_q       <= hits_d;
      since_miss_q <= since_miss_d;
      flag_count_q <= flag_count_d;
      lock_q       <= lock_d;
      lol_q        <= lol_d;
      flag_q       <= flag_d;
    end
  end

  assign lock_o = lock_q;
  assign lol_o  = lol_q;
  assign flag_o = flag_q;

endmodule
