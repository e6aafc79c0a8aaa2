`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD = 1000.0;
  localparam int unsigned FRAME = 4;
  localparam int unsigned MOST_CLOCKS = 100;

  int unsigned finished = 0;

  // One copy of the control for each level at which a clock can stop. Each is held in reset with its clock
  // stopped and every input unknown, then released into one dump clock and one short frame.
  for (genvar level = 0; level < 2; level++) begin : stopped
    logic clk = 1'(level);
    logic rst_n;
    logic start = 1'bx;
    logic [16:0] frame = 'x;
    logic cmp = 1'bx;
    logic dump;
    logic guard;
    logic phi1;
    logic drive;
    logic drive_b;
    logic phi1_low;
    logic drive_low;
    logic drive_low_b;
    logic [16:0] count;
    logic done;
    logic over;
    logic dark;
    logic counting;
    bit running = 1'b0;
    int unsigned dumps = 0;
    real dump_rise = 0.0;
    bit dump_high = 1'b0;
    int unsigned done_pulses = 0;
    string suffix = level ? "high" : "low";

    control dut (.*);

    always #(PERIOD / 2.0) if (running) clk = !clk;

    // a dump is a 0 to 1 to 0 pulse of some width, so the zero-width pulses of the zero-delay cell models and
    // the way out of an unknown are not counted
    always @(dump)
      if (dump === 1'b1) begin
        dump_rise = $realtime;
        dump_high = 1'b1;
      end else begin
        if (dump_high && $realtime > dump_rise) dumps++;
        dump_high = 1'b0;
      end
    always @(posedge done) done_pulses++;

    // The range register is read inside the control, because it is loaded at every falling edge before a
    // dump can start, so no output shows its reset value.
    function automatic int unsigned unknown_bits();
      logic [29:0] outputs;
      int unsigned total = 0;
      outputs = {dump, guard, phi1, drive, drive_b, phi1_low, drive_low, drive_low_b, dut.phase.low_range, count, done,
                 over, dark, counting};
      for (int index = 0; index < $bits(outputs); index++) if ($isunknown(outputs[index])) total++;
      return total;
    endfunction

    task automatic report(input string instant);
      $display("unknown %s_%s %0d dump %b guard %b phi1 %b drive %b drive_b %b phi1_low %b drive_low %b drive_low_b %b low_range %b count %b done %b over %b dark %b counting %b",
               instant, suffix, unknown_bits(), dump, guard, phi1, drive, drive_b, phi1_low, drive_low, drive_low_b,
               dut.phase.low_range, count, done, over, dark, counting);
    endtask

    initial begin
      // in reset, no clock edge yet
      // Reset is asserted only after the clock has settled at its level, so that a register without a reset
      // cannot pick up a known value from the clock's step out of the unknown state at time 0.
      #(PERIOD / 8.0) rst_n = 1'b0;
      #(PERIOD / 8.0) report("in_reset");
      if (dut.phase.low_range === 1'b1) $fatal(1, "reset_tb: reset left the low-light range with the clock stopped %s", suffix);

      // released into a dump clock
      cmp = 1'b1;
      start = 1'b0;
      frame = '0;
      #(PERIOD / 8.0) rst_n = 1'b1;
      running = 1'b1;
      @(posedge clk);
      @(negedge clk) cmp = 1'b0;
      @(posedge clk);
      #(PERIOD / 4.0) report("after_dump");
      if (dumps != 1) $fatal(1, "reset_tb: %0d dumps in the dump clock with the clock stopped %s", dumps, suffix);

      // one frame, with decisions alternating so that the hold-off ends on its first 1 then 0
      @(negedge clk);
      frame = 17'(FRAME);
      start = 1'b1;
      @(negedge clk);
      start = 1'b0;
      fork
        forever @(negedge clk) cmp = !cmp;
        begin
          repeat (MOST_CLOCKS) begin
            @(posedge clk);
            if (done_pulses != 0) break;
          end
        end
      join_any
      disable fork;
      if (done_pulses != 1) $fatal(1, "reset_tb: no frame ended within %0d clocks with the clock stopped %s",
                                   MOST_CLOCKS, suffix);
      @(posedge clk);
      #(PERIOD / 4.0) report("after_frame");
      finished++;
    end
  end

  initial begin
    wait (finished == 2);
    $display("end");
    $finish;
  end

endmodule
