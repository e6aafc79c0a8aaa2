module control (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [16:0] frame,
    input  logic        cmp,
    output logic        dump,
    output logic        guard,
    output logic        phi1,
    output logic        drive,
    output logic        drive_b,
    output logic        phi1_low,
    output logic        drive_low,
    output logic        drive_low_b,
    output logic [16:0] count,
    output logic        done,
    output logic        over,
    output logic        dark,
    output logic        counting
);

  logic enable;

  // The range stays normal until the frame control drives it.
  ctrl_phase phase (
      .clk(clk),
      .rst_n(rst_n),
      .cmp(cmp),
      .low_light(1'b0),
      .dump(dump),
      .guard(guard),
      .phi1(phi1),
      .drive(drive),
      .drive_b(drive_b),
      .phi1_low(phi1_low),
      .drive_low(drive_low),
      .drive_low_b(drive_low_b),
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
