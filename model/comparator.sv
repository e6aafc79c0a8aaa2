`timescale 1ns / 1ps

module comparator (
    input  real  vint,
    input  real  slope,
    output logic out
);

  import model_parameters::*;

  localparam real IDLE = 1.0e-3;

  real centre;
  real hysteresis;
  real delay;
  real rising_trip;
  real falling_trip;
  real origin;
  real level;
  real wait_time;
  logic decided;
  bit ready;

  initial begin
    centre = required("trip_centre");
    hysteresis = required("hysteresis");
    delay = required("delay");
    check(hysteresis >= 0.0, "hysteresis >= 0");
    check(delay >= 0.0, "delay >= 0");
    rising_trip = centre + hysteresis / 2.0;
    falling_trip = centre - hysteresis / 2.0;
    decided = 1'b0;
    out = 1'b0;
    origin = 0.0;
    ready = 1;
  end

  // vint is a straight line from origin between updates, so each trip point is met at a time known ahead.
  // A new line restarts the wait.
  always @(vint or slope) begin
    origin = $realtime * 1.0e-9;
    disable crossing;
  end

  initial begin
    wait (ready);
    forever begin : crossing
      level = vint + slope * ($realtime * 1.0e-9 - origin);
      if (!decided && level >= rising_trip) decided = 1'b1;
      else if (decided && level <= falling_trip) decided = 1'b0;

      if (!decided && slope > 0.0) wait_time = (rising_trip - level) / slope;
      else if (decided && slope < 0.0) wait_time = (falling_trip - level) / slope;
      else wait_time = IDLE;
      if (wait_time > IDLE) wait_time = IDLE;

      #(wait_time * 1.0e9);
      if (wait_time < IDLE) decided = !decided;
    end
  end

  // transport delay, every edge kept
  always @(decided) out <= #(delay * 1.0e9) decided;

endmodule
