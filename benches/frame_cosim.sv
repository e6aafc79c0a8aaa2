`timescale 1ns / 1ps

// ngspice's d_cosim reorders named ports, so ctrl_frame meets it through one input and one output vector
module frame_cosim (
    input  logic [20:0] inputs,
    output logic [20:0] outputs
);

  ctrl_frame frame_control (
      .clk(inputs[0]),
      .rst_n(inputs[1]),
      .start(inputs[2]),
      .enable(inputs[3]),
      .frame(inputs[20:4]),
      .counting(outputs[0]),
      .done(outputs[1]),
      .over(outputs[2]),
      .dark(outputs[3]),
      .count(outputs[20:4])
  );

endmodule
