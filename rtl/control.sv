module control (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [16:0] frame,
    input  logic        cmp,
    output logic        phi1,
    output logic        phi1_b,
    output logic        dump,
    output logic        dump_b,
    output logic        guard,
    output logic [16:0] count,
    output logic        done,
    output logic        over,
    output logic        dark,
    output logic        counting
);

  logic enable;

  ctrl_phase phase (
      .clk(clk),
      .rst_n(rst_n),
      .cmp(cmp),
      .phi1(phi1),
      .phi1_b(phi1_b),
      .dump(dump),
      .dump_b(dump_b),
      .guard(guard),
      .enable(enable)
  );

  ctrl_frame frame_control (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .frame(frame),
      .enable(enable),
      .count(count),
      .done(done),
      .over(over),
      .dark(dark),
      .counting(counting)
  );

endmodule
