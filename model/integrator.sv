`timescale 1ns / 1ps

module integrator (
    input  real current,
    input  real delivered,
    input  real node_capacitance,
    input  real node_conductance,
    output real vint,
    output real slope,
    output real v_sum
);

  import model_parameters::*;

  localparam real COARSE_STEP = 1.0e-6;
  localparam real SHORTEST_STEP = 1.0e-9;
  localparam real FLOAT_SWING = 2.0e-3;

  typedef enum {HELD, HIGH, LOW} state_t;

  real cf;
  real gain;
  real offset;
  real vth;
  real vint_low;
  real vint_high;

  state_t state;
  real last;
  real current_used;
  real delivered_used;
  real step;
  bit ready;

  // summing-node voltage while the OTA holds it
  function automatic real held(input real output_voltage);
    return offset - (output_voltage - vth) / gain;
  endfunction

  // charge into the node for each volt that vint falls while held, and for each volt that the node rises
  // while vint sits at a limit
  function automatic real loop_capacitance();
    return cf * (1.0 + 1.0 / gain) + node_capacitance / gain;
  endfunction

  function automatic real float_capacitance();
    return cf + node_capacitance;
  endfunction

  // charge conservation on the summing node
  task automatic absorb(input real charge);
    real rest;
    real boundary;
    rest = charge;
    repeat (4) begin
      case (state)
        HELD: begin
          if (rest < (vint - vint_high) * loop_capacitance()) begin
            rest = rest - (vint - vint_high) * loop_capacitance();
            vint = vint_high;
            v_sum = held(vint_high);
            state = HIGH;
          end else if (rest > (vint - vint_low) * loop_capacitance()) begin
            rest = rest - (vint - vint_low) * loop_capacitance();
            vint = vint_low;
            v_sum = held(vint_low);
            state = LOW;
          end else begin
            vint = vint - rest / loop_capacitance();
            v_sum = held(vint);
            rest = 0.0;
          end
        end
        HIGH: begin
          boundary = held(vint_high);
          if (v_sum + rest / float_capacitance() > boundary) begin
            rest = rest - (boundary - v_sum) * float_capacitance();
            v_sum = boundary;
            state = HELD;
          end else begin
            v_sum = v_sum + rest / float_capacitance();
            rest = 0.0;
          end
        end
        LOW: begin
          boundary = held(vint_low);
          if (v_sum + rest / float_capacitance() < boundary) begin
            rest = rest - (boundary - v_sum) * float_capacitance();
            v_sum = boundary;
            state = HELD;
          end else begin
            v_sum = v_sum + rest / float_capacitance();
            rest = 0.0;
          end
        end
      endcase
    end
    if (rest != 0.0) $fatal(1, "integrator: %g C left unplaced at %t", rest, $realtime);
  endtask

  // integrate up to now and redraw the line of vint
  task automatic advance();
    real now;
    if (!ready) return;
    now = $realtime * 1.0e-9;
    absorb(current_used * (now - last) + delivered - delivered_used);
    last = now;
    current_used = current;
    delivered_used = delivered;
    slope = state == HELD ? -current / loop_capacitance() : 0.0;
  endtask

  // vint as the charge on the node would have it, placed by the same rules as the photocurrent
  task automatic preset(input real level);
    advance();
    vint = vth;
    v_sum = offset;
    state = HELD;
    absorb((vth - level) * loop_capacitance());
    slope = state == HELD ? -current / loop_capacitance() : 0.0;
  endtask

  initial begin
    cf = required("cf");
    gain = required("gain");
    offset = required("offset");
    vth = required("vth");
    vint_low = required("vint_low");
    vint_high = required("vint_high");
    check(cf > 0.0, "cf > 0");
    check(gain >= 1.0, "gain >= 1");
    check(vint_low < vth && vth < vint_high, "vint_low < vth < vint_high");

    state = HELD;
    vint = vth;
    v_sum = offset;
    slope = 0.0;
    last = 0.0;
    current_used = 0.0;
    delivered_used = 0.0;
    ready = 1;
  end

  always @(current or delivered) advance();

  // Steps are coarse while the node is held, end where the line meets a limit, and stay short enough while
  // the node floats that the forward-biased photodiode settles without overshoot.
  initial begin
    wait (ready);
    forever begin
      if (state == HELD) begin
        step = COARSE_STEP;
        if (slope > 0.0 && (vint_high - vint) / slope < step) step = (vint_high - vint) / slope;
        if (slope < 0.0 && (vint_low - vint) / slope < step) step = (vint_low - vint) / slope;
      end else begin
        step = 0.2 * float_capacitance() / node_conductance;
        if (current != 0.0 && FLOAT_SWING * float_capacitance() / (current < 0.0 ? -current : current) < step)
          step = FLOAT_SWING * float_capacitance() / (current < 0.0 ? -current : current);
        if (step > COARSE_STEP) step = COARSE_STEP;
      end
      if (step < SHORTEST_STEP) step = SHORTEST_STEP;
      #(step * 1.0e9);
      advance();
    end
  end

endmodule
