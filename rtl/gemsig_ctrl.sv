`timescale 1ns / 1ps

module gemsig_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [14:0] cmp,
  output logic [74:0] trim,
  output logic        cal,
  output logic        cal_done,
  output logic [3:0]  dout
);

  localparam int Comparators = 15;

  logic [1:0]  sync;
  logic        rst_sync_n;
  logic [4:0]  probe;
  logic [1:0]  step;
  logic [14:0] vote_first;
  logic [14:0] vote_second;
  logic        resolve;

  function automatic logic [3:0] count_ones(input logic [14:0] bits);
    count_ones = '0;
    for (int k = 0; k < Comparators; k++)
      count_ones = count_ones + {3'b000, bits[k]};
  endfunction

  // reset synchronizer
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  assign rst_sync_n = sync[1];

  // search sequencer
  // probe is one-hot on the trim bit under test. step 0 lets the new trim
  // settle for one decision, steps 1 to 3 take the three votes.
  assign resolve = cal && (step == 2'd3);

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      step  <= 2'd0;
      probe <= 5'b10000;
      cal   <= 1'b1;
    end else if (cal) begin
      step <= step + 2'd1;
      if (resolve) begin
        probe <= probe >> 1;
        if (probe[0]) cal <= 1'b0;
      end
    end

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      vote_first  <= '0;
      vote_second <= '0;
    end else if (cal) begin
      if (step == 2'd1) vote_first  <= cmp;
      if (step == 2'd2) vote_second <= cmp;
    end

  // trim registers
  for (genvar k = 0; k < Comparators; k++) begin : channel
    logic majority;

    assign majority = (vote_first[k] & vote_second[k])
                    | (vote_first[k] & cmp[k])
                    | (vote_second[k] & cmp[k]);

    always_ff @(posedge clk or negedge rst_sync_n)
      if (!rst_sync_n)
        trim[5*k +: 5] <= 5'b10000;
      else if (resolve)
        trim[5*k +: 5] <= (trim[5*k +: 5] & ~probe)
                        | (majority ? probe : 5'b00000)
                        | (probe >> 1);
  end

  // output register
  // the word taken on the edge where cal falls is still a calibration
  // decision, so dout and cal_done are released one edge later
  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      cal_done <= 1'b0;
      dout     <= 4'd0;
    end else begin
      cal_done <= !cal;
      dout     <= cal ? 4'd0 : count_ones(cmp);
    end

endmodule
