// Register block and pump-code table
`timescale 1ns/1ps

module regs #(
  parameter int unsigned AddrWidth  = 6,
  parameter int unsigned DataWidth  = 8,
  parameter int unsigned NdivWidth  = 5,
  parameter int unsigned BandWidth  = 5,
  parameter int unsigned CodeWidth  = 6,
  parameter int unsigned CountWidth = 9,
  parameter int unsigned NdivMin    = 10,
  parameter int unsigned NdivMax    = 20,
  parameter int unsigned NdivReset  = 16,
  parameter int unsigned Target     = 64,
  // fine reach of the 800 MHz band from vmid to the vint flags, per mille, rounded down (model
  // bench at tt on the ring with 1.85 um band units: reach_below_pct 16.53, reach_above_pct 14.08)
  parameter int unsigned ReachBelowPermille = 165,
  parameter int unsigned ReachAbovePermille = 140
) (
  input  logic                  clk_i,
  input  logic                  rst_ni,

  // register bus
  input  logic [AddrWidth-1:0]  addr_i,
  input  logic [DataWidth-1:0]  wdata_i,
  input  logic                  we_i,
  input  logic                  re_i,
  output logic [DataWidth-1:0]  rdata_o,

  // control
  output logic                  enable_o,
  output logic                  band_override_o,
  output logic                  dcc_override_o,
  output logic                  restart_o,
  output logic [NdivWidth-1:0]  ndiv_o,
  output logic [BandWidth-1:0]  band_o,
  output logic [CodeWidth-1:0]  dcc_o,
  output logic [CountWidth-1:0] accept_lo_o,
  output logic [CountWidth-1:0] accept_hi_o,

  // pump-code table look-up
  input  logic [NdivWidth-1:0]  table_ndiv_i,
  input  logic [1:0]            table_group_i,
  output logic [7:0]            table_code_o,

  // status
  input  logic                  lock_i,
  input  logic                  ready_i,
  input  logic                  lol_i,
  input  logic                  lol_event_i,
  input  logic                  error_i,
  input  logic [2:0]            cause_i,
  input  logic                  vhi_i,
  input  logic                  vlo_i,
  input  logic [2:0]            state_i,
  input  logic [BandWidth-1:0]  band_i,
  input  logic [CodeWidth-1:0]  dcc_i,
  input  logic [CountWidth-1:0] count_i,
  input  logic [7:0]            icp_i
);

  `include "vielo_pump_table.svh"

  localparam int unsigned Ratios     = NdivMax - NdivMin + 1;
  localparam int unsigned Entries    = 4 * Ratios;
  localparam int unsigned IndexWidth = $clog2(Entries);

  // Accepted counts: the band's count at vmid must lie where vint can pull it to the target
  // inside the flags, less one count for the count's own quantisation.
  localparam int unsigned AcceptHi = Target * 1000 / (1000 - ReachBelowPermille) - 1;
  localparam int unsigned AcceptLo = (Target * 1000 + 1000 + ReachAbovePermille - 1)
                                     / (1000 + ReachAbovePermille) + 1;

  // addresses
  localparam logic [AddrWidth-1:0] AddrCtrl     = AddrWidth'('h00);
  localparam logic [AddrWidth-1:0] AddrStatus   = AddrWidth'('h01);
  localparam logic [AddrWidth-1:0] AddrNdiv     = AddrWidth'('h02);
  localparam logic [AddrWidth-1:0] AddrBand     = AddrWidth'('h03);
  localparam logic [AddrWidth-1:0] AddrDcc      = AddrWidth'('h04);
  localparam logic [AddrWidth-1:0] AddrCount    = AddrWidth'('h05);
  localparam logic [AddrWidth-1:0] AddrState    = AddrWidth'('h06);
  localparam logic [AddrWidth-1:0] AddrIcp      = AddrWidth'('h07);
  localparam logic [AddrWidth-1:0] AddrAcceptLo = AddrWidth'('h08);
  localparam logic [AddrWidth-1:0] AddrAcceptHi = AddrWidth'('h09);
  localparam logic [AddrWidth-1:0] AddrOvrIndex = AddrWidth'('h0a);
  localparam logic [AddrWidth-1:0] AddrOvrCodes = AddrWidth'('h0b);
  localparam logic [AddrWidth-1:0] AddrError    = AddrWidth'('h0c);
  localparam logic [AddrWidth-1:0] AddrTable    = AddrWidth'('h10);

  logic [2:0]            ctrl_q;
  logic                  restart_q;
  logic [NdivWidth-1:0]  ndiv_q;
  logic [BandWidth-1:0]  band_q;
  logic [CodeWidth-1:0]  dcc_q;
  logic [7:0]            accept_lo_q;
  logic [7:0]            accept_hi_q;
  logic [IndexWidth-1:0] ovr_index_q;
  logic                  ovr_valid_q;
  logic [7:0]            ovr_codes_q;
  logic                  lol_seen_q;
  logic [DataWidth-1:0]  rdata_q;

  logic                  table_hit;
  logic [AddrWidth-1:0]  table_offset;
  logic [NdivWidth-1:0]  ndiv_written;
  logic [DataWidth-1:0]  read_value;
  logic [7:0]            count_byte;
  logic                  clk_write;
  logic                  clk_read;

  assign table_offset = addr_i - AddrTable;
  assign table_hit    = (addr_i >= AddrTable) && (table_offset < AddrWidth'(Entries));

  // an entry's codes: the override where it is valid, else the constant table
  function automatic logic [7:0] entry_codes(input logic [IndexWidth-1:0] index);
    if (ovr_valid_q && index == ovr_index_q) begin
      entry_codes = ovr_codes_q;
    end else begin
      entry_codes = pump_reset(NdivWidth'(NdivMin) + NdivWidth'(index >> 2), 2'(index));
    end
  endfunction

  // divide ratios outside the table are clamped to its range
  logic [NdivWidth-1:0] wdata_ndiv;
  assign wdata_ndiv = wdata_i[NdivWidth-1:0];

  always_comb begin
    ndiv_written = wdata_ndiv;
    if (ndiv_written < NdivWidth'(NdivMin)) begin
      ndiv_written = NdivWidth'(NdivMin);
    end else if (ndiv_written > NdivWidth'(NdivMax)) begin
      ndiv_written = NdivWidth'(NdivMax);
    end
  end

  // the written registers are clocked only by a write
  clock_gate u_gate_write (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .en_i   (we_i),
    .clk_o  (clk_write)
  );

  always_ff @(posedge clk_write or negedge rst_ni) begin
    if (!rst_ni) begin
      ctrl_q      <= '0;
      ndiv_q      <= NdivWidth'(NdivReset);
      band_q      <= '0;
      dcc_q       <= CodeWidth'(1) << (CodeWidth - 1);
      accept_lo_q <= 8'(AcceptLo);
      accept_hi_q <= 8'(AcceptHi);
      ovr_index_q <= '0;
      ovr_valid_q <= 1'b0;
      ovr_codes_q <= '0;
    end else begin
      case (addr_i)
        AddrCtrl:     ctrl_q      <= wdata_i[2:0];
        AddrNdiv:     ndiv_q      <= ndiv_written;
        AddrBand:     band_q      <= wdata_i[BandWidth-1:0];
        AddrDcc:      dcc_q       <= wdata_i[CodeWidth-1:0];
        AddrAcceptLo: accept_lo_q <= wdata_i;
        AddrAcceptHi: accept_hi_q <= wdata_i;
        AddrOvrIndex: begin
          ovr_index_q <= wdata_i[IndexWidth-1:0];
          ovr_valid_q <= wdata_i[7];
        end
        AddrOvrCodes: ovr_codes_q <= wdata_i;
        default: ;
      endcase
    end
  end

  // restart pulse and the record of a loss of lock
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      restart_q  <= 1'b0;
      lol_seen_q <= 1'b0;
    end else begin
      restart_q <= we_i && ((addr_i == AddrCtrl && wdata_i[3]) || addr_i == AddrNdiv);
      if (lol_event_i) begin
        lol_seen_q <= 1'b1;
      end else if (we_i && addr_i == AddrStatus && wdata_i[4]) begin
        lol_seen_q <= 1'b0;
      end
    end
  end

  // reads
  assign count_byte = (count_i > CountWidth'(8'hff)) ? 8'hff : count_i[7:0];

  always_comb begin
    read_value = '0;
    case (addr_i)
      AddrCtrl:     read_value = {5'b0, ctrl_q};
      AddrStatus:   read_value = {1'b0, vlo_i, vhi_i, lol_seen_q, error_i, lol_i, ready_i, lock_i};
      AddrNdiv:     read_value = DataWidth'(ndiv_q);
      AddrBand:     read_value = DataWidth'(band_i);
      AddrDcc:      read_value = DataWidth'(dcc_i);
      AddrCount:    read_value = count_byte;
      AddrState:    read_value = DataWidth'(state_i);
      AddrIcp:      read_value = icp_i;
      AddrAcceptLo: read_value = accept_lo_q;
      AddrAcceptHi: read_value = accept_hi_q;
      AddrOvrIndex: read_value = {ovr_valid_q, 7'(ovr_index_q)};
      AddrOvrCodes: read_value = ovr_codes_q;
      AddrError:    read_value = DataWidth'(cause_i);
      default: begin
        if (table_hit) begin
          read_value = entry_codes(IndexWidth'(table_offset));
        end
      end
    endcase
  end

  clock_gate u_gate_read (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .en_i   (re_i),
    .clk_o  (clk_read)
  );

  always_ff @(posedge clk_read or negedge rst_ni) begin
    if (!rst_ni) begin
      rdata_q <= '0;
    end else begin
      rdata_q <= read_value;
    end
  end

  // pump codes for the ratio and band group about to be applied
  logic [NdivWidth-1:0] table_ratio;

  always_comb begin
    table_ratio = table_ndiv_i;
    if (table_ratio < NdivWidth'(NdivMin)) begin
      table_ratio = NdivWidth'(NdivMin);
    end else if (table_ratio > NdivWidth'(NdivMax)) begin
      table_ratio = NdivWidth'(NdivMax);
    end
  end

  assign table_code_o = entry_codes(IndexWidth'({table_ratio - NdivWidth'(NdivMin), table_group_i}));

  assign rdata_o         = rdata_q;
  assign enable_o        = ctrl_q[0];
  assign band_override_o = ctrl_q[1];
  assign dcc_override_o  = ctrl_q[2];
  assign restart_o       = restart_q;
  assign ndiv_o          = ndiv_q;
  assign band_o          = band_q;
  assign dcc_o           = dcc_q;
  assign accept_lo_o     = CountWidth'(accept_lo_q);
  assign accept_hi_o     = CountWidth'(accept_hi_q);

endmodule
