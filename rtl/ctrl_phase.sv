module ctrl_phase #(
    parameter int unsigned LEAD_CELLS = 3,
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

  localparam int unsigned TAPS = LEAD_CELLS + GAP_CELLS;

  logic clock;
  logic decision;
  logic enable;
  logic [TAPS:0] tap;
  logic early;
  logic late;

  sky130_fd_sc_hd__clkbuf_1 clock_buffer (.A(clk), .X(clock));

  // decision and dump enable
  always_ff @(posedge clock or negedge rst_n)
    if (!rst_n) decision <= 1'b0;
    else decision <= cmp;

  always_ff @(negedge clock or negedge rst_n)
    if (!rst_n) enable <= 1'b0;
    else enable <= decision;

  // delay line
  // A dlygate4sd3_1 is only about 0.27 ns in ngspice at ff_hot, well under its Liberty delay, and
  // barely slower at ss_cold. Ten cells between the taps keep the guard to dump gap above 2 ns.
  assign tap[0] = clock;

  for (genvar i = 0; i < TAPS; i++) begin : line
    sky130_fd_sc_hd__dlygate4sd3_1 stage (.A(tap[i]), .X(tap[i+1]));
  end

  assign early = tap[LEAD_CELLS];
  assign late  = tap[TAPS];

  // phases
  // Guard is released by the early tap rather than by the clock itself, because the enable is
  // still settling just after the falling edge. Both gated terms stay blocked until it has.
  sky130_fd_sc_hd__and2_1 phi1_gate (.A(clock), .B(late), .X(phi1));
  sky130_fd_sc_hd__inv_1 phi1_inverter (.A(phi1), .Y(phi1_b));

  sky130_fd_sc_hd__nor3b_1 dump_gate (.A(clock), .B(late), .C_N(enable), .Y(dump));
  sky130_fd_sc_hd__inv_1 dump_inverter (.A(dump), .Y(dump_b));

  sky130_fd_sc_hd__a21bo_1 guard_gate (.A1(early), .A2(late), .B1_N(enable), .X(guard));

endmodule
