* logic_cosim_check: the logic in d_cosim with its output buffers, alone
*******************************************************************************
* logic_cosim_check.spice  Latency and levels of the co-simulated logic
*******************************************************************************
* Not a sign-off bench: scripts/build_logic.sh --check runs it in build/logic/cosim_check/.
* There a link named $root points at the project root, standing in for the sign-off tool's
* $ROOT, which ngspice reads in lower case when it is not replaced.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../parts/logic.spice

.param vdd_logic=1.2
.temp 27
.option seed=1

Vdd vdd_logic 0 {vdd_logic}

* Clock: 200 MHz through 50 ohm, 50 ps edges; rising edges at 2.5 ns + k x 5 ns.
Vclk clk_src 0 PULSE(0 {vdd_logic} 2.5n 50p 50p 2.45n 5n)
Rclk clk_src clk 50

* Reset: low for the first nanosecond, released 1.5 ns before the first rising edge.
Vrst rst_src 0 PWL(0 0 1n 0 1.05n {vdd_logic})
Rrst rst_src rst_n 50

* Codes 0, 36, 8, 44, 16, 52, 24, 60, 32, 4, 40, 12, 48, 20, 56, 28, one per 5 ns, changing at
* k x 5 ns (the clock's falling edges), so code k is taken by the rising edge at 2.5 + 5k ns
* (edge k) and is on the outputs after edge k+1. Code 28 stays on the inputs after 80 ns.
* Bit by bit (code5 .. code0):
*   k     0  1  2  3  4  5  6  7  8  9 10 11 12 13 14 15
*   code  0 36  8 44 16 52 24 60 32  4 40 12 48 20 56 28
*   b5    0  1  0  1  0  1  0  1  1  0  1  0  1  0  1  0
*   b4    0  0  0  0  1  1  1  1  0  0  0  0  1  1  1  1
*   b3    0  0  1  1  0  0  1  1  0  0  1  1  0  0  1  1
*   b2    0  1  0  1  0  1  0  1  0  1  0  1  0  1  0  1
*   b1, b0 always 0
.param h={vdd_logic}
Vc5 c5_src 0 PWL(0 0 5n 0 5.05n {h} 10n {h} 10.05n 0 15n 0 15.05n {h} 20n {h} 20.05n 0
+ 25n 0 25.05n {h} 30n {h} 30.05n 0 35n 0 35.05n {h} 45n {h} 45.05n 0 50n 0 50.05n {h}
+ 55n {h} 55.05n 0 60n 0 60.05n {h} 65n {h} 65.05n 0 70n 0 70.05n {h} 75n {h} 75.05n 0)
Vc4 c4_src 0 PWL(0 0 20n 0 20.05n {h} 40n {h} 40.05n 0 60n 0 60.05n {h})
Vc3 c3_src 0 PWL(0 0 10n 0 10.05n {h} 20n {h} 20.05n 0 30n 0 30.05n {h} 40n {h} 40.05n 0
+ 50n 0 50.05n {h} 60n {h} 60.05n 0 70n 0 70.05n {h})
Vc2 c2_src 0 PWL(0 0 5n 0 5.05n {h} 10n {h} 10.05n 0 15n 0 15.05n {h} 20n {h} 20.05n 0
+ 25n 0 25.05n {h} 30n {h} 30.05n 0 35n 0 35.05n {h} 40n {h} 40.05n 0 45n 0 45.05n {h}
+ 50n {h} 50.05n 0 55n 0 55.05n {h} 60n {h} 60.05n 0 65n 0 65.05n {h} 70n {h} 70.05n 0
+ 75n 0 75.05n {h})
Rc5 c5_src code5 50
Rc4 c4_src code4 50
Rc3 c3_src code3 50
Rc2 c2_src code2 50
Rc1 code1 0 50
Rc0 code0 0 50

* Trim word 17 (10001), held: the 0 dB code, equal to the reset value.
Vt4 t4_src 0 {vdd_logic}
Rt4 t4_src trim4 50
Rt3 trim3 0 50
Rt2 trim2 0 50
Rt1 trim1 0 50
Vt0 t0_src 0 {vdd_logic}
Rt0 t0_src trim0 50

Xlogic clk rst_n code5 code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0
+ vdd_logic 0 wi4 wi3 wi2 wi1 wi0 wq4 wq3 wq2 wq1 wq0 sel_i sel_q tq4 tq3 tq2 tq1 tq0
+ arivec_logic

* Loads: a level-shifter input and its wire, about 20 fF on each output.
Cwi4 wi4 0 20f
Cwi3 wi3 0 20f
Cwi2 wi2 0 20f
Cwi1 wi1 0 20f
Cwi0 wi0 0 20f
Cwq4 wq4 0 20f
Cwq3 wq3 0 20f
Cwq2 wq2 0 20f
Cwq1 wq1 0 20f
Cwq0 wq0 0 20f
Csi sel_i 0 20f
Csq sel_q 0 20f
Ctq4 tq4 0 20f
Ctq3 tq3 0 20f
Ctq2 tq2 0 20f
Ctq1 tq1 0 20f
Ctq0 tq0 0 20f

.option method=gear reltol=1e-4
.tran 10p 100n

.control
set num_threads=1
save clk code5 code4 code3 code2 code1 code0 wi4 wi3 wi2 wi1 wi0 wq4 wq3 wq2 wq1 wq0
+ sel_i sel_q tq4 tq3 tq2 tq1 tq0 vdd#branch
run
let th = 0.6
let cin = (v(code5) gt th)*32 + (v(code4) gt th)*16 + (v(code3) gt th)*8 + (v(code2) gt th)*4 + (v(code1) gt th)*2 + (v(code0) gt th)
let wiw = (v(wi4) gt th)*16 + (v(wi3) gt th)*8 + (v(wi2) gt th)*4 + (v(wi1) gt th)*2 + (v(wi0) gt th)
let wqw = (v(wq4) gt th)*16 + (v(wq3) gt th)*8 + (v(wq2) gt th)*4 + (v(wq1) gt th)*2 + (v(wq0) gt th)
let tqw = (v(tq4) gt th)*16 + (v(tq3) gt th)*8 + (v(tq2) gt th)*4 + (v(tq1) gt th)*2 + (v(tq0) gt th)
let siw = v(sel_i) gt th
let sqw = v(sel_q) gt th
echo "period  edge_ns  code_at_edge  |  wi  wq  sel_i sel_q  tq   (outputs at the end of the period)"
let p = 0
while p < 18
  let te = 2.5e-9 + 5e-9 * p
  let tc = te - 0.1e-9
  let tend = te + 4.8e-9
  meas tran m_cin find cin at=$&tc
  meas tran m_wi find wiw at=$&tend
  meas tran m_wq find wqw at=$&tend
  meas tran m_si find siw at=$&tend
  meas tran m_sq find sqw at=$&tend
  meas tran m_tq find tqw at=$&tend
  let ens = te * 1e9
  echo "$&p  $&ens  $&m_cin  |  $&m_wi  $&m_wq  $&m_si  $&m_sq  $&m_tq"
  let p = p + 1
end
* Clock (50 %) to buffered output (50 %). sel_i first rises for code 36 (taken at edge 1,
* 7.5 ns; out after edge 2, 12.5 ns: the clock's third rise); wi4 first falls for code 44
* (taken at edge 3, 17.5 ns; out after edge 4, 22.5 ns: the clock's fifth rise).
meas tran d_si_rise trig v(clk) val=0.6 rise=3 targ v(sel_i) val=0.6 rise=1
meas tran d_wi4_fall trig v(clk) val=0.6 rise=5 targ v(wi4) val=0.6 fall=1
* Output levels over a settled nanosecond: sel_i is high in period 2 (code 36), low in period 3.
meas tran hi_si min v(sel_i) from=16n to=17n
meas tran lo_si max v(sel_i) from=21n to=22n
* Supply current of the 17 buffers (the d_cosim model draws none), mean over the sequence.
meas tran i_vdd_logic avg vdd#branch from=10n to=90n
let d_si_ps = d_si_rise * 1e12
let d_wi4_ps = d_wi4_fall * 1e12
echo "clk_to_sel_i_rise_ps = $&d_si_ps"
echo "clk_to_wi4_fall_ps = $&d_wi4_ps"
echo "sel_i_high_min_v = $&hi_si"
echo "sel_i_low_max_v = $&lo_si"
echo "i_vdd_logic_a = $&i_vdd_logic"
.endc
.end
