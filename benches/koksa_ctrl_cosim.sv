// KOKSA control logic for d_cosim

`timescale 1ns / 1ps

// Keep one input and one output vector, because d_cosim maps nodes to bits in order.
module koksa_ctrl_cosim (
  input  logic [4:0] logic_in,
  output logic [6:0] logic_out
);

  koksa_ctrl ctrl (
    .clk     (logic_in[0]),
    .rst_n   (logic_in[1]),
    .aux_gain(logic_in[4:2]),
    .tap_on  (logic_out)
  );

endmodule
