// ----------------------------------------------------------------------
// lq_pcount.sv  prescaled-clock edge counter with Gray output
// ----------------------------------------------------------------------
module lq_pcount (
  input  logic       p3,
  input  logic       rst_n,
  output logic [7:0] gray
);

  logic [7:0] count;
  logic [7:0] count_next;

  assign count_next = count + 8'd1;

  // Reset releases with p3 still: pre_en is low through reset and for microseconds after
  always_ff @(posedge p3 or negedge rst_n)
    if (!rst_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count_next;
      gray  <= count_next ^ (count_next >> 1);
    end

endmodule
