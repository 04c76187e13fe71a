// VIELO control logic
`timescale 1ns/1ps

module vielo_ctrl #(
  parameter int unsigned AddrWidth  = 6,
  parameter int unsigned DataWidth  = 8,
  parameter int unsigned NdivWidth  = 5,
  parameter int unsigned BandWidth  = 5,
  parameter int unsigned CodeWidth  = 6,
  parameter int unsigned PumpWidth  = 4,
  parameter int unsigned CountWidth = 9
) (
  input  logic                 clk_ref,
  input  logic                 rst_n,
  input  logic                 fb,
  input  logic                 dd,
  input  logic                 vhi,
  input  logic                 vlo,
  input  logic [AddrWidth-1:0] reg_addr,
  input  logic [DataWidth-1:0] reg_wdata,
  input  logic                 reg_we,
  input  logic                 reg_re,
  output logic [DataWidth-1:0] reg_rdata,
  output logic                 en,
  output logic                 pre,
  output logic [BandWidth-1:0] band,
  output logic [NdivWidth-1:0] ndiv,
  output logic [PumpWidth-1:0] icp_i,
  output logic [PumpWidth-1:0] icp_p,
  output logic [CodeWidth-1:0] dcc,
  output logic                 lock,
  output logic                 ready,
  output logic                 lol
);

  logic clk_ref_n;
  assign clk_ref_n = ~clk_ref;

  // synchronisers of the analog flags
  logic dd_sync;
  logic vhi_sync;
  logic vlo_sync;

  sync2 #(.Width(1)) u_sync_dd (
    .clk_i  (clk_ref),
    .rst_ni (rst_n),
    .d_i    (dd),
    .q_o    (dd_sync)
  );

  sync2 #(.Width(1)) u_sync_vhi (
    .clk_i  (clk_ref),
    .rst_ni (rst_n),
    .d_i    (vhi),
    .q_o    (vhi_sync)
  );

  sync2 #(.Width(1)) u_sync_vlo (
    .clk_i  (clk_ref),
    .rst_ni (rst_n),
    .d_i    (vlo),
    .q_o    (vlo_sync)
  );

  // registers
  logic                  enable;
  logic                  band_override;
  logic                  dcc_override;
  logic                  restart;
  logic [NdivWidth-1:0]  ndiv_reg;
  logic [BandWidth-1:0]  band_reg;
  logic [CodeWidth-1:0]  dcc_reg;
  logic [CountWidth-1:0] accept_lo;
  logic [CountWidth-1:0] accept_hi;
  logic [7:0]            table_code;
  logic [CountWidth-1:0] search_count;
  logic [2:0]            state;
  logic                  lol_event;

  // sequencer
  logic                  search_start;
  logic                  search_abort;
  logic                  search_done;
  logic                  search_error;
  logic                  search_stopped;
  logic [BandWidth-1:0]  search_band;
  logic                  trim_start;
  logic                  trim_abort;
  logic                  trim_done;
  logic [CodeWidth-1:0]  trim_dcc;
  logic                  detector_lock;
  logic                  detector_lol;
  logic                  detector_flag;
  logic                  seq_error;
  logic [2:0]            seq_cause;
  logic                  close;
  logic                  preset;

  seq u_seq (
    .clk_i            (clk_ref),
    .rst_ni           (rst_n),
    .enable_i         (enable),
    .band_override_i  (band_override),
    .dcc_override_i   (dcc_override),
    .restart_i        (restart),
    .search_done_i    (search_done),
    .search_error_i   (search_error),
    .search_stopped_i (search_stopped),
    .lock_i           (detector_lock),
    .lol_i            (detector_lol),
    .flag_i           (detector_flag),
    .trim_done_i      (trim_done),
    .en_o             (en),
    .pre_o            (pre),
    .close_o          (close),
    .preset_o         (preset),
    .search_start_o   (search_start),
    .search_abort_o   (search_abort),
    .trim_start_o     (trim_start),
    .trim_abort_o     (trim_abort),
    .lock_o           (lock),
    .ready_o          (ready),
    .lol_o            (lol),
    .error_o          (seq_error),
    .cause_o          (seq_cause),
    .state_o          (state)
  );

  band_search #(
    .BandWidth  (BandWidth),
    .CountWidth (CountWidth)
  ) u_band_search (
    .clk_i       (clk_ref),
    .rst_ni      (rst_n),
    .fb_i        (fb),
    .start_i     (search_start),
    .abort_i     (search_abort),
    .accept_lo_i (accept_lo),
    .accept_hi_i (accept_hi),
    .band_o      (search_band),
    .done_o      (search_done),
    .error_o     (search_error),
    .stopped_o   (search_stopped),
    .count_o     (search_count)
  );

  lock_det u_lock_det (
    .clk_i    (clk_ref),
    .clk_ni   (clk_ref_n),
    .rst_ni   (rst_n),
    .fb_i     (fb),
    .active_i (en && !pre),
    .vhi_i    (vhi_sync),
    .vlo_i    (vlo_sync),
    .lock_o   (detector_lock),
    .lol_o    (detector_lol),
    .flag_o   (detector_flag)
  );

  duty_trim #(
    .CodeWidth (CodeWidth)
  ) u_duty_trim (
    .clk_i   (clk_ref),
    .rst_ni  (rst_n),
    .start_i (trim_start),
    .abort_i (trim_abort),
    .dd_i    (dd_sync),
    .dcc_o   (trim_dcc),
    .done_o  (trim_done)
  );

  // Applied codes, clocked only while pre holds the loop open. The band and the divide ratio
  // follow their sources, and the pump codes are taken from the table as pre falls, for the
  // ratio and band that the closed loop will run at.
  logic [BandWidth-1:0] band_source;
  logic [BandWidth-1:0] band_q;
  logic [NdivWidth-1:0] ndiv_q;
  logic [PumpWidth-1:0] icp_i_q;
  logic [PumpWidth-1:0] icp_p_q;

  logic                 clk_applied;

  assign band_source = preset ? band_reg : search_band;
  assign band        = pre ? band_source : band_q;
  assign dcc         = dcc_override ? dcc_reg : trim_dcc;
  assign lol_event   = detector_lol || detector_flag;

  clock_gate u_gate_applied (
    .clk_i  (clk_ref),
    .rst_ni (rst_n),
    .en_i   (pre),
    .clk_o  (clk_applied)
  );

  always_ff @(posedge clk_applied or negedge rst_n) begin
    if (!rst_n) begin
      band_q  <= BandWidth'(1) << (BandWidth - 1);
      ndiv_q  <= NdivWidth'(16);
      icp_i_q <= '0;
      icp_p_q <= '0;
    end else begin
      band_q <= band_source;
      ndiv_q <= ndiv_reg;
      if (close) begin
        icp_i_q <= table_code[7:4];
        icp_p_q <= table_code[3:0];
      end
    end
  end

  assign ndiv  = ndiv_q;
  assign icp_i = icp_i_q;
  assign icp_p = icp_p_q;

  regs #(
    .AddrWidth  (AddrWidth),
    .DataWidth  (DataWidth),
    .NdivWidth  (NdivWidth),
    .BandWidth  (BandWidth),
    .CodeWidth  (CodeWidth),
    .CountWidth (CountWidth)
  ) u_regs (
    .clk_i           (clk_ref),
    .rst_ni          (rst_n),
    .addr_i          (reg_addr),
    .wdata_i         (reg_wdata),
    .we_i            (reg_we),
    .re_i            (reg_re),
    .rdata_o         (reg_rdata),
    .enable_o        (enable),
    .band_override_o (band_override),
    .dcc_override_o  (dcc_override),
    .restart_o       (restart),
    .ndiv_o          (ndiv_reg),
    .band_o          (band_reg),
    .dcc_o           (dcc_reg),
    .accept_lo_o     (accept_lo),
    .accept_hi_o     (accept_hi),
    .table_ndiv_i    (ndiv_reg),
    .table_group_i   (band_source[BandWidth-1:BandWidth-2]),
    .table_code_o    (table_code),
    .lock_i          (lock),
    .ready_i         (ready),
    .lol_i           (lol),
    .lol_event_i     (lol_event && !pre),
    .error_i         (seq_error),
    .cause_i         (seq_cause),
    .vhi_i           (vhi_sync),
    .vlo_i           (vlo_sync),
    .state_i         (state),
    .band_i          (band),
    .dcc_i           (dcc),
    .count_i         (search_count),
    .icp_i           ({icp_i_q, icp_p_q})
  );

endmodule
