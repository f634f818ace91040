// ----------------------------------------------------------------------
// lq_ctrl.sv  lepus-quad control logic, top level
// ----------------------------------------------------------------------
module lq_ctrl (
  input  logic        rst_n,
  input  logic        ref_clk,
  // from the analog top
  input  logic [3:0]  p,
  input  logic        wide,
  input  logic        dec,
  // to the analog top
  output logic        en,
  output logic        ring_en,
  output logic        park,
  output logic        rstb,
  output logic [5:0]  b,
  output logic [3:0]  n,
  output logic [6:0]  t,
  output logic [3:0]  itrim,
  output logic        pk_lo,
  output logic        pk_hi,
  output logic        pre_en,
  output logic        cmp_clk,
  // status
  output logic        lock,
  output logic        cal_fail,
  output logic        trim_fail,
  // APB
  input  logic        pclk,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr
);

  logic        rst_ref_n;
  logic        rst_apb_n;
  logic [7:0]  pcount_gray;
  logic [7:0]  pcount_gray_ref;
  logic [7:0]  pcount;
  logic [3:0]  pstate;
  logic        wide_toggle;
  logic        wide_toggle_ref;
  logic        wide_toggle_seen;
  logic        wide_seen;
  logic        dec_ref;
  logic [3:0]  cfg_ndiv;
  logic        cfg_run;
  logic        apply;
  logic        searching;
  logic        released;
  logic        trimming;
  logic        settled;
  logic        search_done;
  logic        search_fail;
  logic        no_edges;
  logic        no_gain;
  logic        search_pre_en;
  logic        loss;
  logic        trim_done;
  logic        lock_fail;
  logic [3:0]  state_code;
  logic [1:0]  tries;
  logic [11:0] count_mid;
  logic [11:0] count_span;
  logic [63:0] status;

  // ---------------------------------------------------------------------
  // Resets: asserted at once, released on each domain's clock
  // ---------------------------------------------------------------------
  lq_sync #(.WIDTH(1)) ref_reset (
    .clk   (ref_clk),
    .rst_n (rst_n),
    .d     (1'b1),
    .q     (rst_ref_n)
  );

  lq_sync #(.WIDTH(1)) apb_reset (
    .clk   (pclk),
    .rst_n (rst_n),
    .d     (1'b1),
    .q     (rst_apb_n)
  );

  // ---------------------------------------------------------------------
  // Crossings into the reference domain
  // ---------------------------------------------------------------------
  // Prescaled count: Gray code, one bit moves an edge
  lq_pcount prescaled (
    .p3    (p[3]),
    .rst_n (rst_n),
    .gray  (pcount_gray)
  );

  lq_sync #(.WIDTH(8)) pcount_sync (
    .clk   (ref_clk),
    .rst_n (rst_ref_n),
    .d     (pcount_gray),
    .q     (pcount_gray_ref)
  );

  always_comb
    for (int i = 0; i < 8; i++)
      pcount[i] = ^(pcount_gray_ref >> i);

  // Prescaler state: read only while the prescaler is stopped
  lq_sync #(.WIDTH(4)) pstate_sync (
    .clk   (ref_clk),
    .rst_n (rst_ref_n),
    .d     (p),
    .q     (pstate)
  );

  // wide: a toggle a pulse, since a pulse can fall between reference edges. Its reset releases
  // with wide low: rstb holds the PFD through reset and for microseconds after
  always_ff @(posedge wide or negedge rst_n)
    if (!rst_n) wide_toggle <= 1'b0;
    else        wide_toggle <= ~wide_toggle;

  lq_sync #(.WIDTH(2)) level_sync (
    .clk   (ref_clk),
    .rst_n (rst_ref_n),
    .d     ({wide_toggle, dec}),
    .q     ({wide_toggle_ref, dec_ref})
  );

  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) wide_toggle_seen <= 1'b0;
    else            wide_toggle_seen <= wide_toggle_ref;

  assign wide_seen = wide_toggle_ref ^ wide_toggle_seen;

  // ---------------------------------------------------------------------
  // Blocks
  // ---------------------------------------------------------------------
  lq_regs regs (
    .pclk      (pclk),
    .rst_apb_n (rst_apb_n),
    .psel      (psel),
    .penable   (penable),
    .pwrite    (pwrite),
    .paddr     (paddr),
    .pwdata    (pwdata),
    .prdata    (prdata),
    .pready    (pready),
    .pslverr   (pslverr),
    .clk       (ref_clk),
    .rst_n     (rst_ref_n),
    .cfg_ndiv  (cfg_ndiv),
    .cfg_run   (cfg_run),
    .apply     (apply),
    .status    (status)
  );

  lq_seq seq (
    .clk         (ref_clk),
    .rst_n       (rst_ref_n),
    .run         (cfg_run),
    .apply       (apply),
    .ndiv_cfg    (cfg_ndiv),
    .search_done (search_done),
    .search_fail (search_fail),
    .lock        (lock),
    .loss        (loss),
    .trim_done   (trim_done),
    .en          (en),
    .ring_en     (ring_en),
    .park        (park),
    .rstb        (rstb),
    .ndiv        (n),
    .searching   (searching),
    .released    (released),
    .trimming    (trimming),
    .settled     (settled),
    .cal_fail    (cal_fail),
    .lock_fail   (lock_fail),
    .state_code  (state_code),
    .tries       (tries)
  );

  lq_band_search search (
    .clk        (ref_clk),
    .rst_n      (rst_ref_n),
    .active     (searching),
    .ndiv       (n),
    .pcount     (pcount),
    .pstate     (pstate),
    .code       (b),
    .pk_lo      (pk_lo),
    .pk_hi      (pk_hi),
    .pre_en     (search_pre_en),
    .itrim      (itrim),
    .done       (search_done),
    .fail       (search_fail),
    .no_edges   (no_edges),
    .no_gain    (no_gain),
    .count_mid  (count_mid),
    .count_span (count_span)
  );

  lq_lock_det lock_det (
    .clk       (ref_clk),
    .rst_n     (rst_ref_n),
    .enable    (released),
    .ndiv      (n),
    .wide_seen (wide_seen),
    .pcount    (pcount),
    .lock      (lock),
    .loss      (loss)
  );

  lq_qtrim qtrim (
    .clk     (ref_clk),
    .rst_n   (rst_ref_n),
    .active  (trimming),
    .ndiv    (n),
    .dec     (dec_ref),
    .trim    (t),
    .cmp_clk (cmp_clk),
    .done    (trim_done),
    .fail    (trim_fail)
  );

  // The prescaler counts search windows while parked and runs on once released
  assign pre_en = search_pre_en | released;

  // ---------------------------------------------------------------------
  // Status word for the APB registers
  // ---------------------------------------------------------------------
  // STATUS: flags, state, band, itrim
  assign status[0]     = lock;
  assign status[1]     = cal_fail;
  assign status[2]     = trim_fail;
  assign status[3]     = settled;
  assign status[7:4]   = state_code;
  assign status[9:8]   = tries;
  assign status[10]    = no_edges;
  assign status[11]    = lock_fail;
  assign status[12]    = no_gain;
  assign status[15:13] = '0;
  assign status[21:16] = b;
  assign status[23:22] = '0;
  assign status[27:24] = itrim;
  assign status[31:28] = '0;

  // RESULT: counts and trim
  assign status[43:32] = count_mid;
  assign status[55:44] = count_span;
  assign status[62:56] = t;
  assign status[63]    = 1'b0;

endmodule
