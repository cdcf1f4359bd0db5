`timescale 1ns / 1ps

// Bench instrument of the cal bench, not part of the design. It releases the
// reset of gemsig_ctrl, waits for the search to end, then bisects the trip
// point of each comparator in turn at that comparator's own threshold. The
// bench offers the quantizer an input of (code - 2^(Bits-1)) steps from
// the threshold; the probe reads the decision on the next clock edge and
// clears the bit under test when it is 1. The comparators are taken from the
// centre outwards, because the outer threshold nodes need about five cycles
// after CAL falls to follow their taps back from VCM.
module cal_probe #(
  parameter int Bits = 3,
  parameter int SettleCycles = 2
) (
  input  logic            clk,
  input  logic            start_n,
  input  logic            cal,
  input  logic [14:0]     cmp,
  output logic            active,
  output logic            release_n,
  output logic [3:0]      index,
  output logic [Bits-1:0] code
);

  localparam logic [Bits-1:0] Middle = 1 << (Bits - 1);

  typedef enum logic [2:0] {Settle, Calibrate, Wait, Trimmed, Finished} state_t;

  state_t          state;
  logic [Bits-1:0] probe;
  logic [3:0]      wait_count;
  logic [3:0]      slot;
  logic [3:0]      reach;
  logic            last;

  // slot 0 is comparator 7, then 8, 6, 9, 5 and so on to 0
  assign reach   = (slot + 4'd1) >> 1;
  assign index   = slot[0] ? 4'd7 + reach : 4'd7 - reach;
  assign active  = (state == Trimmed);
  assign last    = probe[0] && (slot == 4'd14);

  always_ff @(posedge clk or negedge start_n)
    if (!start_n) begin
      state      <= Settle;
      release_n  <= 1'b0;
      wait_count <= '0;
      slot       <= '0;
      code       <= Middle;
      probe      <= Middle;
    end else begin
      case (state)
        Settle, Wait: begin
          wait_count <= wait_count + 4'd1;
          if (wait_count == SettleCycles - 1) begin
            wait_count <= '0;
            if (state == Settle) begin
              state     <= Calibrate;
              release_n <= 1'b1;
            end else begin
              state <= Trimmed;
            end
          end
        end

        Trimmed: begin
          if (cmp[index]) code <= code & ~probe | (probe >> 1);
          else            code <= code | (probe >> 1);
          probe <= probe >> 1;
          if (probe[0]) begin
            code  <= Middle;
            probe <= Middle;
            slot  <= last ? 4'd0 : slot + 4'd1;
          end
          if (last) state <= Finished;
        end

        // gemsig_ctrl holds cal high from its reset until the search ends
        Calibrate: if (!cal) state <= Wait;

        default: ;
      endcase
    end

endmodule

// d_cosim top of the cal bench: the design's own wrapper behind the probe,
// which releases its reset and holds CAL low until then. The probe's active,
// release_n, index0 to index3 and code0 to code2 form a fourth output port.
module cal_bench_cosim (
  input  logic [0:16] inputs,
  output logic [0:31] outputs_0,
  output logic [0:31] outputs_1,
  output logic [0:16] outputs_2,
  output logic [0:8]  outputs_3
);

  logic        active;
  logic        release_n;
  logic [3:0]  index;
  logic [2:0]  code;
  logic [14:0] cmp;
  logic [0:16] controller_inputs;
  logic [0:16] controller_outputs;

  for (genvar k = 0; k < 15; k++) begin : comparator
    assign cmp[k] = inputs[2 + k];
  end

  assign controller_inputs = {inputs[0], inputs[1] & release_n, inputs[2:16]};

  gemsig_ctrl_cosim controller (
    .inputs    (controller_inputs),
    .outputs_0 (outputs_0),
    .outputs_1 (outputs_1),
    .outputs_2 (controller_outputs)
  );

  // controller_outputs bit 11 is cal (output node 75)
  cal_probe probe (
    .clk       (inputs[0]),
    .start_n   (inputs[1]),
    .cal       (controller_outputs[11]),
    .cmp       (cmp),
    .active    (active),
    .release_n (release_n),
    .index     (index),
    .code      (code)
  );

  assign outputs_2 = {controller_outputs[0:10], controller_outputs[11] & release_n, controller_outputs[12:16]};

  assign outputs_3 = {active, release_n, index[0], index[1], index[2], index[3],
                      code[0], code[1], code[2]};

endmodule
