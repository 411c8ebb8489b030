//=============================================================================
// arivec.va  Small-signal and compression model of the arivec macro
//=============================================================================

`include "disciplines.vams"

// the words, signs and trim bits arrive as voltages: a bit is 1 above vdd_logic / 2
`define BIT(pin) ((V(pin, vss) > 0.5 * V(vdd_logic, vss)) ? 1.0 : 0.0)

module arivec(rf_in_p, rf_in_n, vcm, rf_out_p, rf_out_n, iref, vdd, vdd_logic, vss,
              wi4, wi3, wi2, wi1, wi0, wq4, wq3, wq2, wq1, wq0, sel_i, sel_q,
              tq4, tq3, tq2, tq1, tq0);

    inout  rf_in_p, rf_in_n, vcm, rf_out_p, rf_out_n, iref, vdd, vdd_logic, vss;
    input  wi4, wi3, wi2, wi1, wi0, wq4, wq3, wq2, wq1, wq0, sel_i, sel_q;
    input  tq4, tq3, tq2, tq1, tq0;
    electrical rf_in_p, rf_in_n, vcm, rf_out_p, rf_out_n, iref, vdd, vdd_logic, vss;
    electrical wi4, wi3, wi2, wi1, wi0, wq4, wq3, wq2, wq1, wq0, sel_i, sel_q;
    electrical tq4, tq3, tq2, tq1, tq0;

    electrical cm, s0, s1, s2, s3, ip, in, qp, qn;     // PPF
    electrical base;                                    // DC level of the VGA bases
    electrical xi0, xi1, xi2, xi3, xi4;                 // bit poles, I paths
    electrical xq0, xq1, xq2, xq3, xq4;                 // bit poles, Q paths
    electrical sum_p, sum_n;                            // summing nodes
    electrical fp, fn, ef_p, ef_n;                      // follower pole and sources

    branch (vdd, sum_p)       load_p;
    branch (vdd, sum_n)       load_n;
    branch (ef_p, rf_out_p)   out_p;
    branch (ef_n, rf_out_n)   out_n;

    // The bench fits every parameter at its corner and writes them into the deck's model card;
    // the defaults are its fit at tt.

    // ---- PPF: each branch of circuits/ppf.spice on its own ---------------------------------
    parameter real r1_0    = 100.0      from (0:inf);    // stage 1 resistors
    parameter real r1_1    = 100.0      from (0:inf);
    parameter real r1_2    = 100.0      from (0:inf);
    parameter real r1_3    = 100.0      from (0:inf);
    parameter real c1_0    = 237.4e-15  from (0:inf);    // stage 1 capacitors
    parameter real c1_1    = 237.3e-15  from (0:inf);
    parameter real c1_2    = 237.4e-15  from (0:inf);
    parameter real c1_3    = 237.3e-15  from (0:inf);
    parameter real r2_0    = 199.8      from (0:inf);    // stage 2 resistors
    parameter real r2_1    = 199.8      from (0:inf);
    parameter real r2_2    = 199.8      from (0:inf);
    parameter real r2_3    = 199.8      from (0:inf);
    parameter real c2_0    = 68.14e-15  from (0:inf);    // stage 2 capacitors
    parameter real c2_1    = 68.14e-15  from (0:inf);
    parameter real c2_2    = 68.14e-15  from (0:inf);
    parameter real c2_3    = 68.14e-15  from (0:inf);
    parameter real rcm_p   = 976.6      from (0:inf);    // cm feed
    parameter real rcm_n   = 976.6      from (0:inf);
    parameter real cw_ip   = 5.946e-15  from [0:inf);    // wire load of each output
    parameter real cw_in   = 5.946e-15  from [0:inf);
    parameter real cw_qp   = 5.924e-15  from [0:inf);
    parameter real cw_qn   = 5.924e-15  from [0:inf);
    parameter real cp_inp  = 2.592e-15  from [0:inf);    // resistor bodies at each node
    parameter real cp_inn  = 2.592e-15  from [0:inf);
    parameter real cp_cm   = 5.295e-15  from [0:inf);
    parameter real cp_s0   = 2.472e-15  from [0:inf);
    parameter real cp_s1   = 2.465e-15  from [0:inf);
    parameter real cp_s2   = 2.472e-15  from [0:inf);
    parameter real cp_s3   = 2.465e-15  from [0:inf);

    // ---- VGA input, vcm and reference ------------------------------------------------------
    parameter real rin     = 3939.0     from (0:inf);    // one enabled and one idle base a node
    parameter real cin     = 65.95e-15  from [0:inf);
    parameter real vcm_dc  = 1.424;
    parameter real rvcm    = 580.0      from (0:inf);
    parameter real cvcm    = 2e-12      from [0:inf);
    parameter real vgs_ref = 1.57;                       // diode-connected PMOS on iref
    parameter real rref    = 700.0      from (0:inf);

    // ---- VGA: input pair and the five steering bits ----------------------------------------
    parameter real vlim    = 0.1475     from (0:inf);    // tanh limit of the input pair
    parameter real g0      = 893.9e-6   from [0:inf);    // bit transconductances, A/V
    parameter real g1      = 1.788e-3   from [0:inf);
    parameter real g2      = 3.575e-3   from [0:inf);
    parameter real g3      = 7.148e-3   from [0:inf);
    parameter real g4      = 14.3e-3    from [0:inf);
    parameter real tau0    = 2.749e-12  from [0:inf);    // bit poles
    parameter real tau1    = 2.748e-12  from [0:inf);
    parameter real tau2    = 2.748e-12  from [0:inf);
    parameter real tau3    = 2.746e-12  from [0:inf);
    parameter real tau4    = 2.746e-12  from [0:inf);
    parameter real gvga    = 819.8e-6   from [0:inf);    // output admittance of the core
    parameter real cvga    = 411.5e-15;                  // at no current, and its rise
    parameter real cunit   = 520.8e-18;                  // a unit of steered current

    // ---- trim cells: T units against the word's 31 -----------------------------------------
    parameter real t_ref   = 4.946;                      // I cells' T where g0..g4 were fitted
    parameter real tq_ped  = 1.321;                      // Q cells: pedestal and bit weights
    parameter real tq_b0   = 0.2434;
    parameter real tq_b1   = 0.4861;
    parameter real tq_b2   = 0.97;
    parameter real tq_b3   = 1.934;
    parameter real tq_b4   = 3.851;
    parameter real ti_ped  = 0.8133;                     // I cells, on the complement word
    parameter real ti_b0   = 0.2446;
    parameter real ti_b1   = 0.4885;
    parameter real ti_b2   = 0.9749;
    parameter real ti_b3   = 1.944;
    parameter real ti_b4   = 3.868;

    // ---- combiner and emitter followers ----------------------------------------------------
    parameter real rl      = 30.35      from (0:inf);    // rppd load
    parameter real ll      = 282.7e-12  from [0:inf);    // peaking inductor
    parameter real csum    = 44.73e-15  from [0:inf);    // summing node, less the core's
    parameter real aef     = 0.9304;                     // follower gain and delay
    parameter real tau_ef  = 1.546e-12  from [0:inf);
    parameter real vbe     = 0.8637;
    parameter real rout    = 6.389      from (0:inf);    // follower output
    parameter real lout    = 3.697e-12  from [0:inf);
    parameter real cout    = 0.0        from [0:inf);

    real wi_0, wi_1, wi_2, wi_3, wi_4, wq_0, wq_1, wq_2, wq_3, wq_4;
    real t_0, t_1, t_2, t_3, t_4;
    real sign_i, sign_q, t_q, t_i, share_i, share_q;
    real u_i, u_q, i_i, i_q, n_on, c_node;

    analog begin

        // ---- logic inputs ------------------------------------------------------------------
        wi_0 = `BIT(wi0);  wi_1 = `BIT(wi1);  wi_2 = `BIT(wi2);  wi_3 = `BIT(wi3);  wi_4 = `BIT(wi4);
        wq_0 = `BIT(wq0);  wq_1 = `BIT(wq1);  wq_2 = `BIT(wq2);  wq_3 = `BIT(wq3);  wq_4 = `BIT(wq4);
        t_0  = `BIT(tq0);  t_1  = `BIT(tq1);  t_2  = `BIT(tq2);  t_3  = `BIT(tq3);  t_4  = `BIT(tq4);
        sign_i = 1.0 - 2.0 * `BIT(sel_i);
        sign_q = 1.0 - 2.0 * `BIT(sel_q);

        // ---- PPF ---------------------------------------------------------------------------
        // Q leads I: ip = node 0, qn = node 1, in = node 2, qp = node 3
        I(rf_in_p, s0) <+ V(rf_in_p, s0) / r1_0;
        I(cm, s1)      <+ V(cm, s1) / r1_1;
        I(rf_in_n, s2) <+ V(rf_in_n, s2) / r1_2;
        I(cm, s3)      <+ V(cm, s3) / r1_3;
        I(cm, s0)      <+ c1_0 * ddt(V(cm, s0));
        I(rf_in_n, s1) <+ c1_1 * ddt(V(rf_in_n, s1));
        I(cm, s2)      <+ c1_2 * ddt(V(cm, s2));
        I(rf_in_p, s3) <+ c1_3 * ddt(V(rf_in_p, s3));

        I(s0, ip)      <+ V(s0, ip) / r2_0;
        I(s1, qn)      <+ V(s1, qn) / r2_1;
        I(s2, in)      <+ V(s2, in) / r2_2;
        I(s3, qp)      <+ V(s3, qp) / r2_3;
        I(s1, ip)      <+ c2_0 * ddt(V(s1, ip));
        I(s2, qn)      <+ c2_1 * ddt(V(s2, qn));
        I(s3, in)      <+ c2_2 * ddt(V(s3, in));
        I(s0, qp)      <+ c2_3 * ddt(V(s0, qp));

        I(rf_in_p, cm) <+ V(rf_in_p, cm) / rcm_p;
        I(rf_in_n, cm) <+ V(rf_in_n, cm) / rcm_n;

        // resistor bodies
        I(rf_in_p, vss) <+ cp_inp * ddt(V(rf_in_p, vss));
        I(rf_in_n, vss) <+ cp_inn * ddt(V(rf_in_n, vss));
        I(cm, vss)     <+ cp_cm * ddt(V(cm, vss));
        I(s0, vss)     <+ cp_s0 * ddt(V(s0, vss));
        I(s1, vss)     <+ cp_s1 * ddt(V(s1, vss));
        I(s2, vss)     <+ cp_s2 * ddt(V(s2, vss));
        I(s3, vss)     <+ cp_s3 * ddt(V(s3, vss));

        // wire loads and VGA inputs
        I(ip, vss)     <+ cw_ip * ddt(V(ip, vss));
        I(in, vss)     <+ cw_in * ddt(V(in, vss));
        I(qp, vss)     <+ cw_qp * ddt(V(qp, vss));
        I(qn, vss)     <+ cw_qn * ddt(V(qn, vss));
        I(ip, base)    <+ V(ip, base) / rin + cin * ddt(V(ip, base));
        I(in, base)    <+ V(in, base) / rin + cin * ddt(V(in, base));
        I(qp, base)    <+ V(qp, base) / rin + cin * ddt(V(qp, base));
        I(qn, base)    <+ V(qn, base) / rin + cin * ddt(V(qn, base));

        // ---- vcm and reference -------------------------------------------------------------
        V(base, vss)   <+ vcm_dc;
        I(vcm, base)   <+ V(vcm, base) / rvcm + cvcm * ddt(V(vcm, base));
        I(vdd, iref)   <+ (V(vdd, iref) - vgs_ref) / rref;

        // ---- input pairs -------------------------------------------------------------------
        u_i = vlim * tanh(V(ip, in) / vlim);
        u_q = vlim * tanh(V(qp, qn) / vlim);

        // ---- bit poles ---------------------------------------------------------------------
        // V(x) = u / (1 + s tau) on a node of 1 S
        I(xi0, vss) <+ V(xi0, vss) - u_i + tau0 * ddt(V(xi0, vss));
        I(xi1, vss) <+ V(xi1, vss) - u_i + tau1 * ddt(V(xi1, vss));
        I(xi2, vss) <+ V(xi2, vss) - u_i + tau2 * ddt(V(xi2, vss));
        I(xi3, vss) <+ V(xi3, vss) - u_i + tau3 * ddt(V(xi3, vss));
        I(xi4, vss) <+ V(xi4, vss) - u_i + tau4 * ddt(V(xi4, vss));
        I(xq0, vss) <+ V(xq0, vss) - u_q + tau0 * ddt(V(xq0, vss));
        I(xq1, vss) <+ V(xq1, vss) - u_q + tau1 * ddt(V(xq1, vss));
        I(xq2, vss) <+ V(xq2, vss) - u_q + tau2 * ddt(V(xq2, vss));
        I(xq3, vss) <+ V(xq3, vss) - u_q + tau3 * ddt(V(xq3, vss));
        I(xq4, vss) <+ V(xq4, vss) - u_q + tau4 * ddt(V(xq4, vss));

        // ---- trim --------------------------------------------------------------------------
        // A trim cell of T units beside the word's 31 leaves the path 31 / (31 + T) of its
        // current. The word sets the Q cells and its complement the I cells.
        t_q = tq_ped + tq_b0 * t_0 + tq_b1 * t_1 + tq_b2 * t_2 + tq_b3 * t_3 + tq_b4 * t_4;
        t_i = ti_ped + ti_b0 * (1.0 - t_0) + ti_b1 * (1.0 - t_1) + ti_b2 * (1.0 - t_2)
              + ti_b3 * (1.0 - t_3) + ti_b4 * (1.0 - t_4);
        share_i = (31.0 + t_ref) / (31.0 + t_i);
        share_q = (31.0 + t_ref) / (31.0 + t_q);

        // ---- steering ----------------------------------------------------------------------
        // sel high enables the crossed VGA of the pair, so its current is inverted
        i_i = sign_i * share_i * (wi_0 * g0 * V(xi0, vss) + wi_1 * g1 * V(xi1, vss)
              + wi_2 * g2 * V(xi2, vss) + wi_3 * g3 * V(xi3, vss) + wi_4 * g4 * V(xi4, vss));
        i_q = sign_q * share_q * (wq_0 * g0 * V(xq0, vss) + wq_1 * g1 * V(xq1, vss)
              + wq_2 * g2 * V(xq2, vss) + wq_3 * g3 * V(xq3, vss) + wq_4 * g4 * V(xq4, vss));
        I(sum_p, vss)  <+ i_i + i_q;
        I(sum_n, vss)  <+ -(i_i + i_q);

        // ---- summing nodes -----------------------------------------------------------------
        // The core's output capacitance grows with the current steered out: the conducting
        // devices' C_bc, and the summing nodes' lower DC level under more current.
        n_on = share_i * (wi_0 + 2.0 * wi_1 + 4.0 * wi_2 + 8.0 * wi_3 + 16.0 * wi_4)
                + share_q * (wq_0 + 2.0 * wq_1 + 4.0 * wq_2 + 8.0 * wq_3 + 16.0 * wq_4);
        c_node = cvga + cunit * n_on + csum;
        V(load_p)      <+ rl * I(load_p) + ll * ddt(I(load_p));
        V(load_n)      <+ rl * I(load_n) + ll * ddt(I(load_n));
        I(sum_p, vdd)  <+ gvga * V(sum_p, vdd);
        I(sum_n, vdd)  <+ gvga * V(sum_n, vdd);
        I(sum_p, vss)  <+ c_node * ddt(V(sum_p, vss));
        I(sum_n, vss)  <+ c_node * ddt(V(sum_n, vss));

        // ---- emitter followers -------------------------------------------------------------
        I(fp, vss)     <+ V(fp, vss) - aef * (V(sum_p, vss) - vbe) + tau_ef * ddt(V(fp, vss));
        I(fn, vss)     <+ V(fn, vss) - aef * (V(sum_n, vss) - vbe) + tau_ef * ddt(V(fn, vss));
        V(ef_p, vss)   <+ V(fp, vss);
        V(ef_n, vss)   <+ V(fn, vss);
        V(out_p)       <+ rout * I(out_p) + lout * ddt(I(out_p));
        V(out_n)       <+ rout * I(out_n) + lout * ddt(I(out_n));
        I(rf_out_p, vss) <+ cout * ddt(V(rf_out_p, vss));
        I(rf_out_n, vss) <+ cout * ddt(V(rf_out_n, vss));
    end
endmodule
