//=============================================================================
// decoder_tb.sv  Self-checking testbench of arivec_ctrl
//=============================================================================

`timescale 1ns / 1ps

module decoder_tb;
  import arivec_ref_pkg::*;

  localparam real PERIOD_NS = 5.0;
  localparam int  N_MAIN    = 320;    // 64 codes x 5 trim words
  localparam int  N_STEP    = 16;

  //---- stimulus and design --------------------------------------------------

  logic       clk = 1'b0;
  logic       rst_n;
  logic [5:0] code;
  logic [4:0] trim;
  logic [4:0] wi, wq, tq;
  logic       sel_i, sel_q;

  arivec_ctrl dut (
    .clk(clk), .rst_n(rst_n), .code(code), .trim(trim),
    .wi(wi), .wq(wq), .sel_i(sel_i), .sel_q(sel_q), .tq(tq)
  );

  always #(PERIOD_NS / 2.0) clk = ~clk;

  int failures   = 0;
  int printed    = 0;
  int named_seen[64];

  int trims[5]           = '{0, 1, 17, 30, 31};
  int step_codes[N_STEP] = '{0, 36, 8, 44, 16, 52, 24, 60, 32, 4, 40, 12, 48, 20, 56, 28};

  // stimulus by clock since the reset release
  int seq_code[400];
  int seq_trim[400];

  //---- checks ---------------------------------------------------------------

  task automatic fail(input string what);
    failures++;
    if (printed < 60) begin
      $display("FAIL t=%0.3f ns: %s", $realtime, what);
      printed++;
    end else if (printed == 60) begin
      $display("(further failures counted, not printed)");
      printed++;
    end
  endtask

  function automatic bit is_named(input int c);
    return c == 15 || c == 16 || c == 17 || c == 47 || c == 48 || c == 49;
  endfunction

  function automatic bit outputs_known();
    return (^{wi, wq, sel_i, sel_q, tq}) !== 1'bx;
  endfunction

  // words and signs of code c
  function automatic bit shows(input int c);
    logic [11:0] r;
    r = ref_decode(c);
    return outputs_known() && wi == r[11:7] && wq == r[6:2] && sel_i == r[1] && sel_q == r[0];
  endfunction

  function automatic bit shows_reset();
    return shows(0) && tq == 5'd17;
  endfunction

  task automatic check_reset(input string when);
    if (!outputs_known())
      fail($sformatf("unknown: outputs %b %b %b %b %b %s", wi, wq, sel_i, sel_q, tq, when));
    else if (!shows_reset())
      fail($sformatf("reset: wi=%0d wq=%0d sel_i=%0d sel_q=%0d tq=%0d %s (want 31 0 0 0 17)",
                     wi, wq, sel_i, sel_q, tq, when));
  endtask

  // Code c and trim word t against the outputs. The neighbours pc, pt and nc, nt name a latency
  // error (-1 where there is none, -2 for the reset state).
  task automatic check_code(input int c, input int t, input int pc, input int pt,
                            input int nc, input int nt);
    logic [11:0] r, r0;
    real ang, err, mag;
    int  n0;
    n0 = failures;
    if (!outputs_known()) begin
      fail($sformatf("unknown: code %0d outputs %b %b %b %b %b", c, wi, wq, sel_i, sel_q, tq));
      return;
    end
    // latency
    if (!shows(c)) begin
      if (nc >= 0 && shows(nc))
        fail($sformatf("latency: code %0d expected, the outputs show code %0d (one clock early)",
                       c, nc));
      else if (pc >= 0 && shows(pc))
        fail($sformatf("latency: code %0d expected, the outputs show the previous code %0d (one clock late)",
                       c, pc));
      else if (pc == -2 && shows(0))
        fail($sformatf("latency: code %0d expected, the outputs still show the reset code 0 (one clock late)",
                       c));
    end
    if (tq != t[4:0]) begin
      if (nt >= 0 && tq == nt[4:0])
        fail($sformatf("latency: trim word %0d expected, tq shows the next one, %0d (one clock early)",
                       t, nt));
      else if (tq == pt[4:0])
        fail($sformatf("latency: trim word %0d expected, tq shows the previous one, %0d (one clock late)",
                       t, pt));
    end
    // decode
    r  = ref_decode(c);
    r0 = ref_decode(c & 15);
    if (wi != r[11:7] || wq != r[6:2])
      fail($sformatf("words: code %0d wi=%0d wq=%0d, reference %0d %0d",
                     c, wi, wq, r[11:7], r[6:2]));
    if (sel_i != r[1] || sel_q != r[0])
      fail($sformatf("signs: code %0d (quadrant %0d) sel_i=%0d sel_q=%0d, want %0d %0d",
                     c, c >> 4, sel_i, sel_q, r[1], r[0]));
    if ((c >> 4) & 1)
      if (wi != r0[6:2] || wq != r0[11:7])
        fail($sformatf("swap: code %0d wi=%0d wq=%0d, want the swapped pair of code %0d: %0d %0d",
                       c, wi, wq, c & 15, r0[6:2], r0[11:7]));
    ang = vec_angle_deg(wi, wq, sel_i, sel_q);
    err = wrap_deg(ang - c * STEP_DEG);
    mag = vec_mag(wi, wq);
    if (err > 1.0 || err < -1.0)
      fail($sformatf("angle: code %0d at %0.3f deg, ideal %0.3f deg (error %0.3f deg)",
                     c, ang, c * STEP_DEG, err));
    if (mag > 32.5 || mag < 29.5)
      fail($sformatf("magnitude: code %0d |v| = %0.3f, want 31 +- 1.5", c, mag));
    if (c == 16 && !(wi == 5'd0 && wq == 5'd31 && sel_q == 1'b0))
      fail($sformatf("code16: wi=%0d wq=%0d sel_q=%0d, want 0 31 0 (+90 deg)", wi, wq, sel_q));
    if (tq != t[4:0])
      fail($sformatf("trim: code %0d tq=%0d, trim word presented %0d", c, tq, t));
    if (is_named(c) && !named_seen[c]) begin
      named_seen[c] = 1;
      $display("code %2d: wi=%2d wq=%2d sel_i=%0d sel_q=%0d -> %8.3f deg (ideal %8.3f, error %+0.3f) |v|=%0.3f tq=%0d %s",
               c, wi, wq, sel_i, sel_q, ang, c * STEP_DEG, err, mag, tq,
               failures == n0 ? "ok" : "FAILED");
    end
  endtask

  //---- glitch monitor -------------------------------------------------------

  realtime last_rise = -1.0;
  always @(posedge clk) last_rise = $realtime;
  logic monitor_on = 1'b0;
  always @(wi or wq or sel_i or sel_q or tq)
    if (monitor_on && rst_n === 1'b1 && $realtime != last_rise)
      fail($sformatf("glitch: outputs changed at %0.3f ns, last rising edge %0.3f ns",
                     $realtime, last_rise));

  //---- sequences ------------------------------------------------------------

  // Starts on the falling edge of the reset release. Inputs move and outputs are sampled on
  // falling edges, and the sample after rising edge e shows the code taken at edge e-1.
  task automatic run_sequence(input int n);
    int pc, pt, nc, nt;
    code = seq_code[0][5:0];
    trim = seq_trim[0][4:0];
    for (int s = 0; s <= n; s++) begin
      @(negedge clk);
      if (s == 0) begin
        check_reset("(first sample after the reset release)");
      end else begin
        pc = (s >= 2) ? seq_code[s - 2] : -2;
        pt = (s >= 2) ? seq_trim[s - 2] : 17;
        nc = (s < n) ? seq_code[s] : -1;
        nt = (s < n) ? seq_trim[s] : -1;
        check_code(seq_code[s - 1], seq_trim[s - 1], pc, pt, nc, nt);
      end
      if (s + 1 < n) begin
        code = seq_code[s + 1][5:0];
        trim = seq_trim[s + 1][4:0];
      end
    end
  endtask

  initial begin
    for (int c = 0; c < 64; c++) named_seen[c] = 0;

    // power-on reset, code 37 on the inputs
    rst_n = 1'b0;
    code  = 6'd37;
    trim  = 5'd3;
    repeat (3) begin
      @(negedge clk);
      check_reset("(during the power-on reset)");
    end
    rst_n = 1'b1;
    monitor_on = 1'b1;

    // every code with every trim word
    for (int n = 0; n < N_MAIN; n++) begin
      seq_code[n] = (n * 37 + 5) % 64;
      seq_trim[n] = trims[n % 5];
    end
    run_sequence(N_MAIN);

    // asynchronous reset in mid-cycle
    @(posedge clk);
    #1.3;
    monitor_on = 1'b0;
    rst_n = 1'b0;
    #0.1;
    check_reset("(0.1 ns after an asynchronous reset in mid-cycle)");
    code = 6'd21;
    trim = 5'd7;
    repeat (2) begin
      @(negedge clk);
      check_reset("(reset held, code 21 on the inputs)");
    end
    rst_n = 1'b1;
    monitor_on = 1'b1;

    // step sequence, trim words changing every clock
    for (int n = 0; n < N_STEP; n++) begin
      seq_code[n] = step_codes[n];
      seq_trim[n] = trims[(n + 2) % 5];
    end
    run_sequence(N_STEP);

    $display("checked %0d code samples (64 codes x 5 trim words, then the %0d-code step sequence) against a latency of 2 clocks",
             N_MAIN + N_STEP, N_STEP);
    $display("failures = %0d", failures);
    $finish(0);
  end

  // watchdog
  initial begin
    #(PERIOD_NS * 1000);
    $display("FAIL: watchdog expired");
    $display("failures = %0d", failures + 1);
    $finish(0);
  end

endmodule
