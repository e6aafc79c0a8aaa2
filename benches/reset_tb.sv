`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD = 1000.0;

  logic clk;
  logic rst_n;
  logic start;
  logic [16:0] frame;
  logic cmp;
  logic phi1;
  logic phi1_b;
  logic dump;
  logic dump_b;
  logic guard;
  logic [16:0] count;
  logic done;
  logic over;
  logic dark;
  logic counting;

  control dut (.*);

  function automatic int unsigned unknown_bits();
    logic [26:0] outputs;
    int unsigned total = 0;
    outputs = {phi1, phi1_b, dump, dump_b, guard, count, done, over, dark, counting};
    for (int index = 0; index < $bits(outputs); index++) if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) total++;
    return total;
  endfunction

  task automatic report(input string instant);
    $display("unknown %s %0d phi1 %b phi1_b %b dump %b dump_b %b guard %b count %b done %b over %b dark %b counting %b",
             instant, unknown_bits(), phi1, phi1_b, dump, dump_b, guard, count, done, over, dark, counting);
  endtask

  always #(PERIOD / 2.0) clk = !clk;

  initial begin
    rst_n = 1'b0;
    clk = 1'b0;
    start = 1'b0;
    frame = '0;
    cmp = 1'b0;

    // in reset, after two clocks
    repeat (2) @(posedge clk);
    #(PERIOD / 4.0) report("in_reset");

    // released, two clocks on, low and high phase
    rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #(PERIOD / 4.0) report("released_high");
    #(PERIOD / 2.0) report("released_low");
    $display("end");
    $finish;
  end

endmodule
