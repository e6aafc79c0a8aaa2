`timescale 1ns / 1ps

module leakage (
    output real current
);

  import model_parameters::*;

  // dark current into the summing node at vint = vth, clock stopped
  initial current = required("leak");

endmodule
