// Reset test of the control logic
`timescale 1ns/1ps

module reset_tb;

  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b0;
  logic       fb = 1'b0;
  logic       dd = 1'b0;
  logic       vhi = 1'b0;
  logic       vlo = 1'b0;
  logic [5:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic       reg_we = 1'b0;
  logic       reg_re = 1'b0;

  logic [7:0] reg_rdata;
  logic       en;
  logic       pre;
  logic [4:0] band;
  logic [4:0] ndiv;
  logic [3:0] icp_i;
  logic [3:0] icp_p;
  logic [5:0] dcc;
  logic       lock;
  logic       ready;
  logic       lol;

  vielo_ctrl dut (
    .clk_ref   (clk_ref),
    .rst_n     (rst_n),
    .fb        (fb),
    .dd        (dd),
    .vhi       (vhi),
    .vlo       (vlo),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_we    (reg_we),
    .reg_re    (reg_re),
    .reg_rdata (reg_rdata),
    .en        (en),
    .pre       (pre),
    .band      (band),
    .ndiv      (ndiv),
    .icp_i     (icp_i),
    .icp_p     (icp_p),
    .dcc       (dcc),
    .lock      (lock),
    .ready     (ready),
    .lol       (lol)
  );

  always #10 clk_ref = ~clk_ref;

  localparam int OutputBits = 37;

  logic [OutputBits-1:0] outputs;
  assign outputs = {reg_rdata, en, pre, band, ndiv, icp_i, icp_p, dcc, lock, ready, lol};

  // mark output bits that are x or z
  function automatic logic [OutputBits-1:0] unknown_mask(input logic [OutputBits-1:0] value);
    for (int i = 0; i < OutputBits; i++) begin
      unknown_mask[i] = $isunknown(value[i]);
    end
  endfunction

  logic [OutputBits-1:0] unknown;
  logic [OutputBits-1:0] unknown_now;
  int                    unknown_count;

  initial begin
    // hold reset for four reference cycles
    repeat (4) @(posedge clk_ref);
    #1;
    unknown = unknown_mask(outputs);
    $display("in reset: %0d unknown output bits", $countones(unknown));

    // release between clock edges and run eight cycles with the bus idle
    @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (8) @(posedge clk_ref);
    #1;
    unknown_now = unknown_mask(outputs);
    $display("after reset: %0d unknown output bits", $countones(unknown_now));
    unknown = unknown | unknown_now;

    unknown_count = $countones(unknown);
    $display("unknown_outputs = %0d", unknown_count);
    if (unknown_count != 0) begin
      $fatal(1, "outputs unknown after reset: mask %b", unknown);
    end
    $finish;
  end

endmodule
