module ctrl_frame (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [16:0] frame,
    input  logic        enable,
    output logic [16:0] count,
    output logic        done,
    output logic        over,
    output logic        dark,
    output logic        counting
);

  localparam int unsigned DARK_CLOCKS = 40_000;
  localparam int unsigned OVER_CLOCKS = 256;
  localparam int unsigned OVER_RUN = 32;

  // At each rising edge, enable still holds the decision of the clock that has just ended, which is also
  // whether that clock dumped a packet.

  logic [8:0]  run;
  logic [8:0]  run_next;
  logic        holding;
  logic        seen_one;
  logic [15:0] waited;
  logic [16:0] remaining;
  logic [16:0] tally;
  logic        over_seen;
  logic        dark_seen;
  logic        pending;
  logic [16:0] pending_length;

  logic        busy;
  logic        last;
  logic        follow;
  logic [16:0] follow_length;
  logic        release_dark;
  logic        release_over;
  logic        release_normal;

  // run of ones
  // The run carries across frame boundaries and clears only on a 0, so a run that began in one frame
  // still flags the next.
  assign run_next = !enable ? '0 : (run == '1) ? run : run + 9'd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) run <= '0;
    else run <= run_next;

  // frame boundaries
  assign busy = holding || counting;
  assign last = counting && remaining == 17'd1;
  assign follow = pending || (start && frame != '0);
  assign follow_length = (start && frame != '0) ? frame : pending_length;

  // hold-off
  // A start that does not follow a running frame waits for a 1 and then a 0, so the loop state is back in
  // its interval. Without a 1 the frame begins on the dark time-out, and on a steady run of ones it begins
  // on the over time-out, so done follows every start.
  assign release_dark = holding && !seen_one && !enable && waited == 16'(DARK_CLOCKS - 1);
  assign release_normal = holding && seen_one && !enable;
  assign release_over = holding && seen_one && enable && waited == 16'(OVER_CLOCKS - 1);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      holding <= 1'b0;
      seen_one <= 1'b0;
      waited <= '0;
      remaining <= '0;
      tally <= '0;
      over_seen <= 1'b0;
      dark_seen <= 1'b0;
      pending <= 1'b0;
      pending_length <= '0;
      counting <= 1'b0;
      done <= 1'b0;
      count <= '0;
      over <= 1'b0;
      dark <= 1'b0;
    end else begin
      done <= 1'b0;

      // queued start
      if (busy && start && frame != '0 && !last) begin
        pending <= 1'b1;
        pending_length <= frame;
      end

      // idle start
      if (!busy && start && frame != '0) begin
        holding <= 1'b1;
        seen_one <= 1'b0;
        waited <= '0;
        remaining <= frame;
      end

      if (holding) begin
        if (release_normal || release_dark || release_over) begin
          holding <= 1'b0;
          counting <= 1'b1;
          tally <= '0;
          over_seen <= release_over;
          dark_seen <= release_dark;
        end else if (!seen_one && enable) begin
          seen_one <= 1'b1;
          waited <= 16'd1;
        end else begin
          waited <= waited + 16'd1;
        end
      end

      // counted clock
      if (counting) begin
        if (last) begin
          done <= 1'b1;
          count <= tally + 17'(enable);
          over <= over_seen || (enable && run_next >= 9'(OVER_RUN));
          dark <= dark_seen;
          pending <= 1'b0;
          counting <= follow;
          remaining <= follow_length;
          tally <= '0;
          over_seen <= 1'b0;
          dark_seen <= 1'b0;
        end else begin
          remaining <= remaining - 17'd1;
          tally <= tally + 17'(enable);
          over_seen <= over_seen || (enable && run_next >= 9'(OVER_RUN));
        end
      end
    end

endmodule
