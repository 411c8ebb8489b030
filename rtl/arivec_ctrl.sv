// arivec_ctrl: phase-code decoder of the arivec vector-sum phase shifter (sg13g2_stdcell, 1.2 V).
//
// Latency: a code (and trim word) present at rising clock edge n is taken by the input rank at
// edge n and reaches the outputs from the output rank at edge n+1: two clocks from the input
// register to the output, one clock period after capture. Benches place their slots with this.
//
// Rank 1 registers code and trim; the decode (table look-up, quadrant rotation) sits between the
// ranks; rank 2 registers every output, so the level shifters only ever see flip-flop outputs
// and never a decode glitch.
//
// Decode: j = code[3:0] picks the first-quadrant pair (|I|, |Q|) from the generated table;
// q = code[5:4] rotates it by q x 90 deg. In odd quadrants the words swap; the signs (I, Q) are
// (+,+), (-,+), (-,-), (+,-) for q = 0..3, so code 16 is +90 deg (wi 0, wq 31, Q+).
// sel_i = 1 enables the I- path (I negative), sel_q = 1 the Q- path.
//
// Reset (rst_n low, asynchronous assert): outputs of code 0 (wi 31, wq 0, I+ and Q+) and
// tq = 14, the trim word's 0 dB code (higher words lower the Q gain). tq is the trim word,
// registered through both ranks so that it changes on the same edge as the words it trims.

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

  localparam logic [4:0] TRIM_0DB = 5'd14;

`include "arivec_table.svh"

  // Rank 1: input registers.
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

  // Decode: table entry, then rotation by the quadrant.
  logic [1:0] quad;
  logic [9:0] entry;
  logic [4:0] mag_i, mag_q;
  logic [4:0] wi_d, wq_d;
  logic       sel_i_d, sel_q_d;

  assign quad    = code_r[5:4];
  assign entry   = arivec_table_entry(code_r[3:0]);
  assign mag_i   = entry[9:5];
  assign mag_q   = entry[4:0];
  assign wi_d    = quad[0] ? mag_q : mag_i;       // odd quadrant: (I, Q) -> (-Q, I), words swap
  assign wq_d    = quad[0] ? mag_i : mag_q;
  assign sel_i_d = quad[1] ^ quad[0];             // I negative in quadrants 1 and 2
  assign sel_q_d = quad[1];                       // Q negative in quadrants 2 and 3

  // Rank 2: output registers.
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
