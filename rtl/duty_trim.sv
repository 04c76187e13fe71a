// Duty trim search
`timescale 1ns/1ps

module duty_trim #(
  parameter int unsigned CodeWidth  = 6,
  parameter int unsigned WaitCycles = 20
) (
  input  logic                 clk_i,
  input  logic                 rst_ni,
  input  logic                 start_i,
  input  logic                 abort_i,
  input  logic                 dd_i,
  output logic [CodeWidth-1:0] dcc_o,
  output logic                 done_o
);

  localparam int unsigned TimerWidth = $clog2(WaitCycles + 1);
  localparam int unsigned BitWidth   = $clog2(CodeWidth + 1);
  localparam logic [CodeWidth-1:0] CodeMid  = CodeWidth'(1) << (CodeWidth - 1);
  localparam logic [CodeWidth-1:0] CodeLast = '1;

  typedef enum logic [1:0] {
    StIdle,
    StSearch,
    StCompare
  } state_e;

  state_e                state_q, state_d;
  logic [TimerWidth-1:0] timer_q, timer_d;
  logic [BitWidth-1:0]   bit_q, bit_d;
  logic [CodeWidth-1:0]  result_q, result_d;
  logic [CodeWidth-1:0]  dcc_q, dcc_d;
  logic                  done_q, done_d;
  logic                  settled;
  logic [CodeWidth-1:0]  result_next;
  logic                  clk_gated;

  // the block is clocked only while it trims
  clock_gate u_gate (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .en_i   (start_i || state_q != StIdle || done_q),
    .clk_o  (clk_gated)
  );

  assign settled     = timer_q == TimerWidth'(WaitCycles - 1);
  assign result_next = dd_i ? result_q : dcc_q;

  always_comb begin
    state_d  = state_q;
    timer_d  = timer_q;
    bit_d    = bit_q;
    result_d = result_q;
    dcc_d    = dcc_q;
    done_d   = 1'b0;

    case (state_q)
      StIdle: ;

      // dd low: duty below half, keep the trial bit
      StSearch: begin
        if (!settled) begin
          timer_d = timer_q + 1'b1;
        end else begin
          timer_d  = '0;
          result_d = result_next;
          if (bit_q != '0) begin
            bit_d = bit_q - 1'b1;
            dcc_d = result_next | (CodeWidth'(1) << (bit_q - 1'b1));
          end else if (result_next == CodeLast) begin
            dcc_d   = result_next;
            done_d  = 1'b1;
            state_d = StIdle;
          end else begin
            dcc_d   = result_next + 1'b1;
            state_d = StCompare;
          end
        end
      end

      // alternate the bracketing codes each cycle: the detector filter averages them, so dd
      // tells on which side of their mean half duty lies
      StCompare: begin
        if (!settled) begin
          timer_d = timer_q + 1'b1;
          dcc_d   = (dcc_q == result_q) ? result_q + 1'b1 : result_q;
        end else begin
          timer_d = '0;
          dcc_d   = dd_i ? result_q : result_q + 1'b1;
          done_d  = 1'b1;
          state_d = StIdle;
        end
      end

      default: state_d = StIdle;
    endcase

    if (start_i) begin
      state_d  = StSearch;
      timer_d  = '0;
      bit_d    = BitWidth'(CodeWidth - 1);
      result_d = '0;
      dcc_d    = CodeMid;
    end else if (abort_i) begin
      state_d = StIdle;
    end
  end

  always_ff @(posedge clk_gated or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q  <= StIdle;
      timer_q  <= '0;
      bit_q    <= '0;
      result_q <= '0;
      dcc_q    <= CodeMid;
      done_q   <= 1'b0;
    end else begin
      state_q  <= state_d;
      timer_q  <= timer_d;
      bit_q    <= bit_d;
      result_q <= result_d;
      dcc_q    <= dcc_d;
      done_q   <= done_d;
    end
  end

  assign dcc_o  = dcc_q;
  assign done_o = done_q;

endmodule
