// Band search by frequency count
`timescale 1ns/1ps

module band_search #(
  parameter int unsigned BandWidth    = 5,
  parameter int unsigned CountWidth   = 9,
  parameter int unsigned SettleCycles = 8,
  parameter int unsigned CountCycles  = 64,
  parameter int unsigned Target       = 64,
  parameter int unsigned AckTimeout   = 32
) (
  input  logic                  clk_i,
  input  logic                  rst_ni,
  input  logic                  fb_i,
  input  logic                  start_i,
  input  logic                  abort_i,
  input  logic [CountWidth-1:0] accept_lo_i,
  input  logic [CountWidth-1:0] accept_hi_i,
  output logic [BandWidth-1:0]  band_o,
  output logic                  done_o,
  output logic                  error_o,
  output logic                  stopped_o,
  output logic [CountWidth-1:0] count_o
);

  localparam int unsigned TimerWidth = $clog2(CountCycles + SettleCycles + AckTimeout + 1);
  localparam int unsigned BitWidth   = $clog2(BandWidth + 1);
  localparam logic [CountWidth-1:0] CountMax = '1;
  localparam logic [CountWidth-1:0] TargetCount = CountWidth'(Target);
  localparam logic [BandWidth-1:0] BandMid = BandWidth'(1) << (BandWidth - 1);
  localparam logic [BandWidth-1:0] BandLast = '1;

  typedef enum logic [2:0] {
    StIdle,
    StSettle,
    StGate,
    StDrain,
    StChoose
  } state_e;

  // fb domain: edge count while the synchronised request is high
  logic                  req_q, req_d;
  logic                  gate_fb;
  logic                  gate_fb_q;
  logic [CountWidth-1:0] fb_count_q;
  logic                  fb_gated;
  logic                  ack;

  sync2 #(.Width(1)) u_sync_req (
    .clk_i  (fb_i),
    .rst_ni (rst_ni),
    .d_i    (req_q),
    .q_o    (gate_fb)
  );

  clock_gate u_gate_fb (
    .clk_i  (fb_i),
    .rst_ni (rst_ni),
    .en_i   (gate_fb || gate_fb_q),
    .clk_o  (fb_gated)
  );

  always_ff @(posedge fb_gated or negedge rst_ni) begin
    if (!rst_ni) begin
      gate_fb_q  <= 1'b0;
      fb_count_q <= '0;
    end else begin
      gate_fb_q <= gate_fb;
      if (gate_fb && !gate_fb_q) begin
        fb_count_q <= CountWidth'(1);
      end else if (gate_fb && fb_count_q != CountMax) begin
        fb_count_q <= fb_count_q + 1'b1;
      end
    end
  end

  // acknowledge back to the reference domain
  sync2 #(.Width(1)) u_sync_ack (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (gate_fb_q),
    .q_o    (ack)
  );

  // reference domain: binary search, then the nearer of the bracketing bands
  state_e                state_q, state_d;
  logic [TimerWidth-1:0] timer_q, timer_d;
  logic [BitWidth-1:0]   bit_q, bit_d;
  logic [BandWidth-1:0]  band_q, band_d;
  logic [BandWidth-1:0]  result_q, result_d;
  logic [CountWidth-1:0] count_fast_q, count_fast_d;
  logic [CountWidth-1:0] count_slow_q, count_slow_d;
  logic                  fast_valid_q, fast_valid_d;
  logic                  slow_valid_q, slow_valid_d;
  logic                  neighbour_q, neighbour_d;
  logic                  seen_q, seen_d;
  logic [CountWidth-1:0] count_q, count_d;
  logic                  error_q, error_d;
  logic                  stopped_q, stopped_d;
  logic                  done_q, done_d;

  logic                  measured;
  logic                  is_fast;
  logic [CountWidth-1:0] distance_fast;
  logic [CountWidth-1:0] distance_slow;
  logic [CountWidth-1:0] chosen_count;
  logic                  clk_gated;

  function automatic logic [CountWidth-1:0] distance(input logic [CountWidth-1:0] count);
    distance = (count >= TargetCount) ? count - TargetCount : TargetCount - count;
  endfunction

  // the block is clocked only while it searches
  clock_gate u_gate_ref (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .en_i   (start_i || state_q != StIdle || done_q),
    .clk_o  (clk_gated)
  );

  assign measured      = state_q == StDrain && seen_q && !ack;
  assign is_fast       = fb_count_q >= TargetCount;
  assign distance_fast = distance(count_fast_q);
  assign distance_slow = distance(count_slow_q);

  always_comb begin
    state_d      = state_q;
    timer_d      = timer_q;
    bit_d        = bit_q;
    band_d       = band_q;
    result_d     = result_q;
    count_fast_d = count_fast_q;
    count_slow_d = count_slow_q;
    fast_valid_d = fast_valid_q;
    slow_valid_d = slow_valid_q;
    neighbour_d  = neighbour_q;
    seen_d       = seen_q;
    count_d      = count_q;
    error_d      = error_q;
    stopped_d    = stopped_q;
    done_d       = 1'b0;
    req_d        = 1'b0;
    chosen_count = count_fast_q;

    case (state_q)
      StIdle: ;

      // settle the ring in its new band, and let the last gate drain
      StSettle: begin
        if (timer_q >= TimerWidth'(SettleCycles - 1) && !ack) begin
          state_d = StGate;
          timer_d = '0;
          seen_d  = 1'b0;
          req_d   = 1'b1;
        end else if (timer_q == TimerWidth'(SettleCycles - 1 + AckTimeout)) begin
          state_d   = StIdle;
          done_d    = 1'b1;
          error_d   = 1'b1;
          stopped_d = 1'b1;
        end else begin
          timer_d = timer_q + 1'b1;
        end
      end

      // count window of CountCycles reference cycles
      StGate: begin
        req_d = 1'b1;
        if (ack) begin
          seen_d = 1'b1;
        end
        if (timer_q == TimerWidth'(CountCycles - 1)) begin
          state_d = StDrain;
          timer_d = '0;
          req_d   = 1'b0;
        end else begin
          timer_d = timer_q + 1'b1;
        end
      end

      // Take the count once the fb domain has stopped counting. fb that stops, or never ran,
      // leaves the acknowledge stuck, and the search ends in error AckTimeout cycles after the
      // gate: a count that fb stops ends CountCycles + AckTimeout + 2 = 98 reference cycles
      // later at most. The hand-over takes three fb periods and three reference cycles, so
      // AckTimeout = 32 serves any fb above 6 MHz (the slowest band at N = 20 gives 20 MHz).
      StDrain: begin
        if (ack) begin
          seen_d = 1'b1;
        end
        timer_d = timer_q + 1'b1;
        if (measured) begin
          count_d = fb_count_q;
          timer_d = '0;
          if (neighbour_q) begin
            count_fast_d = fb_count_q;
            fast_valid_d = 1'b1;
            state_d      = StChoose;
          end else begin
            if (is_fast) begin
              result_d     = band_q;
              count_fast_d = fb_count_q;
              fast_valid_d = 1'b1;
            end else begin
              count_slow_d = fb_count_q;
              slow_valid_d = 1'b1;
            end

            if (bit_q == '0) begin
              if (is_fast || fast_valid_q) begin
                state_d = StChoose;
              end else begin
                // band 0 was never counted: count it as the neighbour
                band_d      = '0;
                neighbour_d = 1'b1;
                state_d     = StSettle;
              end
            end else begin
              bit_d   = bit_q - 1'b1;
              band_d  = (is_fast ? band_q : result_q) | (BandWidth'(1) << (bit_q - 1'b1));
              state_d = StSettle;
            end
          end
        end else if (timer_q == TimerWidth'(AckTimeout - 1)) begin
          state_d   = StIdle;
          done_d    = 1'b1;
          error_d   = 1'b1;
          stopped_d = 1'b1;
        end
      end

      // keep the band whose count is nearer the target
      StChoose: begin
        if (slow_valid_q && result_q != BandLast && distance_slow < distance_fast) begin
          band_d       = result_q + 1'b1;
          chosen_count = count_slow_q;
        end else begin
          band_d       = result_q;
          chosen_count = count_fast_q;
        end
        // a band is kept only when vint can pull it to the target inside the flags
        error_d = chosen_count < accept_lo_i || chosen_count > accept_hi_i;
        done_d  = 1'b1;
        state_d = StIdle;
      end

      default: state_d = StIdle;
    endcase

    if (start_i) begin
      state_d      = StSettle;
      timer_d      = '0;
      bit_d        = BitWidth'(BandWidth - 1);
      band_d       = BandMid;
      result_d     = '0;
      fast_valid_d = 1'b0;
      slow_valid_d = 1'b0;
      neighbour_d  = 1'b0;
      error_d      = 1'b0;
      stopped_d    = 1'b0;
      req_d        = 1'b0;
    end else if (abort_i) begin
      state_d = StIdle;
      req_d   = 1'b0;
    end
  end

  always_ff @(posedge clk_gated or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q      <= StIdle;
      timer_q      <= '0;
      bit_q        <= '0;
      band_q       <= BandMid;
      result_q     <= '0;
      count_fast_q <= '0;
      count_slow_q <= '0;
      fast_valid_q <= 1'b0;
      slow_valid_q <= 1'b0;
      neighbour_q  <= 1'b0;
      seen_q       <= 1'b0;
      count_q      <= '0;
      error_q      <= 1'b0;
      stopped_q    <= 1'b0;
      done_q       <= 1'b0;
      req_q        <= 1'b0;
    end else begin
      state_q      <= state_d;
      timer_q      <= timer_d;
      bit_q        <= bit_d;
      band_q       <= band_d;
      result_q     <= result_d;
      count_fast_q <= count_fast_d;
      count_slow_q <= count_slow_d;
      fast_valid_q <= fast_valid_d;
      slow_valid_q <= slow_valid_d;
      neighbour_q  <= neighbour_d;
      seen_q       <= seen_d;
      count_q      <= count_d;
      error_q      <= error_d;
      stopped_q    <= stopped_d;
      done_q       <= done_d;
      req_q        <= req_d;
    end
  end

  assign band_o    = band_q;
  assign done_o    = done_q;
  assign error_o   = error_q;
  assign stopped_o = stopped_q;
  assign count_o   = count_q;

endmodule
