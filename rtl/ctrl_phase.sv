module ctrl_phase #(
    parameter int unsigned GAP_CELLS = 10
) (
    input  logic clk,
    input  logic rst_n,
    input  logic cmp,
    input  logic low_light,
    output logic dump,
    output logic guard,
    output logic phi1,
    output logic drive,
    output logic drive_b,
    output logic phi1_low,
    output logic drive_low,
    output logic drive_low_b,
    output logic enable
);

  logic clock;
  logic [3:0] clock_tap;
  logic late_clock;
  logic decision;
  logic low_range;
  logic normal_range;
  logic request;
  logic [3*GAP_CELLS:0] tap;
  logic joined;
  logic moving;
  logic settled;

  sky130_fd_sc_hd__clkbuf_1 clock_buffer (.A(clk), .X(clock));

  // late clock
  // Three delay cells give a copy of the clock about 1 ns late, which clocks the decision register and
  // gates the dump request. The enable register then takes the decision at the falling edge well before the
  // decision register's own clock falls, and has settled before the request can rise.
  assign clock_tap[0] = clock;

  for (genvar i = 0; i < 3; i++) begin : late
    sky130_fd_sc_hd__dlygate4sd3_1 stage (.A(clock_tap[i]), .X(clock_tap[i+1]));
  end

  assign late_clock = clock_tap[3];

  // decision, dump enable and range
  // The range changes with the enable at the falling edge, when every switch is at rest.
  always_ff @(posedge late_clock or negedge rst_n)
    if (!rst_n) decision <= 1'b0;
    else decision <= cmp;

  always_ff @(negedge clock or negedge rst_n)
    if (!rst_n) enable <= 1'b0;
    else enable <= decision;

  always_ff @(negedge clock or negedge rst_n)
    if (!rst_n) low_range <= 1'b0;
    else low_range <= low_light;

  sky130_fd_sc_hd__inv_1 range_inverter (.A(low_range), .Y(normal_range));

  // dump request
  // Only the enable gates the request. Its register holds its master shut through the low phase, so a
  // change of cmp there cannot reach a dump.
  sky130_fd_sc_hd__and2b_1 request_gate (.A_N(late_clock), .B(enable), .X(request));

  // delay line
  // Only the request enters the line, so it switches in dump clocks alone. Its taps at one, two and three
  // sections order the four switches both ways. A dlygate4sd3_1 is about 0.26 ns in ngspice at ff and
  // -40 C, well under its Liberty delay, so ten cells a section keep each gap above 2 ns.
  assign tap[0] = request;

  for (genvar i = 0; i < 3 * GAP_CELLS; i++) begin : line
    sky130_fd_sc_hd__dlygate4sd3_1 stage (.A(tap[i]), .X(tap[i+1]));
  end

  assign joined = tap[GAP_CELLS];

  sky130_fd_sc_hd__or2_1 moving_gate (.A(tap[2*GAP_CELLS]), .B(tap[3*GAP_CELLS]), .X(moving));
  sky130_fd_sc_hd__and2_1 settled_gate (.A(tap[2*GAP_CELLS]), .B(tap[3*GAP_CELLS]), .X(settled));

  // summing-side plate
  sky130_fd_sc_hd__nor2_1 guard_gate (.A(request), .B(joined), .Y(guard));
  sky130_fd_sc_hd__and2_1 dump_gate (.A(request), .B(joined), .X(dump));

  // reference-side plates, only the range's own capacitor moves
  sky130_fd_sc_hd__nand2_1 phi1_gate (.A(moving), .B(normal_range), .Y(phi1));
  sky130_fd_sc_hd__and2_1 drive_gate (.A(settled), .B(normal_range), .X(drive));
  sky130_fd_sc_hd__inv_1 drive_inverter (.A(drive), .Y(drive_b));

  sky130_fd_sc_hd__nand2_1 phi1_low_gate (.A(moving), .B(low_range), .Y(phi1_low));
  sky130_fd_sc_hd__and2_1 drive_low_gate (.A(settled), .B(low_range), .X(drive_low));
  sky130_fd_sc_hd__inv_1 drive_low_inverter (.A(drive_low), .Y(drive_low_b));

endmodule
