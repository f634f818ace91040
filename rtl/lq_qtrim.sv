// ----------------------------------------------------------------------
// lq_qtrim.sv  binary quadrature trim from comparator decisions
// ----------------------------------------------------------------------
module lq_qtrim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       active,
  input  logic [3:0] ndiv,
  input  logic       dec,
  output logic [6:0] trim,
  output logic       cmp_clk,
  output logic       done,
  output logic       fail
);

  // Waits in reference cycles, less one
  localparam logic [2:0] T_SETTLE = 3'd4;    // 100 ns: the detector settles within 50 ns
  localparam logic [2:0] T_DECIDE = 3'd2;    // comparator, then dec's synchroniser

  localparam logic [5:0] MID      = 6'd32;   // no correction
  localparam logic [3:0] NDIV_T6  = 4'd9;    // t6 doubles the step below a 900 MHz ring

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    CLOCK,
    DECIDE
  } state_t;

  state_t     state;
  logic       active_q;
  logic [2:0] timer;
  logic [2:0] bit_index;
  logic [5:0] code;
  logic [5:0] bit_mask;
  logic [5:0] kept;
  logic       saw_high;
  logic       saw_low;

  // dec high: Q lags I by more than 90 degrees, so the crossing lies below the trial
  assign bit_mask = 6'd1 << bit_index;
  assign kept     = dec ? code : (code | bit_mask);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state     <= IDLE;
      active_q  <= 1'b0;
      timer     <= '0;
      bit_index <= '0;
      code      <= '0;
      trim      <= {1'b0, MID};
      cmp_clk   <= 1'b0;
      done      <= 1'b0;
      fail      <= 1'b0;
      saw_high  <= 1'b0;
      saw_low   <= 1'b0;
    end else begin
      active_q <= active;
      cmp_clk  <= 1'b0;

      if (active && !active_q) begin
        state     <= SETTLE;
        timer     <= T_SETTLE;
        bit_index <= 3'd5;
        code      <= '0;
        trim      <= {(ndiv < NDIV_T6), MID};
        done      <= 1'b0;
        fail      <= 1'b0;
        saw_high  <= 1'b0;
        saw_low   <= 1'b0;
      end else if (!active) begin
        state <= IDLE;
        done  <= 1'b0;
      end else begin
        case (state)
          IDLE: ;

          SETTLE:
            if (timer != '0)
              timer <= timer - 3'd1;
            else begin
              state   <= CLOCK;
              cmp_clk <= 1'b1;
            end

          CLOCK: begin
            state <= DECIDE;
            timer <= T_DECIDE;
          end

          // A comparator that never flips saturates the code and fails
          DECIDE:
            if (timer != '0)
              timer <= timer - 3'd1;
            else begin
              code     <= kept;
              saw_high <= saw_high | dec;
              saw_low  <= saw_low | ~dec;
              if (bit_index == 3'd0) begin
                state     <= IDLE;
                trim[5:0] <= kept;
                done      <= 1'b1;
                fail      <= ~((saw_high | dec) & (saw_low | ~dec));
              end else begin
                state     <= SETTLE;
                timer     <= T_SETTLE;
                bit_index <= bit_index - 3'd1;
                trim[5:0] <= kept | (bit_mask >> 1);
              end
            end

          default: state <= IDLE;
        endcase
      end
    end

endmodule
