*******************************************************************************
* logic.spice  Phase-code logic in d_cosim with real output buffers
*******************************************************************************
* The outputs leave through the kit's sg13g2_buf_2 at transistor level on vdd_logic, so a
* ripple on that supply reaches the level shifters by its real path. Needs
* build/logic/arivec_ctrl_cosim.vvp and the corner's parameter vdd_logic.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt arivec_logic clk rst_n code5 code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0
+ vdd_logic vss wi4 wi3 wi2 wi1 wi0 wq4 wq3 wq2 wq1 wq0 sel_i sel_q tq4 tq3 tq2 tq1 tq0

*---- input pins --------------------------------------------------------------
* One threshold at half the supply. clk and data share the 1 ps bridge delay, so the bench's
* setup and hold are kept.
Ain [%vd(clk vss) %vd(rst_n vss) %vd(code5 vss) %vd(code4 vss) %vd(code3 vss) %vd(code2 vss)
+    %vd(code1 vss) %vd(code0 vss) %vd(trim4 vss) %vd(trim3 vss) %vd(trim2 vss) %vd(trim1 vss)
+    %vd(trim0 vss)]
+   [d_clk d_rst_n d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_t4 d_t3 d_t2 d_t1 d_t0] arivec_pin_in
.model arivec_pin_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p

*---- logic -------------------------------------------------------------------
* One input and one output vector, since vlnggen reorders ports. The 200 ps delay is the
* output rank's CLK->Q at typical.
Alogic [d_clk d_rst_n d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_t4 d_t3 d_t2 d_t1 d_t0]
+      [d_wi4 d_wi3 d_wi2 d_wi1 d_wi0 d_wq4 d_wq3 d_wq2 d_wq1 d_wq0 d_si d_sq
+       d_tq4 d_tq3 d_tq2 d_tq1 d_tq0] arivec_ctrl_cosim
.model arivec_ctrl_cosim d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/logic/arivec_ctrl_cosim.vvp"] delay=200p

*---- flip-flop outputs --------------------------------------------------------
* 50 ps edges in place of XSPICE's default 1 ns
Aout [d_wi4 d_wi3 d_wi2 d_wi1 d_wi0 d_wq4 d_wq3 d_wq2 d_wq1 d_wq0 d_si d_sq
+     d_tq4 d_tq3 d_tq2 d_tq1 d_tq0]
+    [n_wi4 n_wi3 n_wi2 n_wi1 n_wi0 n_wq4 n_wq3 n_wq2 n_wq1 n_wq0 n_si n_sq
+     n_tq4 n_tq3 n_tq2 n_tq1 n_tq0] arivec_ff_out
.model arivec_ff_out dac_bridge out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2}
+ t_rise=50p t_fall=50p

*---- output buffers ----------------------------------------------------------
* sg13g2_buf_2 as in the routed block; each drives a level-shifter input of 81 fF at tt
Xb_wi4 wi4   n_wi4 vdd_logic vss sg13g2_buf_2
Xb_wi3 wi3   n_wi3 vdd_logic vss sg13g2_buf_2
Xb_wi2 wi2   n_wi2 vdd_logic vss sg13g2_buf_2
Xb_wi1 wi1   n_wi1 vdd_logic vss sg13g2_buf_2
Xb_wi0 wi0   n_wi0 vdd_logic vss sg13g2_buf_2
Xb_wq4 wq4   n_wq4 vdd_logic vss sg13g2_buf_2
Xb_wq3 wq3   n_wq3 vdd_logic vss sg13g2_buf_2
Xb_wq2 wq2   n_wq2 vdd_logic vss sg13g2_buf_2
Xb_wq1 wq1   n_wq1 vdd_logic vss sg13g2_buf_2
Xb_wq0 wq0   n_wq0 vdd_logic vss sg13g2_buf_2
Xb_si  sel_i n_si  vdd_logic vss sg13g2_buf_2
Xb_sq  sel_q n_sq  vdd_logic vss sg13g2_buf_2
Xb_tq4 tq4   n_tq4 vdd_logic vss sg13g2_buf_2
Xb_tq3 tq3   n_tq3 vdd_logic vss sg13g2_buf_2
Xb_tq2 tq2   n_tq2 vdd_logic vss sg13g2_buf_2
Xb_tq1 tq1   n_tq1 vdd_logic vss sg13g2_buf_2
Xb_tq0 tq0   n_tq0 vdd_logic vss sg13g2_buf_2
.ends arivec_logic
