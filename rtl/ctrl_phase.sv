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
    output logic guard
);

  logic clock;
  logic clock_delayed;
  logic decision_clock;
  logic decision;
  logic enable;
  logic request;
  logic [GAP_CELLS:0] tap;
  logic delayed;

  sky130_fd_sc_hd__clkbuf_1 clock_buffer (.A(clk), .X(clock));

  // decision and dump enable
  // The decision register runs two delay cells behind the enable register. At the falling edge the enable
  // then takes the decision before the decision register's own clock falls, so a change of cmp late in the
  // high phase cannot race through both registers within one simulator step.
  sky130_fd_sc_hd__dlygate4sd3_1 decision_delay_1 (.A(clock), .X(clock_delayed));
  sky130_fd_sc_hd__dlygate4sd3_1 decision_delay_2 (.A(clock_delayed), .X(decision_clock));

  always_ff @(posedge decision_clock or negedge rst_n)
    if (!rst_n) decision <= 1'b0;
    else decision <= cmp;

  always_ff @(negedge clock or negedge rst_n)
    if (!rst_n) enable <= 1'b0;
    else enable <= decision;

  // dump request
  // The decision is held through the low phase, so it masks the enable while the enable register is still
  // switching just after the falling edge. Without it, an enable that falls would pulse the request.
  sky130_fd_sc_hd__and3b_1 request_gate (.A_N(clock), .B(enable), .C(decision), .X(request));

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
