//=============================================================================
// arivec_ctrl_cosim.v  arivec_ctrl wrapped for ngspice's d_cosim
//=============================================================================

// The bench edges are 50 ps.
`timescale 1ps / 1ps

module arivec_ctrl_cosim (din, dout);
  input  wire [12:0] din;
  output wire [16:0] dout;

  // d_cosim fills each vector most significant bit first, in the order of the instance's node
  // lists in benches/parts/logic.spice: clk rst_n code5..code0 trim4..trim0 in, and
  // wi4..wi0 wq4..wq0 sel_i sel_q tq4..tq0 out. Simulation only, never synthesised.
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
