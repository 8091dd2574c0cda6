`timescale 1ns/1ps

// ATP - ATN of the test mux and the peak hold, one value per trigger
module tp_selftest_pins (
  input logic trig, test, sel1, sel0, rsten, phclr
);

  // differential levels in volts
  localparam real OFFSET = 0.004;
  localparam real PEAK = 0.280;
  localparam real LOBE_RESET = 0.001;
  localparam real LOBE_OPEN = 0.060;
  localparam real VCM = 0.600;

  real  held = 0.0;
  logic driven = 1'b0;

  function automatic real larger(real a, real b);
    return a > b ? a : b;
  endfunction

  // the pulse peaks about 2 ns after its trigger edge
  always @(posedge trig) begin
    #2;
    driven = test === 1'b1;
    if (!driven)
      held = 0.0;
    else if (phclr !== 1'b0)
      held = OFFSET;
    else
      case ({sel1, sel0})
        2'b00:   held = larger(held, OFFSET + PEAK);
        2'b01:   held = larger(held, OFFSET + (rsten === 1'b1 ? LOBE_RESET : LOBE_OPEN));
        2'b10:   held = larger(held, OFFSET);
        2'b11:   held = VCM;
        default: driven = 1'b0;
      endcase
  end

endmodule
