// ----------------------------------------------------------------------
// lq_lock_det.sv  lock and loss of lock from wide and counts
// ----------------------------------------------------------------------
module lq_lock_det (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic [3:0] ndiv,
  input  logic       wide_seen,
  input  logic [7:0] pcount,
  output logic       lock,
  output logic       loss
);

  localparam logic [4:0] WINDOW_LAST = 5'd31;    // windows of 32 reference cycles
  localparam logic [7:0] K_LOCK      = 8'd128;   // cycles with wide low before lock
  localparam logic [3:0] K_LOSS_LAST = 4'd15;    // the 16th net cycle with wide loses lock

  logic [4:0] phase;
  logic [7:0] count_start;
  logic [7:0] count_error;
  logic       window_end;
  logic       count_near;
  logic       window_seen;
  logic       window_good;
  logic [7:0] quiet;
  logic [3:0] leak;
  logic       lose_now;

  // Frequency window: 32 reference cycles hold 4N prescaled edges
  assign window_end  = (phase == WINDOW_LAST);
  assign count_error = pcount - count_start - {2'b00, ndiv, 2'b00};

  // One count either way is an edge on the sampling edge; a ratio wrong by one moves four
  assign count_near  = (count_error == 8'd0) || (count_error == 8'd1) || (count_error == 8'hFF);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase       <= '0;
      count_start <= '0;
      window_seen <= 1'b0;
      window_good <= 1'b0;
    end else if (!enable) begin
      phase       <= '0;
      count_start <= pcount;
      window_seen <= 1'b0;
      window_good <= 1'b0;
    end else begin
      phase <= phase + 5'd1;
      if (window_end) begin
        count_start <= pcount;
        window_seen <= 1'b1;
        window_good <= count_near;
      end
    end

  // Quiet run
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      quiet <= '0;
    else if (!enable || wide_seen)
      quiet <= '0;
    else if (quiet != K_LOCK)
      quiet <= quiet + 8'd1;

  // Leaky wide count while locked
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      leak <= '0;
    else if (!enable || !lock)
      leak <= '0;
    else if (wide_seen) begin
      if (leak != K_LOSS_LAST) leak <= leak + 4'd1;
    end else if (leak != '0)
      leak <= leak - 4'd1;

  // Lock and loss
  assign lose_now = lock && ((wide_seen && leak == K_LOSS_LAST) || (window_end && !count_near));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lock <= 1'b0;
      loss <= 1'b0;
    end else begin
      loss <= enable && lose_now;
      if (!enable || lose_now)
        lock <= 1'b0;
      else if (quiet == K_LOCK && window_seen && window_good)
        lock <= 1'b1;
    end

endmodule
