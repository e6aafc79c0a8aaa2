module ctrl_phase #(
    parameter int unsigned GAP_CELLS = 10
) (
    input  logic clk,
    input  logic rst_n,
    input  logic cmp,
    output logic phi1,
    output logic phi1_b,
    output logic dump,
    output logic dump_b,
    output logic guard,
    output logic enable
);

  logic clock;
  logic [3:0] clock_tap;
  logic late_clock;
  logic decision;
  logic request;
  logic [GAP_CELLS:0] tap;
  logic delayed;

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

  // decision and dump enable
  always_ff @(posedge late_clock or negedge rst_n)
    if (!rst_n) decision <= 1'b0;
    else decision <= cmp;

  always_ff @(negedge clock or negedge rst_n)
    if (!rst_n) enable <= 1'b0;
    else enable <= decision;

  // dump request
  // Only the enable gates the request. Its register holds its master shut through the low phase, so a
  // change of cmp there cannot reach a dump.
  sky130_fd_sc_hd__and2b_1 request_gate (.A_N(late_clock), .B(enable), .X(request));

  // delay line
  // Only the request enters the line, so it switches in dump clocks alone. A dlygate4sd3_1 is about
  // 0.26 ns in ngspice at ff and -40 C, well under its Liberty delay, so ten cells keep the gaps above 2 ns.
  assign tap[0] = request;

  for (genvar i = 0; i < GAP_CELLS; i++) begin : line
    sky130_fd_sc_hd__dlygate4sd3_1 stage (.A(tap[i]), .X(tap[i+1]));
  end

  assign delayed = tap[GAP_CELLS];

  // phases
  sky130_fd_sc_hd__nor2_1 guard_gate (.A(request), .B(delayed), .Y(guard));

  sky130_fd_sc_hd__and2_1 dump_gate (.A(request), .B(delayed), .X(dump));
  sky130_fd_sc_hd__inv_1 dump_inverter (.A(dump), .Y(dump_b));

  sky130_fd_sc_hd__and2b_1 phi1_gate (.A_N(delayed), .B(clock), .X(phi1));
  sky130_fd_sc_hd__inv_1 phi1_inverter (.A(phi1), .Y(phi1_b));

endmodule
