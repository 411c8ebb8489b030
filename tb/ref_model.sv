//=============================================================================
// ref_model.sv  Reference decode of the phase code
//=============================================================================

`timescale 1ns / 1ps

package arivec_ref_pkg;

  localparam real RADIUS   = 31.0;
  localparam real STEP_DEG = 5.625;
  localparam real PI       = 3.14159265358979323846;

  // Built from the nearest-pair rule and never from the generated table, so that a table error
  // shows. The rule is symmetric in I and Q, which gives the odd quadrants' swap without
  // naming it. Returns {wi, wq, sel_i, sel_q}.
  function automatic logic [11:0] ref_decode(input int code);
    real a, x, y, d, best;
    int  bi, bq, q;
    logic si, sq;
    a = code * STEP_DEG * PI / 180.0;
    x = RADIUS * $cos(a);
    y = RADIUS * $sin(a);
    if (x < 0.0) x = -x;
    if (y < 0.0) y = -y;
    best = 1.0e9;
    bi = 0;
    bq = 0;
    for (int i = 0; i < 32; i++)
      for (int k = 0; k < 32; k++) begin
        d = (i - x) * (i - x) + (k - y) * (k - y);
        if (d < best) begin
          best = d;
          bi = i;
          bq = k;
        end
      end
    q  = (code >> 4) & 3;
    si = (q == 1) || (q == 2);
    sq = (q == 2) || (q == 3);
    return {bi[4:0], bq[4:0], si, sq};
  endfunction

  // angle of the signed vector, 0 to 360 deg
  function automatic real vec_angle_deg(input int wi, input int wq, input logic sel_i,
                                        input logic sel_q);
    real x, y, a;
    x = sel_i ? -wi : wi;
    y = sel_q ? -wq : wq;
    a = $atan2(y, x) * 180.0 / PI;
    if (a < 0.0) a = a + 360.0;
    return a;
  endfunction

  function automatic real vec_mag(input int wi, input int wq);
    return $sqrt(1.0 * wi * wi + 1.0 * wq * wq);
  endfunction

  // wrapped into (-180, 180]
  function automatic real wrap_deg(input real d);
    while (d > 180.0) d = d - 360.0;
    while (d <= -180.0) d = d + 360.0;
    return d;
  endfunction

endpackage
