`timescale 1ns / 1ps

module model_tb;

  import model_parameters::*;

  localparam real PERIOD = 1000.0;
  localparam real READ_DELAY = 100.0;
  localparam int unsigned SPARE_CLOCKS = 45_000;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic [16:0] frame = '0;
  real light = 0.0;
  logic dump;
  logic [16:0] count;
  logic done;
  logic over;
  logic dark;
  logic counting;
  real vint;
  real v_sum;

  culmen_model model (.*);

  string mode;
  real current;
  real q;
  real cf;
  real vth;
  int unsigned length;
  int unsigned clocks = 0;
  int unsigned tally = 0;
  bit watching = 0;
  real lowest;
  real highest;

  always #(PERIOD / 2.0) clk = !clk;

  always @(posedge clk) begin
    clocks++;
    if (clocks > length * 2 + SPARE_CLOCKS) $fatal(1, "model_tb: no result after %0d clocks", clocks);
  end

  // pulses of zero width from the zero-delay cells are not counted
  real dump_rise;
  always @(posedge dump) dump_rise = $realtime;
  always @(negedge dump) if (counting && $realtime > dump_rise) tally++;

  // dumps that begin in the clocks of a window of the bench's own
  real opening = -1.0;
  int unsigned window_tally = 0;
  always @(negedge dump)
    if ($realtime > dump_rise && opening >= 0.0 && dump_rise >= opening && dump_rise < opening + length * PERIOD)
      window_tally++;

  always @(vint) if (watching) begin
    if (vint < lowest) lowest = vint;
    if (vint > highest) highest = vint;
  end

  task automatic read_vint(output real level);
    model.core.advance();
    level = vint;
  endtask

  // one start, sampled at exactly one rising edge
  task automatic pulse_start(input int unsigned clocks_in_frame);
    @(negedge clk);
    frame = 17'(clocks_in_frame);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
  endtask

  // As in the transistor convert bench, start is asserted with the release, so the edge where vint is at the
  // centre samples it.
  task automatic conversion();
    real vint_start;
    real vint_end;
    int unsigned first;

    release_at_centre();
    frame = 17'(length);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    @(posedge counting);
    first = clocks;
    #(READ_DELAY) read_vint(vint_start);
    @(posedge done);
    #(READ_DELAY) read_vint(vint_end);
    $display("count %0d", count);
    $display("tally %0d", tally);
    $display("counted_clocks %0d", clocks - first);
    $display("over %0d", over);
    $display("dark %0d", dark);
    $display("vint_start %.9e", vint_start);
    $display("vint_end %.9e", vint_end);
  endtask

  // Reset is held until a quarter period before a rising edge, and vint is preset then so that it reaches the
  // centre of the loop interval at that edge.
  task automatic release_at_centre();
    real a;

    a = current * PERIOD * 1.0e-9 / q;
    @(posedge clk);
    #(PERIOD * 0.75);
    model.core.preset(vth + (a - 0.5 - 0.25 * a) * q / cf);
    rst_n = 1'b1;
  endtask

  // The window starts at that edge and counts the dump pulses of its own clocks, as the transistor inl bench
  // does, so no frame and no hold-off is involved.
  task automatic window();
    real vint_start;
    real vint_end;

    release_at_centre();
    @(posedge clk);
    opening = $realtime;
    read_vint(vint_start);
    repeat (length) @(posedge clk);
    read_vint(vint_end);
    #(PERIOD / 4.0);
    $display("count %0d", window_tally);
    $display("vint_start %.9e", vint_start);
    $display("vint_end %.9e", vint_end);
  endtask

  task automatic light_dark();
    real vint_start;
    real vint_middle;
    real vint_end;
    int unsigned light_count;
    int unsigned light_tally;
    bit light_over;

    pulse_start(length);
    @(posedge counting);
    #(READ_DELAY) read_vint(vint_start);
    pulse_start(length);
    @(posedge done);
    light_tally = tally;
    tally = 0;
    #(READ_DELAY) read_vint(vint_middle);
    light = 0.0;
    light_count = count;
    light_over = over;
    lowest = vint_middle;
    highest = vint_middle;
    watching = 1;
    @(posedge done);
    #(READ_DELAY) read_vint(vint_end);
    watching = 0;
    if (vint_end < lowest) lowest = vint_end;
    if (vint_end > highest) highest = vint_end;
    $display("light_count %0d", light_count);
    $display("light_tally %0d", light_tally);
    $display("light_over %0d", light_over);
    $display("dark_count %0d", count);
    $display("dark_tally %0d", tally);
    $display("dark_over %0d", over);
    $display("vint_start %.9e", vint_start);
    $display("vint_middle %.9e", vint_middle);
    $display("vint_end %.9e", vint_end);
    $display("dark_vint_min %.9e", lowest);
    $display("dark_vint_max %.9e", highest);
  endtask

  initial begin
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_tb: plusarg +mode= is missing");
    current = required("current");
    length = $rtoi(required("clocks"));
    q = required("q");
    cf = required("cf");
    vth = required("vth");
    check(length >= 2 && length <= 100_000, "2 <= clocks <= 100000");

    // centre of the loop interval, vth + (a - 1/2)*Q/Cf
    #1;
    light = current;
    model.core.preset(vth + (current * PERIOD * 1.0e-9 / q - 0.5) * q / cf);
    // reset over two rising edges, since rst_n starts low with no edge of its own
    repeat (2) @(posedge clk);
    if (mode == "light_dark") #(PERIOD / 4.0) rst_n = 1'b1;

    if (mode == "window") window();
    else if (mode == "conversion") conversion();
    else if (mode == "light_dark") light_dark();
    else $fatal(1, "model_tb: mode %s is not window, conversion or light_dark", mode);
    $display("end");
    $finish;
  end

endmodule
