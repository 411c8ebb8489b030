// arivec_ctrl_cosim: arivec_ctrl as seen by ngspice's d_cosim code model through Icarus
// (simulation "ivlng"). Simulation only: not part of the synthesised design.
//
// d_cosim is given one input vector and one output vector. It maps its input list onto the
// vector most significant bit first, so the instance in benches/parts/logic.spice lists
//   inputs  clk rst_n code5..code0 trim4..trim0            -> din[12:0]
//   outputs wi4..wi0 wq4..wq0 sel_i sel_q tq4..tq0         <- dout[16:0]
// The time unit is 1 ps, fine enough for the bench's 50 ps edges.
`timescale 1ps / 1ps

module arivec_ctrl_cosim (din, dout);
  input  wire [12:0] din;
  output wire [16:0] dout;

  arivec_ctrl u_ctrl (
    .clk   (din[12]),
    .rst_n (din[11]),
    .code  (din[10:5]),
    .trim  (din[4:0]),
    .wi    (dout[16:12]),
    .wq    (dout[11:7]),
    .sel_i (dout[6]),
    .sel_q (dout[5]),
    .tq    (dout[4:0])
  );
endmodule
