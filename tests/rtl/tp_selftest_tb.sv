`timescale 1ns/1ps

module tp_selftest_tb;

  localparam int SHORT = 4;
  localparam int WINDOWS = 5;
  localparam real PERIOD = 10.0;

  typedef struct packed {
    logic test, sel1, sel0, rsten, phclr, strobe, done;
  } pins_t;

  logic  trig = 1'b0;
  logic  rst_n = 1'b1;
  pins_t product, short;
  int    triggers = 0;
  int    failures = 0;
  int    unknown_outputs = 0;
  int    readings [2];

  tp_selftest product_dut (
    .trig, .rst_n,
    .test(product.test), .sel1(product.sel1), .sel0(product.sel0), .rsten(product.rsten),
    .phclr(product.phclr), .strobe(product.strobe), .done(product.done)
  );

  tp_selftest #(.LENGTH(SHORT)) short_dut (
    .trig, .rst_n,
    .test(short.test), .sel1(short.sel1), .sel0(short.sel0), .rsten(short.rsten),
    .phclr(short.phclr), .strobe(short.strobe), .done(short.done)
  );

  tp_selftest_pins product_pins (
    .trig, .test(product.test), .sel1(product.sel1), .sel0(product.sel0),
    .rsten(product.rsten), .phclr(product.phclr)
  );

  tp_selftest_pins short_pins (
    .trig, .test(short.test), .sel1(short.sel1), .sel0(short.sel0),
    .rsten(short.rsten), .phclr(short.phclr)
  );

  function automatic pins_t pins(logic test, logic [1:0] sel, logic rsten, logic phclr,
                                 logic strobe, logic done);
    return {test, sel, rsten, phclr, strobe, done};
  endfunction

  // reference, from the triggers seen since reset
  function automatic pins_t expected(int count, int length);
    int window, place;
    logic first, last;
    if (count == 0)
      return pins(0, 2'b10, 1, 1, 0, 0);
    window = (count - 1) / length;
    place = (count - 1) % length;
    first = place == 0;
    last = place == length - 1;
    case (window)
      0: return pins(1, 2'b10, 1, first, last, 0);
      1: return pins(1, 2'b00, 1, first, last, 0);
      2: return pins(1, 2'b01, 1, first, last, 0);
      3: return pins(1, 2'b01, 0, first, last, 0);
      4: return pins(1, 2'b11, 1, first, last, 0);
      default: return pins(0, 2'b11, 1, 0, 0, 1);
    endcase
  endfunction

  function automatic string describe(pins_t pins);
    return $sformatf("test %b sel %b%b rsten %b phclr %b strobe %b done %b", pins.test,
                     pins.sel1, pins.sel0, pins.rsten, pins.phclr, pins.strobe, pins.done);
  endfunction

  task automatic compare(string name, pins_t seen, int length);
    pins_t want;
    want = expected(triggers, length);
    if (seen !== want) begin
      failures++;
      if (failures <= 10)
        $display("%t %s after %0d triggers: %s, expected %s", $realtime, name, triggers,
                 describe(seen), describe(want));
    end
  endtask

  // held value read at the strobe, judged by the reference's window
  task automatic read_hold(string name, int index, logic driven, real value, int length);
    int window;
    logic good;
    readings[index]++;
    window = (triggers - 1) / length;
    case (window)
      0: good = value > -0.010 && value < 0.010;
      1: good = value > 0.200 && value < 0.400;
      2: good = value > -0.010 && value < 0.010;
      3: good = value > 0.030 && value < 0.200;
      4: good = value > 0.580 && value < 0.620;
      default: good = 0;
    endcase
    if (!driven || !good) begin
      failures++;
      if (failures <= 10)
        $display("%t %s window %0d reads %.4f V (driven %b)", $realtime, name, window, value,
                 driven);
    end
  endtask

  task automatic count_unknown(pins_t pins);
    for (int bit_index = 0; bit_index < $bits(pins); bit_index++)
      if ($isunknown(pins[bit_index]))
        unknown_outputs++;
  endtask

  task automatic check_reset();
    count_unknown(product);
    count_unknown(short);
    compare("product", product, 32);
    compare("short", short, SHORT);
  endtask

  // one trigger period: edge, outputs checked mid-period, held value read before the next edge
  task automatic trigger();
    trig = 1'b1;
    if (rst_n === 1'b1)
      triggers++;
    #(PERIOD / 2);
    trig = 1'b0;
    compare("product", product, 32);
    compare("short", short, SHORT);
    #(PERIOD / 2 - 1.0);
    if (product.strobe === 1'b1)
      read_hold("product", 0, product_pins.driven, product_pins.held, 32);
    if (short.strobe === 1'b1)
      read_hold("short", 1, short_pins.driven, short_pins.held, SHORT);
    #1.0;
  endtask

  task automatic apply_reset(int edges);
    #(PERIOD / 4) rst_n = 1'b0;
    triggers = 0;
    #0.5 check_reset();
    repeat (edges) begin
      trigger();
      check_reset();
    end
    #(PERIOD / 4) rst_n = 1'b1;
    #(PERIOD / 2);
  endtask

  // one reading for each window completed since the reset
  task automatic expect_readings();
    int length, want;
    for (int index = 0; index < 2; index++) begin
      length = index == 0 ? 32 : SHORT;
      want = triggers / length < WINDOWS ? triggers / length : WINDOWS;
      if (readings[index] != want) begin
        failures++;
        $display("%t %s held value read %0d times, expected %0d", $realtime,
                 index == 0 ? "product" : "short", readings[index], want);
      end
      readings[index] = 0;
    end
  endtask

  initial begin
    readings[0] = 0;
    readings[1] = 0;

    // reset from the unknown state at power-up, with the trigger toggling
    #(PERIOD / 2);
    apply_reset(3);

    // stopped in the third window by a second reset
    repeat (2 * 32 + 10) trigger();
    expect_readings();
    apply_reset(2);

    // whole sequence, then a while after DONE
    repeat (WINDOWS * 32 + 20) trigger();
    expect_readings();

    // a reset after DONE starts the sequence again
    apply_reset(1);
    repeat (WINDOWS * 32 + 5) trigger();
    expect_readings();

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("sequence checked to the end");
    $finish;
  end

endmodule
