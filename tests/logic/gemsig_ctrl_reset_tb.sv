`timescale 1ns / 1ps

module gemsig_ctrl_reset_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'bx;
  logic [14:0] cmp = 'x;
  logic [74:0] trim;
  logic        cal;
  logic        cal_done;
  logic [3:0]  dout;

  gemsig_ctrl dut (.*);

  always #50 clk = ~clk;

  logic [93:0] outputs;
  logic [93:0] unknown = '0;

  assign outputs = {trim, cal, cal_done, dout};

  task automatic check_outputs;
    for (int n = 0; n < 94; n++)
      if (outputs[n] === 1'bx || outputs[n] === 1'bz) unknown[n] = 1'b1;
  endtask

  // power-up with every register, rst_n and cmp unknown, then reset while
  // cmp is still unknown, then a calibration and a run on known decisions
  initial begin
    #230 rst_n = 1'b0;
    #1 check_outputs();

    repeat (4) begin
      @(posedge clk);
      #1 check_outputs();
    end

    @(negedge clk);
    cmp = 15'b000_0000_1111_1111;
    #20 rst_n = 1'b1;

    repeat (40) begin
      @(negedge clk);
      cmp = {cmp[13:0], !cmp[14]};
      @(posedge clk);
      #1 check_outputs();
    end

    if (cal !== 1'b0 || cal_done !== 1'b1) begin
      $display("calibration did not finish in the reset test");
      unknown[0] = 1'b1;
    end

    for (int n = 0; n < 94; n++)
      if (unknown[n]) $display("unknown after reset: output bit %0d", n);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish(0);
  end

endmodule
