// ----------------------------------------------------------------------
// lq_band_search.sv  band SAR, nearest code, kappa count, itrim
// ----------------------------------------------------------------------
module lq_band_search (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        active,
  input  logic [3:0]  ndiv,
  input  logic [7:0]  pcount,
  input  logic [3:0]  pstate,
  output logic [5:0]  code,
  output logic        pk_lo,
  output logic        pk_hi,
  output logic        pre_en,
  output logic [3:0]  itrim,
  output logic        done,
  output logic        fail,
  output logic        no_edges,
  output logic        no_gain,
  output logic [11:0] count_mid,
  output logic [11:0] count_span
);

  // Waits in reference cycles, less one
  localparam logic [5:0]  WINDOW    = 6'd31;   // 32 cycles a count: fref / 32 is about 0.1 step
  localparam logic [5:0]  T_CODE    = 6'd9;    // 0.2 us: the ring settles after a code change
  localparam logic [5:0]  T_MOVE    = 6'd23;   // 0.48 us: the park buffer moves 0.2 to 0.4 V
  localparam logic [5:0]  T_STOP    = 6'd2;    // the prescaler stops, then p and the count synchronise

  // Aimed Icp kappa: 16 x 0.20 /V x a park span of 0.4 V = 1.28 = GAIN_NUM / GAIN_DEN
  localparam logic [20:0] GAIN_NUM  = 21'd32;
  localparam logic [20:0] GAIN_DEN  = 21'd25;
  localparam logic [20:0] TRIM_BASE = 21'd8;    // Icp = 100 uA x (8 + itrim) / 16

  // An end band keeps the target within 13/20 of its span from vpark to pk_lo or pk_hi
  localparam logic signed [17:0] REACH_NUM = 18'sd13;
  localparam logic signed [17:0] REACH_DEN = 18'sd20;

  localparam logic [5:0]  TOP       = 6'd63;
  localparam logic [5:0]  START     = 6'd32;

  typedef enum logic [3:0] {
    IDLE,
    SETTLE,
    OPEN,
    STOP,
    DECIDE,
    PLAN,
    CHOOSE,
    RETURN,
    GAIN,
    FINISH
  } state_t;

  // What the open window measures
  typedef enum logic [2:0] {
    SAR,
    LOWER,
    UPPER,
    NEIGHBOUR,
    HIGH,
    LOW
  } step_t;

  state_t             state;
  step_t              step;
  logic               active_q;
  logic [5:0]         timer;
  logic [2:0]         bit_index;
  logic [5:0]         sar_code;
  logic [5:0]         bit_mask;
  logic [7:0]         count_open;
  logic [3:0]         p_open;
  logic [7:0]         prescaled;
  logic [11:0]        count;
  logic [11:0]        target;
  logic [11:0]        count_c;
  logic [11:0]        count_c1;
  logic [11:0]        count_nb;
  logic [11:0]        count_hi;
  logic [11:0]        count_lo;
  logic               have_c;
  logic               have_c1;
  logic [12:0]        below;
  logic [12:0]        above;
  logic [12:0]        step_low;
  logic [12:0]        step_top;
  logic [12:0]        distance_c;
  logic [12:0]        distance_c1;
  logic [12:0]        half_low;
  logic [12:0]        half_top;
  logic               end_low;
  logic               end_top;
  logic signed [12:0] excess;
  logic signed [12:0] reach;
  logic               out_of_reach;
  logic [20:0]        goal;
  logic [20:0]        gain_step;
  logic [20:0]        gain_sum;
  logic [20:0]        gain_error;
  logic [20:0]        best_error;
  logic [4:0]         trim_trial;

  // Window count: whole prescaled periods plus the stopped prescaler's state
  assign prescaled = pcount - count_open;
  assign count     = {prescaled, 4'b0000} + {8'd0, pstate ^ 4'd8} - {8'd0, p_open ^ 4'd8};

  // 32 cycles of a ring at 2N x fref hold 64N ring cycles
  assign target    = {2'b00, ndiv, 6'b000000};
  assign bit_mask  = 6'd1 << bit_index;

  // Distances in two's complement: target less the count of c, count of c+1 less the target
  assign below       = {1'b0, target} - {1'b0, count_c};
  assign above       = {1'b0, count_c1} - {1'b0, target};
  assign distance_c  = below[12] ? -below : below;
  assign distance_c1 = above[12] ? -above : above;

  // Steps at the bank's ends, as magnitudes
  assign step_low    = count_c1 > count_c ? {1'b0, count_c1 - count_c} : {1'b0, count_c - count_c1};
  assign step_top    = count_c > count_nb ? {1'b0, count_c - count_nb} : {1'b0, count_nb - count_c};
  assign half_low    = {1'b0, step_low[12:1]};
  assign half_top    = {1'b0, step_top[12:1]};

  // Beyond half a step at an end: 20 x the excess at vpark against 13 x the span to pk_lo or pk_hi
  assign excess       = end_low ? $signed({1'b0, count_mid}) - $signed({1'b0, target})
                                : $signed({1'b0, target}) - $signed({1'b0, count_mid});
  assign reach        = end_low ? $signed({1'b0, count_mid}) - $signed({1'b0, count_lo})
                                : $signed({1'b0, count_hi}) - $signed({1'b0, count_mid});
  assign out_of_reach = (end_low || end_top) && REACH_DEN * excess > REACH_NUM * reach;

  // itrim: GAIN_DEN x (8 + itrim) x count_span nearest GAIN_NUM x target (kappa at the lock frequency)
  assign goal       = GAIN_NUM * {9'd0, target};
  assign gain_step  = GAIN_DEN * {9'd0, count_span};
  assign gain_error = (gain_sum > goal) ? gain_sum - goal : goal - gain_sum;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state      <= IDLE;
      step       <= SAR;
      active_q   <= 1'b0;
      timer      <= '0;
      bit_index  <= '0;
      sar_code   <= '0;
      code       <= START;
      pk_lo      <= 1'b0;
      pk_hi      <= 1'b0;
      pre_en     <= 1'b0;
      itrim      <= TRIM_BASE[3:0];
      done       <= 1'b0;
      fail       <= 1'b0;
      no_edges   <= 1'b0;
      no_gain    <= 1'b0;
      count_open <= '0;
      p_open     <= '0;
      count_c    <= '0;
      count_c1   <= '0;
      count_nb   <= '0;
      count_hi   <= '0;
      count_lo   <= '0;
      end_low    <= 1'b0;
      end_top    <= 1'b0;
      have_c     <= 1'b0;
      have_c1    <= 1'b0;
      count_mid  <= '0;
      count_span <= '0;
      gain_sum   <= '0;
      best_error <= '0;
      trim_trial <= '0;
    end else begin
      active_q <= active;

      if (active && !active_q) begin
        state     <= SETTLE;
        step      <= SAR;
        timer     <= T_CODE;
        bit_index <= 3'd5;
        sar_code  <= '0;
        code      <= START;
        have_c    <= 1'b0;
        have_c1   <= 1'b0;
        end_low   <= 1'b0;
        end_top   <= 1'b0;
        pk_lo     <= 1'b0;
        pk_hi     <= 1'b0;
        done      <= 1'b0;
        fail      <= 1'b0;
        no_edges  <= 1'b0;
        no_gain   <= 1'b0;
      end else if (!active) begin
        state  <= IDLE;
        pre_en <= 1'b0;
        pk_lo  <= 1'b0;
        pk_hi  <= 1'b0;
        done   <= 1'b0;
      end else begin
        case (state)
          IDLE: ;

          // One count: settle, window, stop
          SETTLE:
            if (timer != '0)
              timer <= timer - 6'd1;
            else begin
              state      <= OPEN;
              timer      <= WINDOW;
              pre_en     <= 1'b1;
              count_open <= pcount;
              p_open     <= pstate;
            end

          OPEN:
            if (timer != '0)
              timer <= timer - 6'd1;
            else begin
              state  <= STOP;
              timer  <= T_STOP;
              pre_en <= 1'b0;
            end

          STOP:
            if (timer != '0)
              timer <= timer - 6'd1;
            else
              state <= DECIDE;

          // Use the count
          DECIDE:
            if (prescaled == 8'd0 && pstate == p_open) begin
              // No prescaled edge within a whole window: the ring is dead
              state    <= FINISH;
              fail     <= 1'b1;
              no_edges <= 1'b1;
            end else begin
              state <= PLAN;
              case (step)
                // Keep the trial bit while the ring is at or below the target
                SAR:
                  if (count <= target) begin
                    sar_code <= code;
                    count_c  <= count;
                    have_c   <= 1'b1;
                  end else if (bit_index == 3'd0) begin
                    count_c1 <= count;
                    have_c1  <= 1'b1;
                  end

                LOWER: begin
                  count_c <= count;
                  have_c  <= 1'b1;
                end

                UPPER: begin
                  count_c1 <= count;
                  have_c1  <= 1'b1;
                end

                NEIGHBOUR: begin
                  count_nb <= count;
                  state    <= CHOOSE;
                end

                HIGH: begin
                  count_hi <= count;
                  pk_hi    <= 1'b0;
                  pk_lo    <= 1'b1;
                  step     <= LOW;
                  state    <= SETTLE;
                  timer    <= T_MOVE;
                end

                LOW: begin
                  count_lo   <= count;
                  count_span <= count_hi - count;
                  pk_lo      <= 1'b0;
                  state      <= RETURN;
                  timer      <= T_MOVE;
                end

                default: state <= IDLE;
              endcase
            end

          // Next trial, or a count the nearest-code decision lacks
          PLAN:
            if (step == SAR && bit_index != 3'd0) begin
              bit_index <= bit_index - 3'd1;
              code      <= sar_code | (bit_mask >> 1);
              state     <= SETTLE;
              timer     <= T_CODE;
            end else if (!have_c) begin
              step  <= LOWER;
              code  <= sar_code;
              state <= SETTLE;
              timer <= T_CODE;
            end else if (sar_code == TOP) begin
              step  <= NEIGHBOUR;
              code  <= TOP - 6'd1;
              state <= SETTLE;
              timer <= T_CODE;
            end else if (!have_c1) begin
              step  <= UPPER;
              code  <= sar_code + 6'd1;
              state <= SETTLE;
              timer <= T_CODE;
            end else
              state <= CHOOSE;

          // Nearest of c and c+1; beyond an end by half a step, the reach decides after the counts
          CHOOSE: begin
            state   <= SETTLE;
            step    <= HIGH;
            pk_hi   <= 1'b1;
            timer   <= T_MOVE;
            end_low <= sar_code == '0 && below[12] && distance_c > half_low;
            end_top <= sar_code == TOP && !below[12] && distance_c > half_top;
            if (sar_code != TOP && distance_c1 < distance_c) begin
              code      <= sar_code + 6'd1;
              count_mid <= count_c1;
            end else begin
              code      <= sar_code;
              count_mid <= count_c;
            end
          end

          // Back to the search level, then itrim
          RETURN:
            if (timer != '0)
              timer <= timer - 6'd1;
            else begin
              state      <= GAIN;
              trim_trial <= '0;
              gain_sum   <= TRIM_BASE * gain_step;
              best_error <= '1;
              itrim      <= 4'd15;
            end

          // A band whose count does not rise with the control cannot lock
          GAIN:
            if (count_span[11] || count_span == '0) begin
              state   <= FINISH;
              fail    <= 1'b1;
              no_gain <= 1'b1;
              itrim   <= TRIM_BASE[3:0];
            end else if (out_of_reach) begin
              state <= FINISH;
              fail  <= 1'b1;
              itrim <= TRIM_BASE[3:0];
            end else begin
              if (gain_error <= best_error) begin
                best_error <= gain_error;
                itrim      <= trim_trial[3:0];
              end
              gain_sum   <= gain_sum + gain_step;
              trim_trial <= trim_trial + 5'd1;
              if (trim_trial == 5'd15) begin
                state <= FINISH;
                done  <= 1'b1;
              end
            end

          FINISH: ;

          default: state <= IDLE;
        endcase
      end
    end

endmodule
