//=============================================================================
// reset_tb.sv  Reset testbench of arivec_ctrl
//=============================================================================

`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD_NS = 5.0;
  localparam real SAMPLE_NS = 0.25;
  localparam int  N_PRINT   = 40;

  //---- design ---------------------------------------------------------------

  logic       clk    = 1'b0;
  logic       clk_on = 1'b0;
  logic       rst_n  = 1'b1;
  logic [5:0] code   = 6'bx;
  logic [4:0] trim   = 5'bx;
  wire  [4:0] wi, wq, tq;
  wire        sel_i, sel_q;

  arivec_ctrl dut (
    .clk(clk), .rst_n(rst_n), .code(code), .trim(trim),
    .wi(wi), .wq(wq), .sel_i(sel_i), .sel_q(sel_q), .tq(tq)
  );

  // A stopped clock keeps its level.
  always #(PERIOD_NS / 2.0) if (clk_on) clk = ~clk;

  //---- monitor --------------------------------------------------------------

  int unknown_outputs = 0;
  int reset_errors    = 0;
  int trim_errors     = 0;
  int samples         = 0;
  int printed         = 0;
  bit armed           = 1'b0;
  int edges_released  = 0;
  string phase        = "";

  wire [16:0] outputs = {wi, wq, sel_i, sel_q, tq};

  task automatic note(input string what);
    if (printed < N_PRINT)
      $display("FAIL t=%0.3f ns (%s): %s", $realtime, phase, what);
    else if (printed == N_PRINT)
      $display("(further failures counted, not printed)");
    printed++;
  endtask

  // Released outputs keep the reset state until the second rising edge, which brings the first
  // code taken by the input rank.
  always @(negedge rst_n) edges_released = 0;
  always @(posedge clk) if (rst_n === 1'b1) edges_released++;

  // Past the reset state, tq shows the trim word taken two edges before, which also shows that
  // the netlist under test is clocked at all.
  logic [4:0] trim_taken[2];
  always @(posedge clk) begin
    trim_taken[1] = trim_taken[0];
    trim_taken[0] = trim;
  end

  function automatic bit expect_reset();
    return rst_n !== 1'b1 || edges_released < 2;
  endfunction

  // Samples fall between clock edges, on a grid of their own.
  initial begin
    #(SAMPLE_NS / 2.0);
    forever begin
      if (armed) begin
        int n;
        samples++;
        n = 0;
        foreach (outputs[i])
          if (outputs[i] === 1'bx || outputs[i] === 1'bz) n++;
        unknown_outputs += n;
        if (n > 0)
          note($sformatf("%0d unknown output bits: wi=%b wq=%b sel_i=%b sel_q=%b tq=%b",
                         n, wi, wq, sel_i, sel_q, tq));
        else if (expect_reset() && !(wi == 5'd31 && wq == 5'd0 && !sel_i && !sel_q &&
                                     tq == 5'd17)) begin
          reset_errors++;
          note($sformatf("reset state expected, wi=%0d wq=%0d sel_i=%0d sel_q=%0d tq=%0d",
                         wi, wq, sel_i, sel_q, tq));
        end else if (!expect_reset() && tq !== trim_taken[1]) begin
          trim_errors++;
          note($sformatf("tq=%0d, trim word taken two edges before %0d", tq, trim_taken[1]));
        end
      end
      #(SAMPLE_NS);
    end
  end

  //---- stimulus -------------------------------------------------------------

  task automatic unknown_inputs();
    code = 6'bx;
    trim = 5'bx;
  endtask

  // The controller presents a code 1 ns ahead of the rising edge that takes it.
  task automatic run_codes(input int n, input int first);
    for (int k = 0; k < n; k++) begin
      @(posedge clk);
      #(PERIOD_NS - 1.0);
      code = 6'((first + 23 * (k + 1)) % 64);
      trim = 5'((first + 7 * (k + 1)) % 32);
    end
  endtask

  initial begin
    // power-up, clock stopped low
    phase = "reset, clock stopped low";
    #3.1;
    rst_n = 1'b0;
    #0.01;
    armed = 1'b1;
    #10.0;

    // clock starts under reset
    phase = "reset held, clock running";
    clk_on = 1'b1;
    #(4 * PERIOD_NS);

    // release on a falling edge, inputs valid before the next rising edge
    phase = "release, clock running";
    @(negedge clk);
    rst_n = 1'b1;
    #(PERIOD_NS / 2.0 - 1.0);
    code = 6'd37;
    trim = 5'd3;
    run_codes(6, 37);

    // asynchronous assert in mid-cycle
    phase = "reset in mid-cycle, clock running";
    @(posedge clk);
    #1.3;
    rst_n = 1'b0;
    unknown_inputs();
    #(3 * PERIOD_NS);
    @(negedge clk);
    rst_n = 1'b1;
    #(PERIOD_NS / 2.0 - 1.0);
    code = 6'd21;
    trim = 5'd30;
    run_codes(4, 21);

    // assert on a rising edge
    phase = "reset on a rising edge";
    @(posedge clk);
    rst_n = 1'b0;
    unknown_inputs();
    #(3 * PERIOD_NS);

    // release with the clock stopped low, then restart it
    phase = "release, clock stopped low";
    @(negedge clk);
    clk_on = 1'b0;
    #1.0;
    rst_n = 1'b1;
    #7.0;
    code = 6'd50;
    trim = 5'd17;
    #1.0;
    clk_on = 1'b1;
    run_codes(4, 50);

    // assert with the clock stopped high, release while it is stopped
    phase = "reset, clock stopped high";
    @(posedge clk);
    clk_on = 1'b0;
    #0.7;
    rst_n = 1'b0;
    unknown_inputs();
    #8.0;
    rst_n = 1'b1;
    #4.0;
    code = 6'd9;
    trim = 5'd31;
    #1.0;
    clk_on = 1'b1;
    run_codes(4, 9);

    phase = "end";
    #(2 * PERIOD_NS);
    armed = 1'b0;
    $display("checked %0d samples every %0.2f ns from the first reset assertion", samples,
             SAMPLE_NS);
    $display("reset_errors = %0d", reset_errors);
    $display("trim_errors = %0d", trim_errors);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

  // watchdog
  initial begin
    #(PERIOD_NS * 200);
    $display("FAIL: watchdog expired");
    $finish(0);
  end

endmodule
