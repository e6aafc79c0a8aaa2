`timescale 1ns / 1ps

module logic_tb;

  import model_parameters::*;

  localparam real PERIOD = 1000.0;
  localparam real READ_DELAY = 100.0;
  localparam real READING_TOLERANCE = 0.05;
  localparam int unsigned MOST_FRAMES = 16;
  localparam int unsigned DARK_CLOCKS = 40_000;
  localparam int unsigned OVER_CLOCKS = 256;
  localparam int unsigned MOST_CLOCKS = 100_000;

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

  string case_name;
  real q;
  real cf;
  real vth;
  real vint_low;
  real leak;
  bit running = 1'b1;
  string failed = "";
  string details = "";

  // clock, stopped low when running is cleared
  always #(PERIOD / 2.0) if (running) clk = !clk;

  // frame records
  int unsigned edges = 0;
  int unsigned counted = 0;
  int unsigned tally = 0;
  int unsigned glitches = 0;
  int unsigned frames = 0;
  int unsigned done_pulses = 0;
  int unsigned counting_rises = 0;
  int unsigned counting_falls = 0;
  int unsigned readings = 0;
  int unsigned counting_edge = 0;
  real counting_rise_time = 0.0;
  real counting_fall_time = 0.0;
  real done_rise_time = 0.0;
  real done_width = 0.0;
  real boundary = 0.0;
  real dump_rise = -1.0;
  logic [16:0] frame_count[MOST_FRAMES];
  int unsigned frame_tally[MOST_FRAMES];
  int unsigned frame_counted[MOST_FRAMES];
  logic frame_over[MOST_FRAMES];
  logic frame_dark[MOST_FRAMES];
  real frame_start_vint[MOST_FRAMES];
  real frame_end_vint[MOST_FRAMES];

  task automatic read_vint(output real level);
    model.core.advance();
    level = vint;
  endtask

  always @(posedge clk) begin
    edges++;
    if (counting) counted++;
    if (edges > MOST_CLOCKS) begin
      expect_that(0, $sformatf("the case ran past %0d clocks", MOST_CLOCKS));
      finish_case();
    end
  end

  // unknown outputs, at both clock edges once reset has first been released
  // The outputs are copied to a variable first, because Icarus 13.0 gave $isunknown true for their
  // concatenation written in place while every output was known.
  bit released = 1'b0;
  int unsigned checked_edges = 0;
  int unsigned unknown_edges = 0;
  string first_unknown = "";
  logic [28:0] outputs;

  always @(posedge rst_n) released = 1'b1;

  always @(clk) if (released) begin
    outputs = {dump, model.guard, model.phi1, model.drive, model.drive_b, model.phi1_low, model.drive_low,
               model.drive_low_b, count, done, over, dark, counting};
    checked_edges++;
    if ($isunknown(outputs)) begin
      if (unknown_edges == 0)
        first_unknown = $sformatf("at %.1f us dump %b guard %b phi1 %b drive %b drive_b %b phi1_low %b drive_low %b drive_low_b %b count %b done %b over %b dark %b counting %b",
                                  $realtime * 1.0e-3, dump, model.guard, model.phi1, model.drive, model.drive_b,
                                  model.phi1_low, model.drive_low, model.drive_low_b, count, done, over, dark,
                                  counting);
      unknown_edges++;
    end
  end

  // lowest summing-node voltage and largest forward photodiode current while watched
  bit watching = 1'b0;
  real lowest = 0.0;
  real forward = 0.0;

  always @(v_sum) if (watching) begin
    if (v_sum < lowest) lowest = v_sum;
    if (model.diode_current + light > forward) forward = model.diode_current + light;
  end

  task automatic watch_summing_node();
    lowest = v_sum;
    forward = 0.0;
    watching = 1'b1;
  endtask

  // A dump pulse of zero width comes from the zero-delay cell models and moves no charge in the packet model,
  // so it is counted apart.
  always @(posedge dump) dump_rise = $realtime;

  always @(negedge dump)
    if ($realtime == dump_rise) glitches++;
    else if (counting) tally++;

  always @(posedge counting) begin
    counting_rises++;
    counting_edge = edges;
    counting_rise_time = $realtime;
    #(READ_DELAY) read_vint(boundary);
    readings++;
  end

  always @(negedge counting) begin
    counting_falls++;
    counting_fall_time = $realtime;
  end

  always @(negedge done) done_width = $realtime - done_rise_time;

  always @(posedge done) begin : close_frame
    int unsigned index;
    done_rise_time = $realtime;
    done_pulses++;
    index = frames;
    if (index < MOST_FRAMES) begin
      frame_counted[index] = counted;
      frame_tally[index] = tally;
      frame_count[index] = count;
      frame_over[index] = over;
      frame_dark[index] = dark;
      frame_start_vint[index] = boundary;
    end
    frames++;
    counted = 0;
    tally = 0;
    #(READ_DELAY) read_vint(boundary);
    readings++;
    if (index < MOST_FRAMES) frame_end_vint[index] = boundary;
  end

  // checks
  task automatic expect_that(input bit holds, input string what);
    if (!holds) failed = {failed, failed == "" ? "" : ", ", what};
  endtask

  task automatic note(input string text);
    details = {details, details == "" ? "" : ", ", text};
  endtask

  task automatic finish_case();
    expect_that(checked_edges > 0, "no clock edge was checked for unknown outputs");
    expect_that(unknown_edges == 0, $sformatf("%0d of %0d clock edges with an unknown output, first %s", unknown_edges,
                                              checked_edges, first_unknown));
    if (failed == "") $display("result pass %s", details);
    else if (details == "") $display("result fail %s", failed);
    else $display("result fail %s; %s", failed, details);
    $display("end");
    $finish;
  endtask

  function automatic real ideal(input real current, input int unsigned length);
    return current * length * PERIOD * 1.0e-9 / q;
  endfunction

  function automatic real distance(input real a, input real b);
    return a > b ? a - b : b - a;
  endfunction

  // one frame against the Frames rules; a frame in range also against I*N*T/Q
  task automatic check_frame(input int unsigned index, input real current, input int unsigned length,
                             input bit in_range, input bit over_expected, input bit dark_expected);
    real expected;
    real reading;
    real net;
    if (index >= frames) begin
      expect_that(0, $sformatf("frame %0d never ended", index + 1));
      return;
    end
    expected = ideal(current, length);
    reading = frame_count[index] + (frame_end_vint[index] - frame_start_vint[index]) * cf / q;
    // the reading also holds the leakage, which the count bound leaves to the +/-1
    net = ideal(current - leak, length);
    note($sformatf("frame %0d count %0d tally %0d clocks %0d over %0d dark %0d", index + 1, frame_count[index],
                   frame_tally[index], frame_counted[index], frame_over[index], frame_dark[index]));
    expect_that(frame_counted[index] == length, $sformatf("frame %0d counted %0d clocks", index + 1,
                                                          frame_counted[index]));
    expect_that(frame_count[index] === 17'(frame_tally[index]),
                $sformatf("frame %0d count %0d is not its dump tally", index + 1, frame_count[index]));
    expect_that(frame_over[index] === over_expected, $sformatf("frame %0d over %b", index + 1, frame_over[index]));
    expect_that(frame_dark[index] === dark_expected, $sformatf("frame %0d dark %b", index + 1, frame_dark[index]));
    if (in_range) begin
      note($sformatf("ideal %.3f reading %.3f less leakage %.3f", expected, reading, net));
      expect_that(distance(frame_count[index], expected) <= 1.0,
                  $sformatf("frame %0d count %0d against %.3f", index + 1, frame_count[index], expected));
      expect_that(distance(reading, net) <= READING_TOLERANCE,
                  $sformatf("frame %0d reading %.3f against %.3f", index + 1, reading, net));
    end
  endtask

  // stimulus
  task automatic power_on(input real vint_preset, input real current);
    #1;
    light = current;
    model.core.preset(vint_preset);
    // reset over two rising edges, since rst_n starts low with no edge of its own
    repeat (2) @(posedge clk);
    #(PERIOD / 4.0) rst_n = 1'b1;
    counting_rises = 0;
    counting_falls = 0;
    glitches = 0;
  endtask

  function automatic real centre(input real current);
    return vth + (current * PERIOD * 1.0e-9 / q - 0.5) * q / cf;
  endfunction

  // returns the rising edge that samples the start
  task automatic pulse_start(input int unsigned length, output int unsigned edge_index);
    @(negedge clk);
    frame = 17'(length);
    start = 1'b1;
    @(posedge clk);
    #1 edge_index = edges;
    @(negedge clk);
    start = 1'b0;
  endtask

  task automatic wait_frames(input int unsigned total, input int unsigned limit);
    int unsigned waited = 0;
    while (frames < total && waited < limit) begin
      @(posedge clk);
      waited++;
    end
    if (frames < total) begin
      expect_that(0, $sformatf("%0d of %0d frames ended within %0d clocks", frames, total, limit));
      finish_case();
    end
    @(negedge clk);
  endtask

  task automatic idle_clocks(input int unsigned total);
    repeat (total) @(posedge clk);
    @(negedge clk);
  endtask

  task automatic stop_clock(input real duration);
    @(negedge clk);
    running = 1'b0;
    #(duration);
    running = 1'b1;
  endtask

  // queue a start inside each running frame until `total` frames have begun
  task automatic queue_frames(input int unsigned length, input int unsigned total, input int unsigned limit);
    int unsigned edge_index;
    wait (counting);
    repeat (total - 1) begin
      pulse_start(length, edge_index);
      @(posedge done);
    end
    wait_frames(total, limit);
  endtask

  // cases
  task automatic frame_case(input real current, input int unsigned length);
    int unsigned edge_index;
    power_on(centre(current), current);
    pulse_start(length, edge_index);
    wait_frames(1, length + 1000);
    idle_clocks(3);
    check_frame(0, current, length, 1, 0, 0);
    expect_that(done_pulses == 1, $sformatf("%0d done pulses", done_pulses));
    expect_that(readings == 2, $sformatf("%0d vint readings", readings));
  endtask

  task automatic back_to_back_case(input real current, input int unsigned length, input int unsigned total);
    int unsigned edge_index;
    power_on(centre(current), current);
    pulse_start(length, edge_index);
    queue_frames(length, total, total * (length + 10) + 1000);
    idle_clocks(3);
    for (int unsigned index = 0; index < total; index++) check_frame(index, current, length, 1, 0, 0);
    note($sformatf("done pulses %0d readings %0d counting rises %0d", done_pulses, readings, counting_rises));
    expect_that(done_pulses == total, $sformatf("%0d done pulses", done_pulses));
    expect_that(readings == total + 1, $sformatf("%0d vint readings", readings));
    expect_that(counting_rises == 1 && counting_falls == 1, "counting fell between frames");
  endtask

  // reset held in the middle of running, long enough for vint to rail and the photodiode to conduct
  task automatic after_reset_case(input real current, input int unsigned length, input int unsigned held);
    int unsigned edge_index;
    power_on(centre(current), current);
    pulse_start(length, edge_index);
    wait_frames(1, length + 1000);
    rst_n = 1'b0;
    watch_summing_node();
    repeat (held) @(posedge clk);
    watching = 1'b0;
    #(PERIOD / 4.0) rst_n = 1'b1;
    counted = 0;
    tally = 0;
    pulse_start(length, edge_index);
    wait_frames(2, length + 1000);
    note($sformatf("lowest summing node %.3f V, forward current %.1f nA, hold-off %0d clocks", lowest,
                   forward * 1.0e9, counting_edge - edge_index));
    expect_that(forward > current / 2.0, "the photodiode never conducted forward during reset");
    check_frame(1, current, length, 1, 0, 0);
  endtask

  task automatic cold_start_case(input real vint_preset, input real current, input int unsigned length);
    int unsigned edge_index;
    power_on(vint_preset, current);
    pulse_start(length, edge_index);
    wait_frames(1, length + DARK_CLOCKS + 1000);
    note($sformatf("hold-off %0d clocks", counting_edge - edge_index));
    check_frame(0, current, length, 1, 0, 0);
  endtask

  task automatic dark_timeout_case(input int unsigned length);
    int unsigned edge_index;
    power_on(centre(0.0), 0.0);
    pulse_start(length, edge_index);
    wait_frames(1, length + DARK_CLOCKS + 1000);
    idle_clocks(3);
    note($sformatf("hold-off %0d clocks", counting_edge - edge_index));
    expect_that(counting_edge - edge_index == DARK_CLOCKS, "the frame did not begin on the dark time-out");
    expect_that(done_pulses == 1, $sformatf("%0d done pulses", done_pulses));
    check_frame(0, 0.0, length, 0, 0, 1);
  endtask

  task automatic steady_light_case(input real current, input int unsigned length);
    int unsigned edge_index;
    power_on(centre(current), current);
    pulse_start(length, edge_index);
    wait_frames(1, length + OVER_CLOCKS + 1000);
    idle_clocks(3);
    note($sformatf("hold-off %0d clocks", counting_edge - edge_index));
    expect_that(counting_edge - edge_index == OVER_CLOCKS, "the frame did not begin on the over time-out");
    expect_that(frame_count[0] === 17'(length), $sformatf("count %0d in a frame of ones", frame_count[0]));
    expect_that(done_pulses == 1, $sformatf("%0d done pulses", done_pulses));
    check_frame(0, current, length, 0, 1, 0);
  endtask

  // clock stopped low between frames, then a start after the restart
  task automatic clock_stop_case(input real current, input int unsigned length, input real stopped);
    int unsigned edge_index;
    power_on(centre(current), current);
    pulse_start(length, edge_index);
    wait_frames(1, length + 1000);
    watch_summing_node();
    stop_clock(stopped);
    watching = 1'b0;
    counted = 0;
    tally = 0;
    pulse_start(length, edge_index);
    wait_frames(2, length + OVER_CLOCKS + 1000);
    note($sformatf("lowest summing node %.3f V, forward current %.1f nA, hold-off %0d clocks", lowest,
                   forward * 1.0e9, counting_edge - edge_index));
    expect_that(forward > current / 2.0, "the photodiode never conducted forward while the clock was stopped");
    check_frame(1, current, length, 1, 0, 0);
  endtask

  task automatic short_frames_case(input real current, input int unsigned length, input int unsigned total);
    int unsigned edge_index;
    power_on(centre(current), current);
    pulse_start(length, edge_index);
    queue_frames(length, total, OVER_CLOCKS + total * (length + 10) + 1000);
    idle_clocks(3);
    for (int unsigned index = 0; index < total; index++) check_frame(index, current, length, 0, 1, 0);
    expect_that(done_pulses == total, $sformatf("%0d done pulses", done_pulses));
  endtask

  // light above full scale ends inside frame `dropped`, so the ones that drain the rail and the photodiode
  // run on into the next frame
  task automatic light_step_case(input real bright, input real dim, input int unsigned length,
                                 input int unsigned dropped, input int unsigned into, input int unsigned total);
    int unsigned edge_index;
    power_on(centre(bright), bright);
    pulse_start(length, edge_index);
    fork
      queue_frames(length, total, OVER_CLOCKS + total * (length + 10) + 1000);
      begin
        wait (frames == dropped - 1);
        repeat (into) @(posedge clk);
        #(PERIOD / 4.0) light = dim;
      end
    join
    idle_clocks(3);
    for (int unsigned index = 0; index < dropped - 1; index++) check_frame(index, bright, length, 0, 1, 0);
    check_frame(dropped - 1, bright, length, 0, 1, 0);
    check_frame(dropped, dim, length, 0, 1, 0);
    for (int unsigned index = dropped + 1; index < total; index++) check_frame(index, dim, length, 0, 0, 0);
  endtask

  task automatic counting_window_case(input real current, input int unsigned length);
    real high_time;
    frame_case(current, length);
    high_time = counting_fall_time - counting_rise_time;
    note($sformatf("counting high %.3f us, done high %.3f us", high_time * 1.0e-3, done_width * 1.0e-3));
    expect_that(distance(high_time, length * PERIOD) < 1.0, "counting was not high for exactly the frame");
    expect_that(distance(done_width, PERIOD) < 1.0, "done was not high for exactly one clock");
  endtask

  task automatic reset_mid_frame_case(input real current, input int unsigned length, input int unsigned into);
    int unsigned edge_index;
    int unsigned pulses;
    power_on(centre(current), current);
    pulse_start(length, edge_index);
    wait_frames(1, length + 1000);
    pulse_start(length, edge_index);
    repeat (into) @(posedge clk);
    #(PERIOD * 0.75) rst_n = 1'b0;
    #1;
    note($sformatf("count %0d done %b over %b dark %b counting %b dump %b in reset", count, done, over, dark, counting,
                   dump));
    expect_that(count === '0 && done === 1'b0 && over === 1'b0 && dark === 1'b0 && counting === 1'b0
                && dump === 1'b0, "reset left an output set");
    repeat (4) @(posedge clk);
    #(PERIOD / 4.0) rst_n = 1'b1;
    pulses = done_pulses;
    idle_clocks(length + 100);
    note($sformatf("done pulses after reset %0d, count %0d", done_pulses - pulses, count));
    expect_that(done_pulses == pulses, "done came after the reset");
    expect_that(count === '0 && counting === 1'b0, "a frame ran after the reset");
  endtask

  task automatic frame_zero_case(input real current, input int unsigned length);
    int unsigned edge_index;
    power_on(centre(current), current);
    pulse_start(0, edge_index);
    idle_clocks(OVER_CLOCKS + 50);
    expect_that(done_pulses == 0 && counting_rises == 0, "an idle start with frame 0 began a frame");
    pulse_start(length, edge_index);
    @(posedge counting);
    repeat (10) @(posedge clk);
    pulse_start(0, edge_index);
    wait_frames(1, length + 1000);
    idle_clocks(OVER_CLOCKS + 50);
    note($sformatf("done pulses %0d, counting rises %0d", done_pulses, counting_rises));
    expect_that(done_pulses == 1 && counting_rises == 1 && counting_falls == 1,
                "a queued start with frame 0 began a frame");
    check_frame(0, current, length, 1, 0, 0);
  endtask

  // a start with frame 0 inside a frame that already has its next frame queued
  task automatic frame_zero_queued_case(input real current, input int unsigned length);
    int unsigned edge_index;
    power_on(centre(current), current);
    pulse_start(length, edge_index);
    wait (counting);
    repeat (10) @(posedge clk);
    pulse_start(length, edge_index);
    repeat (10) @(posedge clk);
    pulse_start(0, edge_index);
    wait_frames(2, 2 * length + 1000);
    idle_clocks(3);
    note($sformatf("done pulses %0d, counting rises %0d", done_pulses, counting_rises));
    expect_that(done_pulses == 2 && counting_rises == 1, "the start with frame 0 dropped the queued frame");
    check_frame(0, current, length, 1, 0, 0);
    check_frame(1, current, length, 1, 0, 0);
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "logic_tb: plusarg +case= is missing");
    q = required("q");
    cf = required("cf");
    vth = required("vth");
    vint_low = required("vint_low");
    leak = required("leak");

    if (case_name == "frame_0p5na") frame_case(0.5e-9, 256);
    else if (case_name == "frame_10na") frame_case(10e-9, 256);
    else if (case_name == "frame_20na") frame_case(20e-9, 256);
    else if (case_name == "frame_45na") frame_case(45e-9, 256);
    else if (case_name == "back_to_back") back_to_back_case(20e-9, 256, 3);
    else if (case_name == "after_reset") after_reset_case(20e-9, 256, 60);
    else if (case_name == "power_up") cold_start_case(0.0, 10e-9, 256);
    else if (case_name == "long_dark_85c") cold_start_case(vint_low, 45e-12, 20_000);
    else if (case_name == "dark_timeout") dark_timeout_case(100);
    else if (case_name == "steady_100na") steady_light_case(100e-9, 256);
    else if (case_name == "clock_stop_20na") clock_stop_case(20e-9, 256, 100_000.0);
    else if (case_name == "restart_45na") clock_stop_case(45e-9, 256, 100_000.0);
    else if (case_name == "short_frames_80na") short_frames_case(80e-9, 20, 6);
    else if (case_name == "light_step") light_step_case(80e-9, 45e-12, 20, 3, 17, 6);
    else if (case_name == "counting_window") counting_window_case(30e-9, 37);
    else if (case_name == "reset_mid_frame") reset_mid_frame_case(20e-9, 256, 100);
    else if (case_name == "frame_zero") frame_zero_case(20e-9, 256);
    else if (case_name == "frame_zero_queued") frame_zero_queued_case(20e-9, 256);
    else $fatal(1, "logic_tb: no case %s", case_name);
    note($sformatf("zero-width dump pulses %0d", glitches));
    finish_case();
  end

endmodule
