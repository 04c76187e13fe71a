// Start-up and calibration sequencer
`timescale 1ns/1ps

module seq #(
  parameter int unsigned BiasCycles   = 50,
  parameter int unsigned PresetCycles = 12,
  parameter int unsigned LockTimeout  = 1024
) (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       enable_i,
  input  logic       band_override_i,
  input  logic       dcc_override_i,
  input  logic       restart_i,
  input  logic       search_done_i,
  input  logic       search_error_i,
  input  logic       search_stopped_i,
  input  logic       lock_i,
  input  logic       lol_i,
  input  logic       flag_i,
  input  logic       trim_done_i,
  output logic       en_o,
  output logic       pre_o,
  output logic       close_o,
  output logic       preset_o,
  output logic       search_start_o,
  output logic       search_abort_o,
  output logic       trim_start_o,
  output logic       trim_abort_o,
  output logic       lock_o,
  output logic       ready_o,
  output logic       lol_o,
  output logic       error_o,
  output logic [2:0] cause_o,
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

  // causes of the error state
  localparam int unsigned CauseReach   = 0;
  localparam int unsigned CauseStopped = 1;
  localparam int unsigned CauseLost    = 2;

  state_e                state_q, state_d;
  logic [TimerWidth-1:0] timer_q, timer_d;
  logic                  pre_q, pre_d;
  logic                  lol_q, lol_d;
  logic [2:0]            cause_q, cause_d;
  logic                  lost_once_q, lost_once_d;
  logic                  preset_q, preset_d;
  logic                  search_start_d, search_start_q;
  logic                  trim_start_d, trim_start_q;
  logic                  closed;
  logic                  lost;
  logic                  lock_timeout;

  assign closed       = (state_q == StLockWait) || (state_q == StTrim) || (state_q == StReady);
  assign lost         = closed && (lol_i || flag_i);
  assign lock_timeout = state_q == StLockWait && !lock_i &&
                        timer_q == TimerWidth'(LockTimeout - 1);

  always_comb begin
    state_d        = state_q;
    timer_d        = timer_q;
    lol_d          = lol_q;
    cause_d        = cause_q;
    lost_once_d    = lost_once_q;
    preset_d       = preset_q;
    search_start_d = 1'b0;
    trim_start_d   = 1'b0;

    case (state_q)
      StOff: begin
        preset_d = band_override_i;
        if (enable_i) begin
          state_d = StBias;
          timer_d = '0;
        end
      end

      StBias: begin
        if (timer_q == TimerWidth'(BiasCycles - 1)) begin
          state_d        = StSearch;
          timer_d        = '0;
          preset_d       = band_override_i;
          search_start_d = !band_override_i;
        end else begin
          timer_d = timer_q + 1'b1;
        end
      end

      // An override set as the search began (preset) skips the search and holds pre for
      // PresetCycles while vint returns to vmid in the override band. The pump codes are taken
      // for that band and ratio as pre falls.
      StSearch: begin
        if (preset_q) begin
          if (timer_q >= TimerWidth'(PresetCycles - 1)) begin
            state_d = StLockWait;
            timer_d = '0;
          end else begin
            timer_d = timer_q + 1'b1;
          end
        end else if (search_done_i) begin
          timer_d = '0;
          if (search_error_i) begin
            state_d = StError;
            cause_d[CauseReach]   = !search_stopped_i;
            cause_d[CauseStopped] = search_stopped_i;
          end else begin
            state_d = StLockWait;
          end
        end
      end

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

    // Loss of lock, a vint flag, or no lock within LockTimeout: search again. The second such
    // loss without ready between them ends in the error state, so a band at the edge of its
    // reach cannot lock, drop and search for ever.
    if (lost || lock_timeout) begin
      timer_d = '0;
      if (lost) begin
        lol_d = 1'b1;
      end
      if (lost_once_q) begin
        state_d = StError;
        cause_d[CauseLost] = 1'b1;
      end else begin
        state_d        = StSearch;
        lost_once_d    = 1'b1;
        preset_d       = band_override_i;
        search_start_d = !band_override_i;
      end
    end

    // a restart or a new divide ratio: search again
    if (restart_i && state_q != StOff && state_q != StBias) begin
      state_d        = StSearch;
      timer_d        = '0;
      cause_d        = '0;
      lost_once_d    = 1'b0;
      preset_d       = band_override_i;
      search_start_d = !band_override_i;
    end

    if (state_d == StReady) begin
      lost_once_d = 1'b0;
    end

    if (!enable_i) begin
      state_d        = StOff;
      timer_d        = '0;
      lol_d          = 1'b0;
      cause_d        = '0;
      lost_once_d    = 1'b0;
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
      cause_q        <= '0;
      lost_once_q    <= 1'b0;
      preset_q       <= 1'b0;
      search_start_q <= 1'b0;
      trim_start_q   <= 1'b0;
    end else begin
      state_q        <= state_d;
      timer_q        <= timer_d;
      pre_q          <= pre_d;
      lol_q          <= lol_d;
      cause_q        <= cause_d;
      lost_once_q    <= lost_once_d;
      preset_q       <= preset_d;
      search_start_q <= search_start_d;
      trim_start_q   <= trim_start_d;
    end
  end

  assign en_o           = state_q != StOff;
  assign pre_o          = pre_q;
  assign close_o        = pre_q && !pre_d;
  assign preset_o       = preset_q;
  assign search_start_o = search_start_q;
  assign search_abort_o = state_q != StSearch;
  assign trim_start_o   = trim_start_q;
  assign trim_abort_o   = state_q != StTrim;
  assign lock_o         = lock_i && closed;
  assign ready_o        = state_q == StReady;
  assign lol_o          = lol_q;
  assign error_o        = state_q == StError;
  assign cause_o        = cause_q;
  assign state_o        = state_q;

endmodule
