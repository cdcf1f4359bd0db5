`timescale 1ns / 1ps

module cal_probe_tb;

  logic        clk = 1'b0;
  logic        start_n = 1'b0;
  logic        cal = 1'b1;
  logic [14:0] cmp = '0;
  logic        active;
  logic        release_n;
  logic [3:0]  index;
  logic [2:0]  code;

  cal_probe dut (.*);

  always #50 clk = ~clk;

  // centre first, then alternately above and below
  int expected [15] = '{7, 8, 6, 9, 5, 10, 4, 11, 3, 12, 2, 13, 1, 14, 0};
  int cycles = 0;
  int failures = 0;

  initial begin
    #120 start_n = 1'b1;
    #400 cal = 1'b0;

    forever begin
      @(posedge clk);
      #1 if (active) begin
        if (cycles / 3 > 14 || index != expected[cycles / 3]) begin
          $display("probe cycle %0d: comparator %0d", cycles, index);
          failures++;
        end
        cycles++;
      end else if (cycles > 0) begin
        break;
      end
    end

    if (cycles != 45) begin
      $display("probe ran %0d cycles, not 45", cycles);
      failures++;
    end
    $display("cal_probe order failures = %0d", failures);
    if (failures != 0) $fatal(1, "cal_probe order");
    $finish;
  end

  initial begin
    #20000 $fatal(1, "cal_probe never finished");
  end

endmodule
