// ----------------------------------------------------------------------
// lq_regs.sv  APB registers, applied through one synchronised request
// ----------------------------------------------------------------------
module lq_regs (
  // APB domain
  input  logic        pclk,
  input  logic        rst_apb_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  // reference domain
  input  logic        clk,
  input  logic        rst_n,
  output logic [3:0]  cfg_ndiv,
  output logic        cfg_run,
  output logic        apply,
  input  logic [63:0] status
);

  // ---------------------------------------------------------------------
  // Register map
  // ---------------------------------------------------------------------
  localparam logic [7:0] ADDR_CONFIG  = 8'h00;   // [3:0] N, [8] run
  localparam logic [7:0] ADDR_APPLY   = 8'h04;   // write [0] = 1 applies; read [0] pending
  localparam logic [7:0] ADDR_STATUS  = 8'h08;   // status word, bits 31:0
  localparam logic [7:0] ADDR_RESULT  = 8'h0C;   // status word, bits 63:32

  localparam logic [3:0] RESET_NDIV   = 4'd12;
  localparam logic       RESET_RUN    = 1'b1;
  localparam logic [3:0] PUBLISH_LAST = 4'd15;   // a snapshot holds 16 reference cycles

  // ---------------------------------------------------------------------
  // APB domain
  // ---------------------------------------------------------------------
  logic [3:0]  shadow_ndiv;
  logic        shadow_run;
  logic        request;
  logic        acknowledge_apb;
  logic        pending;
  logic        publish_apb;
  logic        publish_seen;
  logic [63:0] status_apb;
  logic        setup;
  logic        access;
  logic        write_config;
  logic        write_apply;
  logic        known;
  logic [1:0]  toggles_apb;
  logic        acknowledge;
  logic        publish;
  logic        request_ref;
  logic [63:0] snapshot;
  logic [3:0]  publish_timer;

  assign pending      = request ^ acknowledge_apb;
  assign setup        = psel && !penable;
  assign access       = psel && penable;
  assign known        = (paddr == ADDR_CONFIG) || (paddr == ADDR_APPLY)
                     || (paddr == ADDR_STATUS) || (paddr == ADDR_RESULT);
  assign write_config = access && pwrite && !pslverr && paddr == ADDR_CONFIG;
  assign write_apply  = access && pwrite && !pslverr && paddr == ADDR_APPLY && pwdata[0];
  assign pready       = 1'b1;

  always_ff @(posedge pclk or negedge rst_apb_n)
    if (!rst_apb_n) begin
      shadow_ndiv <= RESET_NDIV;
      shadow_run  <= RESET_RUN;
      request     <= 1'b0;
    end else begin
      if (write_config) begin
        shadow_ndiv <= pwdata[3:0];
        shadow_run  <= pwdata[8];
      end
      if (write_apply) request <= ~request;
    end

  // Read data and the error set up a cycle ahead of the access, which writes only without error;
  // a write while a request is pending is refused
  always_ff @(posedge pclk or negedge rst_apb_n)
    if (!rst_apb_n) begin
      prdata  <= '0;
      pslverr <= 1'b0;
    end else if (setup) begin
      pslverr <= !known || (pwrite && pending && (paddr == ADDR_CONFIG || paddr == ADDR_APPLY))
                        || (pwrite && (paddr == ADDR_STATUS || paddr == ADDR_RESULT));
      case (paddr)
        ADDR_CONFIG: prdata <= {23'd0, shadow_run, 4'd0, shadow_ndiv};
        ADDR_APPLY:  prdata <= {31'd0, pending};
        ADDR_STATUS: prdata <= status_apb[31:0];
        ADDR_RESULT: prdata <= status_apb[63:32];
        default:     prdata <= '0;
      endcase
    end

  // Crossing: acknowledge and status snapshot toggles into pclk
  lq_sync #(.WIDTH(2)) apb_sync (
    .clk   (pclk),
    .rst_n (rst_apb_n),
    .d     ({acknowledge, publish}),
    .q     (toggles_apb)
  );

  assign acknowledge_apb = toggles_apb[1];
  assign publish_apb     = toggles_apb[0];

  // The snapshot holds for 16 reference cycles after its toggle
  always_ff @(posedge pclk or negedge rst_apb_n)
    if (!rst_apb_n) begin
      publish_seen <= 1'b0;
      status_apb   <= '0;
    end else begin
      publish_seen <= publish_apb;
      if (publish_apb != publish_seen) status_apb <= snapshot;
    end

  // ---------------------------------------------------------------------
  // Reference domain
  // ---------------------------------------------------------------------
  // Crossing: request toggle into the reference clock
  lq_sync #(.WIDTH(1)) request_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (request),
    .q     (request_ref)
  );

  // Apply: the shadow registers are still while a request is pending
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      acknowledge <= 1'b0;
      apply       <= 1'b0;
      cfg_ndiv    <= RESET_NDIV;
      cfg_run     <= RESET_RUN;
    end else begin
      apply <= 1'b0;
      if (request_ref != acknowledge) begin
        acknowledge <= request_ref;
        apply       <= 1'b1;
        cfg_ndiv    <= shadow_ndiv;
        cfg_run     <= shadow_run;
      end
    end

  // Status snapshot, published with a toggle
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      publish       <= 1'b0;
      publish_timer <= '0;
      snapshot      <= '0;
    end else begin
      publish_timer <= publish_timer + 4'd1;
      if (publish_timer == PUBLISH_LAST) begin
        snapshot <= status;
        publish  <= ~publish;
      end
    end

endmodule
