// ----------------------------------------------------------------------
// tb_reset.sv  reset test: outputs known with no prescaled clock
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_reset;

  localparam real T_REF    = 20.0;     // 50 MHz reference
  localparam real T_PCLK   = 40.0;     // 25 MHz APB clock
  localparam real T_RESET  = 100.0;    // reset released here
  localparam real T_END    = 8000.0;   // beyond the search's time-out with no prescaled edge

  logic        rst_n;
  logic        ref_clk = 1'b0;
  logic        pclk    = 1'b0;
  logic [3:0]  p       = 4'd0;
  logic        wide    = 1'b0;
  logic        dec     = 1'b0;
  logic        psel    = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite  = 1'b0;
  logic [7:0]  paddr   = 8'd0;
  logic [31:0] pwdata  = 32'd0;

  logic        en;
  logic        ring_en;
  logic        park;
  logic        rstb;
  logic [5:0]  b;
  logic [3:0]  n;
  logic [6:0]  t;
  logic [3:0]  itrim;
  logic        pk_lo;
  logic        pk_hi;
  logic        pre_en;
  logic        cmp_clk;
  logic        lock;
  logic        cal_fail;
  logic        trim_fail;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;

  lq_ctrl dut (.*);

  always #(T_REF / 2)  ref_clk = ~ref_clk;
  always #(T_PCLK / 2) pclk    = ~pclk;

  // One line an output checked, one an unknown output at a check
  function automatic void probe(input string name, input logic [31:0] value, input bit first);
    if (first)             $display("checked %s", name);
    if ($isunknown(value)) $display("unknown %s at %0.1f ns", name, $realtime);
  endfunction

  function automatic void check(input bit first);
    probe("en",        32'(en),        first);
    probe("ring_en",   32'(ring_en),   first);
    probe("park",      32'(park),      first);
    probe("rstb",      32'(rstb),      first);
    probe("b",         32'(b),         first);
    probe("n",         32'(n),         first);
    probe("t",         32'(t),         first);
    probe("itrim",     32'(itrim),     first);
    probe("pk_lo",     32'(pk_lo),     first);
    probe("pk_hi",     32'(pk_hi),     first);
    probe("pre_en",    32'(pre_en),    first);
    probe("cmp_clk",   32'(cmp_clk),   first);
    probe("lock",      32'(lock),      first);
    probe("cal_fail",  32'(cal_fail),  first);
    probe("trim_fail", 32'(trim_fail), first);
    probe("prdata",    prdata,         first);
    probe("pready",    32'(pready),    first);
    probe("pslverr",   32'(pslverr),   first);
  endfunction

  // Reset asserted at time zero (an edge from unknown), released after five reference cycles;
  // every falling reference edge checks
  initial begin
    rst_n = 1'b0;
    #1 check(1'b1);
    #(T_RESET - 1) rst_n = 1'b1;
    #(T_END - T_RESET);
    check(1'b0);
    $display("state %0d cal_fail %0d", dut.state_code, cal_fail);
    $display("finished");
    $finish;
  end

  always @(negedge ref_clk) check(1'b0);

endmodule
