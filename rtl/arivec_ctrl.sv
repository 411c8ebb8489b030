//=============================================================================
// arivec_ctrl.sv  Phase-code decoder and trim register
//=============================================================================

module arivec_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [5:0] code,
  input  logic [4:0] trim,
  output logic [4:0] wi,
  output logic [4:0] wq,
  output logic       sel_i,
  output logic       sel_q,
  output logic [4:0] tq
);

  localparam logic [4:0] TRIM_0DB = 5'd17;

`include "arivec_table.svh"

  //---- input rank -----------------------------------------------------------

  logic [5:0] code_r;
  logic [4:0] trim_r;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code_r <= 6'd0;
      trim_r <= TRIM_0DB;
    end else begin
      code_r <= code;
      trim_r <= trim;
    end
  end

  //---- decode ---------------------------------------------------------------

  logic [1:0] quad;
  logic [9:0] entry;
  logic [4:0] mag_i, mag_q;
  logic [4:0] wi_d, wq_d;
  logic       sel_i_d, sel_q_d;

  assign quad    = code_r[5:4];
  assign entry   = arivec_table_entry(code_r[3:0]);
  assign mag_i   = entry[9:5];
  assign mag_q   = entry[4:0];

  // quadrant rotation
  assign wi_d    = quad[0] ? mag_q : mag_i;       // odd quadrants swap the words
  assign wq_d    = quad[0] ? mag_i : mag_q;
  assign sel_i_d = quad[1] ^ quad[0];             // I negative in quadrants 1 and 2
  assign sel_q_d = quad[1];                       // Q negative in quadrants 2 and 3

  //---- output rank ----------------------------------------------------------

  // Every output leaves a flip-flop, so the level shifters never see a decode glitch. The trim
  // word goes through both ranks to change on the same edge as the words it trims.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wi    <= 5'd31;
      wq    <= 5'd0;
      sel_i <= 1'b0;
      sel_q <= 1'b0;
      tq    <= TRIM_0DB;
    end else begin
      wi    <= wi_d;
      wq    <= wq_d;
      sel_i <= sel_i_d;
      sel_q <= sel_q_d;
      tq    <= trim_r;
    end
  end

endmodule
