// Start-up and calibration sequencer
`timescale 1ns/1ps

module seq #(
  parameter int unsigned BiasCycles  = 50,
  parameter int unsigned LockTimeout = 1024
) (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       enable_i,
  input  logic       band_override_i,
  input  logic       dcc_override_i,
  input  logic       restart_i,
  input  logic       search_done_i,
  input  logic       search_error_i,
  input  logic       lock_i,
  input  logic       lol_i,
  input  logic       flag_i,
  input  logic       trim_done_i,
  output logic       en_o,
  output logic       pre_o,
  output logic       search_start_o,
  output logic       search_abort_o,
  output logic       trim_start_o,
  output logic       trim_abort_o,
  output logic       lock_o,
  output logic       ready_o,
  output logic       lol_o,
  output logic       error_o,
  output logic [2:0] state_o
);

  localparam int unsigned TimerWidth = $clog2(LockTimeout + BiasCycles + 1);

  typedef enum logic [2:0] {
    StOff      = 3'd0,
    StBias     = 3'd1,
    StSearch   = 3'd2,
    StLockWait = 3'd3,
    StTrim     = 3'd4,
    StReady    = 3'd5,
    StError    = 3'd6
  } state_e;

  state_e                state_q, state_d;
  logic [TimerWidth-1:0] timer_q, timer_d;
  logic                  pre_q, pre_d;
  logic                  lol_q, lol_d;
  logic                  error_q, error_d;
  logic                  search_start_d, search_start_q;
  logic                  trim_start_d, trim_start_q;
  logic                  closed;
  logic                  lost;

  assign closed = (state_q == StLockWait) || (state_q == StTrim) || (state_q == StReady);
  assign lost   = closed && (lol_i || flag_i);

  always_comb begin
    state_d        = state_q;
    timer_d        = timer_q;
    lol_d          = lol_q;
    error_d        = error_q;
    search_start_d = 1'b0;
    trim_start_d   = 1'b0;

    case (state_q)
      StOff: begin
        if (enable_i) begin
          state_d = StBias;
          timer_d = '0;
        end
      end

      StBias: begin
        if (timer_q == TimerWidth'(BiasCycles - 1)) begin
          state_d = StSearch;
          timer_d = '0;
          search_start_d = !band_override_i;
        end else begin
          timer_d = timer_q + 1'b1;
        end
      end

      StSearch: begin
        if (band_override_i) begin
          state_d = StLockWait;
          timer_d = '0;
        end else if (search_done_i) begin
          timer_d = '0;
          if (search_error_i) begin
            state_d = StError;
            error_d = 1'b1;
          end else begin
            state_d = StLockWait;
          end
        end
      end

      // a lock that does not come within LockTimeout cycles starts the search again
      StLockWait: begin
        if (lock_i) begin
          lol_d   = 1'b0;
          timer_d = '0;
          if (dcc_override_i) begin
            state_d = StReady;
          end else begin
            state_d      = StTrim;
            trim_start_d = 1'b1;
          end
        end else if (timer_q == TimerWidth'(LockTimeout - 1)) begin
          state_d        = StSearch;
          timer_d        = '0;
          search_start_d = !band_override_i;
        end else begin
          timer_d = timer_q + 1'b1;
        end
      end

      StTrim: begin
        if (trim_done_i || dcc_override_i) begin
          state_d = StReady;
        end
      end

      StReady: ;

      StError: ;

      default: state_d = StOff;
    endcase

    // loss of lock, a vint flag, a new divide ratio or a restart: search again
    if (lost || (restart_i && state_q != StOff && state_q != StBias)) begin
      state_d        = StSearch;
      timer_d        = '0;
      error_d        = 1'b0;
      search_start_d = !band_override_i;
      if (lost) begin
        lol_d = 1'b1;
      end
    end

    if (!enable_i) begin
      state_d        = StOff;
      timer_d        = '0;
      lol_d          = 1'b0;
      error_d        = 1'b0;
      search_start_d = 1'b0;
      trim_start_d   = 1'b0;
    end

    pre_d = !((state_d == StLockWait) || (state_d == StTrim) || (state_d == StReady));
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q        <= StOff;
      timer_q        <= '0;
      pre_q          <= 1'b1;
      lol_q          <= 1'b0;
      error_q        <= 1'b0;
      search_start_q <= 1'b0;
      trim_start_q   <= 1'b0;
    end else begin
      state_q        <= state_d;
      timer_q        <= timer_d;
      pre_q          <= pre_d;
      lol_q          <= lol_d;
      error_q        <= error_d;
      search_start_q <= search_start_d;
      trim_start_q   <= trim_start_d;
    end
  end

  assign en_o           = state_q != StOff;
  assign pre_o          = pre_q;
  assign search_start_o = search_start_q;
  assign search_abort_o = state_q != StSearch;
  assign trim_start_o   = trim_start_q;
  assign trim_abort_o   = state_q != StTrim;
  assign lock_o         = lock_i && closed;
  assign ready_o        = state_q == StReady;
  assign lol_o          = lol_q;
  assign error_o        = error_q;
  assign state_o        = state_q;

endmodule
