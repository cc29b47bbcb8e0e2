// Reset test

`timescale 1ns/1ps

module reset_test;

  logic       fb        = 1'b0;
  logic       ckosc     = 1'b0;
  logic       ref_clock = 1'b0;
  logic       pclk      = 1'b0;
  logic       presetn   = 1'bx;
  logic       psel      = 1'b0;
  logic       penable   = 1'b0;
  logic       pwrite    = 1'b0;
  logic [3:0] paddr     = 4'h0;
  logic [7:0] pwdata    = 8'h00;
  logic       early     = 1'b0;
  logic       late      = 1'b0;
  logic       miss      = 1'b0;
  wire  [7:0] prdata;
  wire        bias_en;
  wire  [3:0] divider;
  wire  [1:0] step;
  wire        hold;
  wire        pfd_clear;
  wire        test;
  wire        preset;
  wire        lock;
  wire  [2:0] band;
  wire  [4:0] code;

  hualock_logic dut (
    .fb        (fb),
    .ckosc     (ckosc),
    .\ref      (ref_clock),
    .early     (early),
    .late      (late),
    .miss      (miss),
    .pclk      (pclk),
    .presetn   (presetn),
    .psel      (psel),
    .penable   (penable),
    .pwrite    (pwrite),
    .paddr     (paddr),
    .pwdata    (pwdata),
    .prdata    (prdata),
    .bias_en   (bias_en),
    .divider   (divider),
    .step      (step),
    .hold      (hold),
    .pfd_clear (pfd_clear),
    .test      (test),
    .preset    (preset),
    .lock      (lock),
    .band      (band),
    .code      (code)
  );

  // Run every clock, none related to another
  always #8.0  ref_clock = !ref_clock;
  always #8.9  fb        = !fb;
  always #1.03 ckosc     = !ckosc;
  always #4.85 pclk      = !pclk;

  // Collect unknown output bits
  localparam int WIDTH = 28;

  wire  [WIDTH-1:0] outputs = {prdata, bias_en, divider, step, hold, pfd_clear, test, preset, lock, band, code};
  logic [WIDTH-1:0] unknown = '0;
  int               samples = 0;

  task automatic sample();
    for (int k = 0; k < WIDTH; k++)
      if (outputs[k] === 1'bx || outputs[k] === 1'bz) unknown[k] = 1'b1;
    samples++;
  endtask

  function automatic int count_unknown(input int high, input int low);
    int total = 0;
    for (int k = low; k <= high; k++) if (unknown[k]) total++;
    return total;
  endfunction

  task automatic report(input string name, input int high, input int low);
    if (count_unknown(high, low) != 0)
      $display("  %s: %0d unknown bits", name, count_unknown(high, low));
  endtask

  initial begin
    logic [7:0] value;

    // Assert reset before the first clock edge, then hold it with the clocks running
    // presetn starts unknown, so asserting it is an edge that every asynchronous
    // reset sees, as the level would be in silicon.
    #0.5;
    presetn = 1'b0;
    $display("reset test: clocks running with presetn low");
    #100.0;
    repeat (20) begin
      #10.0;
      sample();
    end

    // Release reset and watch the cold start
    $display("reset test: presetn released");
    @(negedge pclk);
    presetn = 1'b1;
    repeat (200) begin
      #10.0;
      sample();
    end

    // Read every register
    $display("reset test: reading every register");
    for (int address = 0; address < 16; address++) begin
      @(posedge pclk);
      #1.0;
      psel  = 1'b1;
      paddr = 4'(address);
      @(posedge pclk);
      #1.0;
      penable = 1'b1;
      #2.0;
      sample();
      value = prdata;
      @(posedge pclk);
      #1.0;
      psel    = 1'b0;
      penable = 1'b0;
    end

    // Let calibration run on
    $display("reset test: running on for 8 us");
    repeat (800) begin
      #10.0;
      sample();
    end

    report("prdata", 27, 20);
    report("bias_en", 19, 19);
    report("divider", 18, 15);
    report("step", 14, 13);
    report("hold", 12, 12);
    report("pfd_clear", 11, 11);
    report("test", 10, 10);
    report("preset", 9, 9);
    report("lock", 8, 8);
    report("band", 7, 5);
    report("code", 4, 0);
    $display("reset test: at the end preset %b, hold %b, band %0d, code %0d", preset, hold, band, code);
    $display("reset test: %0d samples of %0d output bits", samples, WIDTH);
    $display("reset_unknowns = %0d", count_unknown(WIDTH - 1, 0));
    $finish;
  end

endmodule
