// ----------------------------------------------------------------------
// lq_seq.sv  start-up sequencer with park, search and retries
// ----------------------------------------------------------------------
module lq_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic       apply,
  input  logic [3:0] ndiv_cfg,
  input  logic       search_done,
  input  logic       search_fail,
  input  logic       lock,
  input  logic       loss,
  input  logic       trim_done,
  output logic       en,
  output logic       ring_en,
  output logic       park,
  output logic       rstb,
  output logic [3:0] ndiv,
  output logic       searching,
  output logic       released,
  output logic       trimming,
  output logic       settled,
  output logic       cal_fail,
  output logic       lock_fail,
  output logic [3:0] state_code,
  output logic [1:0] tries
);

  // Waits in reference cycles, less one
  localparam logic [10:0] T_BIAS   = 11'd149;    // 3 us: ib_ring settles, slowest at ss
  localparam logic [10:0] T_PARK   = 11'd24;     // 0.5 us: the park buffer moves vctl and vc1
  localparam logic [10:0] T_LOCK   = 11'd1023;   // 20.5 us from release to the lock flag
  localparam logic [10:0] T_HOLD   = 11'd1023;   // lock held this long clears the failed tries

  localparam logic [1:0]  LAST_TRY = 2'd2;       // three tries, then cal_fail
  localparam logic [3:0]  NDIV_MIN = 4'd6;
  localparam logic [3:0]  NDIV_MAX = 4'd12;

  typedef enum logic [3:0] {
    OFF      = 4'd0,
    BIAS     = 4'd1,
    RING     = 4'd2,
    PARK     = 4'd3,
    SEARCH   = 4'd4,
    LOCKWAIT = 4'd5,
    TRIM     = 4'd6,
    LOCKED   = 4'd7,
    FAIL     = 4'd8
  } state_t;

  state_t      state;
  logic [10:0] timer;
  logic [10:0] held;
  logic [1:0]  failed;
  logic [3:0]  ndiv_clamped;
  logic        running;
  logic        try_failed;

  assign ndiv_clamped = (ndiv_cfg < NDIV_MIN) ? NDIV_MIN
                      : (ndiv_cfg > NDIV_MAX) ? NDIV_MAX : ndiv_cfg;
  assign running      = (state == LOCKWAIT) || (state == TRIM) || (state == LOCKED);
  assign try_failed   = running && (loss || (state == LOCKWAIT && timer == '0 && !lock));

  assign state_code = state;
  assign searching  = (state == SEARCH);
  assign trimming   = (state == TRIM);
  assign settled    = (state == LOCKED);
  assign released   = rstb;
  assign tries      = failed;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state     <= OFF;
      timer     <= '0;
      held      <= '0;
      failed    <= '0;
      en        <= 1'b0;
      ring_en   <= 1'b0;
      park      <= 1'b1;
      rstb      <= 1'b0;
      ndiv      <= NDIV_MAX;
      cal_fail  <= 1'b0;
      lock_fail <= 1'b0;
    end else if (apply && !run) begin
      state   <= OFF;
      en      <= 1'b0;
      ring_en <= 1'b0;
      park    <= 1'b1;
      rstb    <= 1'b0;
    end else if (apply && state != OFF && state != BIAS && state != RING) begin
      // A new register set parks and searches again; N moves only while parked
      if (state == FAIL) state <= RING;
      else               state <= PARK;
      timer     <= T_PARK;
      failed    <= '0;
      ring_en   <= 1'b1;
      park      <= 1'b1;
      rstb      <= 1'b0;
      cal_fail  <= 1'b0;
      lock_fail <= 1'b0;
    end else begin
      if (timer != '0) timer <= timer - 11'd1;

      // Lock held long enough clears the failed tries
      if (state != LOCKED)     held <= '0;
      else if (held != T_HOLD) held <= held + 11'd1;
      else                     failed <= '0;

      case (state)
        OFF:
          if (run) begin
            state <= BIAS;
            en    <= 1'b1;
            timer <= T_BIAS;
          end

        BIAS:
          if (timer == '0) begin
            state   <= RING;
            ring_en <= 1'b1;
            timer   <= T_PARK;
          end

        RING, PARK:
          if (timer == '0) begin
            state <= SEARCH;
            ndiv  <= ndiv_clamped;
          end

        SEARCH:
          if (search_fail) begin
            state    <= FAIL;
            cal_fail <= 1'b1;
            ring_en  <= 1'b0;
          end else if (search_done) begin
            // Release on this reference edge: pump, PFD and NDIV start together
            state <= LOCKWAIT;
            park  <= 1'b0;
            rstb  <= 1'b1;
            timer <= T_LOCK;
          end

        LOCKWAIT, TRIM, LOCKED:
          if (try_failed) begin
            park <= 1'b1;
            rstb <= 1'b0;
            if (failed == LAST_TRY) begin
              state     <= FAIL;
              cal_fail  <= 1'b1;
              lock_fail <= 1'b1;
              ring_en   <= 1'b0;
            end else begin
              state  <= PARK;
              failed <= failed + 2'd1;
              timer  <= T_PARK;
            end
          end else if (state == LOCKWAIT && lock)
            state <= TRIM;
          else if (state == TRIM && trim_done)
            state <= LOCKED;

        FAIL: ;

        default: state <= OFF;
      endcase
    end

endmodule
