// ----------------------------------------------------------------------
// tb_lq_qtrim.sv  lq_qtrim on scripted comparator decisions
// ----------------------------------------------------------------------
module tb_lq_qtrim;

  localparam int MAX_CYCLES = 200;    // a trim takes about 60

  logic       clk    = 1'b0;
  logic       rst_n  = 1'b0;
  logic       active = 1'b0;
  logic [3:0] ndiv   = 4'd12;
  logic       dec    = 1'b0;
  logic [6:0] trim;
  logic       cmp_clk;
  logic       done;
  logic       fail;

  lq_qtrim dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .active  (active),
    .ndiv    (ndiv),
    .dec     (dec),
    .trim    (trim),
    .cmp_clk (cmp_clk),
    .done    (done),
    .fail    (fail)
  );

  always #10 clk = ~clk;

  // ---- sequences: "N decisions" a line, bit 5's decision first
  string      path;
  integer     file;
  integer     sequences;
  integer     ndiv_value;
  logic [5:0] decisions;
  integer     clocks;
  integer     cycles;
  logic [6:0] trials [0:5];

  initial begin
    sequences = 0;
    if (!$value$plusargs("decisions=%s", path)) begin
      $display("qtrim error no +decisions file");
      $finish(0);
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("qtrim error cannot open %s", path);
      $finish(0);
    end

    repeat (2) @(posedge clk);
    rst_n = 1'b1;

    while ($fscanf(file, "%d %b\n", ndiv_value, decisions) == 2) begin
      ndiv   = ndiv_value[3:0];
      clocks = 0;
      cycles = 0;
      for (int k = 0; k < 6; k++)
        trials[k] = '0;

      // dec holds the opposite of the first decision until the comparator is clocked
      dec = ~decisions[5];
      @(negedge clk) active = 1'b1;

      // Comparator: the next decision 1 time unit after each clock
      while (!done && cycles < MAX_CYCLES) begin
        @(posedge clk);
        #1;
        if (cmp_clk) begin
          if (clocks < 6) begin
            trials[clocks] = trim;
            dec = decisions[5 - clocks];
          end
          clocks = clocks + 1;
        end
        cycles = cycles + 1;
      end

      $display("qtrim ndiv %0d decisions %b clocks %0d trials %0d %0d %0d %0d %0d %0d trim %0d done %0d fail %0d",
               ndiv, decisions, clocks, trials[0], trials[1], trials[2], trials[3], trials[4],
               trials[5], trim, done, fail);
      sequences = sequences + 1;

      @(negedge clk) active = 1'b0;
      repeat (2) @(posedge clk);
    end

    $fclose(file);
    $display("qtrim end %0d", sequences);
    $finish(0);
  end

endmodule
