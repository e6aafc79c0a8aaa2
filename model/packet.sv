`timescale 1ns / 1ps

module packet (
    input  logic dump,
    input  real  v_sum,
    output real  delivered
);

  import model_parameters::*;

  localparam real VREF = 1.0;
  localparam real CLOSING = 1.0;

  real q;
  real offset;
  real capacitance;
  real v_closed;
  bit  closed;

  initial begin
    q = required("q");
    offset = required("offset");
    check(q > 0.0, "q > 0");
    check(offset < VREF, "offset < vref");
    capacitance = q / (VREF - offset);
    delivered = 0.0;
    closed = 0;
  end

  // The plate is charged to vref and leaves the switch at the summing-node voltage, so each pulse delivers
  // C*(vref - v_sum) at its end, which is q when v_sum sits at the offset.
  // A pulse moves charge only once it has lasted CLOSING. The kit's functional cells have no delay, so dump
  // can pulse for zero time at a falling clock edge, which the late clock of the phase logic prevents once
  // its cells have delay.
  always @(posedge dump) begin
    #(CLOSING);
    if (dump === 1'b1 && !closed) begin
      closed = 1;
      v_closed = v_sum;
      delivered = delivered + capacitance * (VREF - v_sum);
    end
  end

  always @(negedge dump)
    if (closed) begin
      closed = 0;
      delivered = delivered + capacitance * (v_closed - v_sum);
    end

endmodule
