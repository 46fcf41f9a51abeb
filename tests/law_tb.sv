`timescale 1ns / 1ps

// Feeds wurmep_ctrl a decision sequence and checks N and the settle flag after every edge
// against a file of expected values, one line "N settled" a decision.
module law_tb;

  logic       clk16 = 1'b0;
  logic       rst_n = 1'b0;
  logic       up = 1'b0;
  logic [5:0] group;
  logic [4:0] dac_code, hold_code;
  logic       rank, ranked, window;

  wurmep_ctrl dut (
      .clk16    (clk16),
      .rst_n    (rst_n),
      .refclk   (1'b0),
      .search_en(1'b0),
      .up       (up),
      .code     (5'd0),
      .vin_word (9'd240),
      .gray     (4'd0),
      .group    (group),
      .dac_code (dac_code),
      .hold_code(hold_code),
      .rank     (rank),
      .ranked   (ranked),
      .window   (window)
  );

  always #31.25 clk16 = ~clk16;

  string decisions_path, expected_path;
  int decisions_file, expected_file;
  int decision, units, settled, seen, cycles, mismatches;

  initial begin
    cycles = 0;
    mismatches = 0;
    if (!$value$plusargs("decisions=%s", decisions_path) ||
        !$value$plusargs("expected=%s", expected_path)) begin
      $display("law_tb: give +decisions= and +expected=");
      $finish;
    end
    decisions_file = $fopen(decisions_path, "r");
    expected_file = $fopen(expected_path, "r");
    if (decisions_file == 0 || expected_file == 0) begin
      $display("law_tb: cannot open the files");
      $finish;
    end

    // release reset; the first edge after reset_n rises takes the first decision
    repeat (3) @(posedge clk16);
    rst_n = 1'b1;
    wait (dut.reset_n);

    while ($fscanf(decisions_file, "%d", decision) == 1) begin
      @(negedge clk16) up = decision > 0;
      @(posedge clk16) #1;
      if ($fscanf(expected_file, "%d %d", units, settled) != 2) begin
        $display("law_tb: expected file ends at cycle %0d", cycles);
        mismatches++;
        break;
      end
      seen = (group == 6'h3f) ? 32 : int'(group[5:1]);
      if (seen != units || dut.settled != settled[0]) begin
        if (mismatches < 10)
          $display("law_tb: cycle %0d: N %0d settled %0d, expected %0d %0d",
                   cycles, seen, dut.settled, units, settled);
        mismatches++;
      end
      cycles++;
    end
    $display("law_tb: %0d cycles, %0d mismatches", cycles, mismatches);
    $finish;
  end

endmodule
