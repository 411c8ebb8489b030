*******************************************************************************
* arivec.spice  Analog top of the phase shifter macro
*******************************************************************************
* The logic enters through its 17 outputs at 1.2 V levels. sel_i and sel_q high select I- and
* Q-; a higher trim word lowers the Q gain and raises the I gain, with 17 the 0 dB code.
.subckt arivec rf_in_p rf_in_n vcm rf_out_p rf_out_n iref vdd vdd_logic vss
+ wi4 wi3 wi2 wi1 wi0 wq4 wq3 wq2 wq1 wq0 sel_i sel_q tq4 tq3 tq2 tq1 tq0

*---- blocks ------------------------------------------------------------------
XPPF rf_in_p rf_in_n ip in qp qn vss ppf

XCORE ip in qp qn outp outn vdd vss tail_i tail_q sel_ih sel_ib sel_qh sel_qb
+ bon_i4 bon_i3 bon_i2 bon_i1 bon_i0 boff_i4 boff_i3 boff_i2 boff_i1 boff_i0
+ bon_q4 bon_q3 bon_q2 bon_q1 bon_q0 boff_q4 boff_q3 boff_q2 boff_q1 boff_q0
+ btrim_i btrim_q vga_core

XCOMB outp outn rf_out_p rf_out_n vdd vss ibias_ef vcas combiner

XBIAS iref vdd vss vcm tail_i tail_q ibias_ef vcas vhi vlo
+ th4 th3 th2 th1 th0 thb4 thb3 thb2 thb1 thb0 btrim_i btrim_q bias

*---- level shifters ----------------------------------------------------------
XLSI4 wi4 vdd_logic vdd vss yi4 ybi4 level_shifter
XLSI3 wi3 vdd_logic vdd vss yi3 ybi3 level_shifter
XLSI2 wi2 vdd_logic vdd vss yi2 ybi2 level_shifter
XLSI1 wi1 vdd_logic vdd vss yi1 ybi1 level_shifter
XLSI0 wi0 vdd_logic vdd vss yi0 ybi0 level_shifter
XLSQ4 wq4 vdd_logic vdd vss yq4 ybq4 level_shifter
XLSQ3 wq3 vdd_logic vdd vss yq3 ybq3 level_shifter
XLSQ2 wq2 vdd_logic vdd vss yq2 ybq2 level_shifter
XLSQ1 wq1 vdd_logic vdd vss yq1 ybq1 level_shifter
XLSQ0 wq0 vdd_logic vdd vss yq0 ybq0 level_shifter
XLSSI sel_i vdd_logic vdd vss sel_ih sel_ib level_shifter
XLSSQ sel_q vdd_logic vdd vss sel_qh sel_qb level_shifter
XLST4 tq4 vdd_logic vdd vss th4 thb4 level_shifter
XLST3 tq3 vdd_logic vdd vss th3 thb3 level_shifter
XLST2 tq2 vdd_logic vdd vss th2 thb2 level_shifter
XLST1 tq1 vdd_logic vdd vss th1 thb1 level_shifter
XLST0 tq0 vdd_logic vdd vss th0 thb0 level_shifter

*---- base drivers ------------------------------------------------------------
* out lines follow the bit, dump lines its complement
XBONI4 yi4 ybi4 vhi vlo vss bon_i4 base_driver wt=16
XBONI3 yi3 ybi3 vhi vlo vss bon_i3 base_driver wt=8
XBONI2 yi2 ybi2 vhi vlo vss bon_i2 base_driver wt=4
XBONI1 yi1 ybi1 vhi vlo vss bon_i1 base_driver wt=2
XBONI0 yi0 ybi0 vhi vlo vss bon_i0 base_driver wt=1
XBOFI4 ybi4 yi4 vhi vlo vss boff_i4 base_driver wt=16
XBOFI3 ybi3 yi3 vhi vlo vss boff_i3 base_driver wt=8
XBOFI2 ybi2 yi2 vhi vlo vss boff_i2 base_driver wt=4
XBOFI1 ybi1 yi1 vhi vlo vss boff_i1 base_driver wt=2
XBOFI0 ybi0 yi0 vhi vlo vss boff_i0 base_driver wt=1
XBONQ4 yq4 ybq4 vhi vlo vss bon_q4 base_driver wt=16
XBONQ3 yq3 ybq3 vhi vlo vss bon_q3 base_driver wt=8
XBONQ2 yq2 ybq2 vhi vlo vss bon_q2 base_driver wt=4
XBONQ1 yq1 ybq1 vhi vlo vss bon_q1 base_driver wt=2
XBONQ0 yq0 ybq0 vhi vlo vss bon_q0 base_driver wt=1
XBOFQ4 ybq4 yq4 vhi vlo vss boff_q4 base_driver wt=16
XBOFQ3 ybq3 yq3 vhi vlo vss boff_q3 base_driver wt=8
XBOFQ2 ybq2 yq2 vhi vlo vss boff_q2 base_driver wt=4
XBOFQ1 ybq1 yq1 vhi vlo vss boff_q1 base_driver wt=2
XBOFQ0 ybq0 yq0 vhi vlo vss boff_q0 base_driver wt=1

*---- estimated wire loads ----------------------------------------------------
* Base drivers stand along the core's right edge, where its base-line bus ends: 30 um of Metal3
* a line outside the core. The run across the core is in its extraction.
XCWB0   bon_i4   vss  cparasitic  c=5f
XCWB1   bon_i3   vss  cparasitic  c=5f
XCWB2   bon_i2   vss  cparasitic  c=5f
XCWB3   bon_i1   vss  cparasitic  c=5f
XCWB4   bon_i0   vss  cparasitic  c=5f
XCWB5   boff_i4  vss  cparasitic  c=5f
XCWB6   boff_i3  vss  cparasitic  c=5f
XCWB7   boff_i2  vss  cparasitic  c=5f
XCWB8   boff_i1  vss  cparasitic  c=5f
XCWB9   boff_i0  vss  cparasitic  c=5f
XCWB10  bon_q4   vss  cparasitic  c=5f
XCWB11  bon_q3   vss  cparasitic  c=5f
XCWB12  bon_q2   vss  cparasitic  c=5f
XCWB13  bon_q1   vss  cparasitic  c=5f
XCWB14  bon_q0   vss  cparasitic  c=5f
XCWB15  boff_q4  vss  cparasitic  c=5f
XCWB16  boff_q3  vss  cparasitic  c=5f
XCWB17  boff_q2  vss  cparasitic  c=5f
XCWB18  boff_q1  vss  cparasitic  c=5f
XCWB19  boff_q0  vss  cparasitic  c=5f
* tail-switch gate lines, 50 um to the core's left edge
XCWS0   sel_ih   vss  cparasitic  c=5f
XCWS1   sel_ib   vss  cparasitic  c=5f
XCWS2   sel_qh   vss  cparasitic  c=5f
XCWS3   sel_qb   vss  cparasitic  c=5f
.ends arivec
