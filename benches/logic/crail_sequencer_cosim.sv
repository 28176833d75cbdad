`timescale 1ns/1ps

// d_cosim sees one input and one output vector, in declaration order from the left index
module crail_sequencer_cosim (
  input  logic [4:0] pins_in,
  output logic [8:0] pins_out
);

  crail_sequencer sequencer (
    .clk(pins_in[4]),
    .rst_n(pins_in[3]),
    .sen(pins_in[2]),
    .sdi(pins_in[1]),
    .start(pins_in[0]),
    .rst(pins_out[8]),
    .b(pins_out[7:4]),
    .testen(pins_out[3]),
    .sample(pins_out[2]),
    .busy(pins_out[1]),
    .en(pins_out[0])
  );

endmodule
