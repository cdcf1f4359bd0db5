`timescale 1ns / 1ps

// Bench instrument of the cal bench, not part of the design. Once CAL has
// fallen it bisects the trip point of each comparator in turn: the bench
// offers the quantizer an input of (code - 2^(Bits-1)) steps from that
// comparator's threshold, the probe reads the decision on the next clock edge
// and clears the bit under test when it is 1.
module cal_probe #(
  parameter int Bits = 5,
  parameter int SettleCycles = 3
) (
  input  logic            clk,
  input  logic            rst_n,
  input  logic            cal,
  input  logic [14:0]     cmp,
  output logic            active,
  output logic [3:0]      index,
  output logic [Bits-1:0] code
);

  localparam logic [Bits-1:0] Middle = 1 << (Bits - 1);

  logic [Bits-1:0] probe;
  logic [3:0] wait_count;
  logic       finished;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      active     <= 1'b0;
      finished   <= 1'b0;
      wait_count <= '0;
      index      <= '0;
      code       <= Middle;
      probe      <= Middle;
    end else if (!active && !finished && !cal) begin
      wait_count <= wait_count + 4'd1;
      if (wait_count == SettleCycles - 1) active <= 1'b1;
    end else if (active) begin
      if (cmp[index]) code <= code & ~probe | (probe >> 1);
      else            code <= code | (probe >> 1);
      probe <= probe >> 1;
      if (probe[0]) begin
        code  <= Middle;
        probe <= Middle;
        if (index == 4'd14) begin
          active   <= 1'b0;
          finished <= 1'b1;
        end else begin
          index <= index + 4'd1;
        end
      end
    end

endmodule

// d_cosim top of the cal bench: the design's own wrapper, with the probe's
// active, index0 to index3 and code0 to code4 as a fourth output port
module cal_bench_cosim (
  input  logic [0:16] inputs,
  output logic [0:31] outputs_0,
  output logic [0:31] outputs_1,
  output logic [0:16] outputs_2,
  output logic [0:9]  outputs_3
);

  logic        active;
  logic [3:0]  index;
  logic [4:0]  code;
  logic [14:0] cmp;

  for (genvar k = 0; k < 15; k++) begin : comparator
    assign cmp[k] = inputs[2 + k];
  end

  gemsig_ctrl_cosim controller (
    .inputs    (inputs),
    .outputs_0 (outputs_0),
    .outputs_1 (outputs_1),
    .outputs_2 (outputs_2)
  );

  // outputs_2 bit 11 is cal (output node 75)
  cal_probe probe (
    .clk    (inputs[0]),
    .rst_n  (inputs[1]),
    .cal    (outputs_2[11]),
    .cmp    (cmp),
    .active (active),
    .index  (index),
    .code   (code)
  );

  assign outputs_3 = {active, index[0], index[1], index[2], index[3],
                      code[0], code[1], code[2], code[3], code[4]};

endmodule
