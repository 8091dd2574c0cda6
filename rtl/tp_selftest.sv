`timescale 1ns/1ps

module tp_selftest #(
  parameter int LENGTH = 32
) (
  input  logic trig, rst_n,
  output logic test, sel1, sel0, rsten, phclr, strobe, done
);

  localparam int WINDOWS = 5;
  localparam int COUNT_BITS = $clog2(LENGTH);

  logic                  started;
  logic [2:0]            window;
  logic [COUNT_BITS-1:0] count;

  logic                  started_next;
  logic [2:0]            window_next;
  logic [COUNT_BITS-1:0] count_next;
  logic                  finished;

  // state after this trigger
  always_comb begin
    started_next = 1'b1;
    window_next  = window;
    count_next   = count;
    if (!started) begin
      window_next = 3'd0;
      count_next  = '0;
    end else if (window != WINDOWS) begin
      if (count == COUNT_BITS'(LENGTH - 1)) begin
        count_next  = '0;
        window_next = window + 3'd1;
      end else begin
        count_next = count + 1'b1;
      end
    end
  end

  assign finished = window_next == WINDOWS;

  // outputs are registered so that no decode glitch reaches the analog pins
  always_ff @(posedge trig or negedge rst_n) begin
    if (!rst_n) begin
      // reset selects the first window's input, so its first trigger moves only TEST
      started <= 1'b0;
      window  <= 3'd0;
      count   <= '0;
      test    <= 1'b0;
      sel1    <= 1'b1;
      sel0    <= 1'b0;
      rsten   <= 1'b1;
      phclr   <= 1'b1;
      strobe  <= 1'b0;
      done    <= 1'b0;
    end else begin
      started <= started_next;
      window  <= window_next;
      count   <= count_next;
      test    <= !finished;
      phclr   <= !finished && count_next == '0;
      strobe  <= !finished && count_next == COUNT_BITS'(LENGTH - 1);
      done    <= finished;
      case (window_next)
        3'd0:    {sel1, sel0, rsten} <= 3'b101;
        3'd1:    {sel1, sel0, rsten} <= 3'b001;
        3'd2:    {sel1, sel0, rsten} <= 3'b011;
        3'd3:    {sel1, sel0, rsten} <= 3'b010;
        default: {sel1, sel0, rsten} <= 3'b111;
      endcase
    end
  end

endmodule
