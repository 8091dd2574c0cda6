`timescale 1ns/1ps

// d_cosim sees one input and one output vector, so the bit order is fixed here
module tp_selftest_cosim (
  input  logic [1:0] pins_in,
  output logic [6:0] pins_out
);

  tp_selftest sequencer (
    .trig   (pins_in[1]),
    .rst_n  (pins_in[0]),
    .test   (pins_out[6]),
    .sel1   (pins_out[5]),
    .sel0   (pins_out[4]),
    .rsten  (pins_out[3]),
    .phclr  (pins_out[2]),
    .strobe (pins_out[1]),
    .done   (pins_out[0])
  );

endmodule
