`timescale 1ns / 1ps

module culmen_model (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [16:0] frame,
    input  real         light,
    output logic        dump,
    output logic [16:0] count,
    output logic        done,
    output logic        over,
    output logic        dark,
    output logic        counting,
    output real         vint,
    output real         v_sum
);

  real diode_current;
  real leak_current;
  real node_current;
  real node_capacitance;
  real node_conductance;
  real delivered;
  real slope;
  logic cmp;
  logic guard;
  logic phi1;
  logic drive;
  logic drive_b;
  logic phi1_low;
  logic drive_low;
  logic drive_low_b;

  photodiode diode (
      .v_sum(v_sum),
      .light(light),
      .current(diode_current),
      .capacitance(node_capacitance),
      .conductance(node_conductance)
  );

  leakage leak (.current(leak_current));

  always @(diode_current or leak_current) node_current = diode_current + leak_current;

  packet dumped (
      .dump(dump),
      .v_sum(v_sum),
      .delivered(delivered)
  );

  integrator core (
      .current(node_current),
      .delivered(delivered),
      .node_capacitance(node_capacitance),
      .node_conductance(node_conductance),
      .vint(vint),
      .slope(slope),
      .v_sum(v_sum)
  );

  comparator decide (
      .vint(vint),
      .slope(slope),
      .out(cmp)
  );

  control logic_control (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .frame(frame),
      .cmp(cmp),
      .dump(dump),
      .guard(guard),
      .phi1(phi1),
      .drive(drive),
      .drive_b(drive_b),
      .phi1_low(phi1_low),
      .drive_low(drive_low),
      .drive_low_b(drive_low_b),
      .count(count),
      .done(done),
      .over(over),
      .dark(dark),
      .counting(counting)
  );

endmodule
