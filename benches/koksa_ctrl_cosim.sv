// KOKSA control logic for d_cosim

`timescale 1ns / 1ps

// Keep one input and one output vector, because d_cosim maps nodes to bits in order.
module koksa_ctrl_cosim (
  input  logic [6:0] logic_in,
  output logic [8:0] logic_out
);

  koksa_ctrl ctrl (
    .clk     (logic_in[0]),
    .rst_n   (logic_in[1]),
    .aux_gain(logic_in[4:2]),
    .settle  (logic_in[5]),
    .pd      (logic_in[6]),
    .tap_on  (logic_out[6:0]),
    .fast    (logic_out[7]),
    .sleep   (logic_out[8])
  );

endmodule
