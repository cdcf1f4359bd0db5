`timescale 1ns / 1ps

// The Icarus shim of d_cosim maps the instance's nodes onto the ports in
// declaration order, first node on the most significant bit, and carries each
// port in one 32-bit word. Ascending ranges make node n bit n, and the outputs
// are cut into words of at most 32 bits to stay inside the shim.
module gemsig_ctrl_cosim (
  input  logic [0:16] inputs,
  output logic [0:31] outputs_0,
  output logic [0:31] outputs_1,
  output logic [0:16] outputs_2
);

  logic [14:0] cmp;
  logic [74:0] trim;
  logic        cal;
  logic        cal_done;
  logic [3:0]  dout;
  logic [0:80] outputs;

  gemsig_ctrl ctrl (
    .clk      (inputs[0]),
    .rst_n    (inputs[1]),
    .cmp      (cmp),
    .trim     (trim),
    .cal      (cal),
    .cal_done (cal_done),
    .dout     (dout)
  );

  // nodes: clk rst_n cmp0..cmp14 / trim0..trim74 cal cal_done dout0..dout3
  for (genvar k = 0; k < 15; k++) begin : comparator
    assign cmp[k] = inputs[2 + k];
  end

  for (genvar k = 0; k < 75; k++) begin : trim_bit
    assign outputs[k] = trim[k];
  end

  assign outputs[75] = cal;
  assign outputs[76] = cal_done;

  for (genvar k = 0; k < 4; k++) begin : dout_bit
    assign outputs[77 + k] = dout[k];
  end

  assign {outputs_0, outputs_1, outputs_2} = outputs;

endmodule
