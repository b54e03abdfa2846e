* supplies come first: past its hundredth port, ngspice reads a port named as a parameter (vdd) as that parameter
.subckt rx_slice vdd vss padp padn ck0 ck1 ck2 ck3 rst cal b0 b1 b2
+ c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c0_6 c0_7 c0_8
+ c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c1_7 c1_8
+ c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 c2_7 c2_8
+ c3_0 c3_1 c3_2 c3_3 c3_4 c3_5 c3_6 c3_7 c3_8
+ c4_0 c4_1 c4_2 c4_3 c4_4 c4_5 c4_6 c4_7 c4_8
+ c5_0 c5_1 c5_2 c5_3 c5_4 c5_5 c5_6 c5_7 c5_8
+ c6_0 c6_1 c6_2 c6_3 c6_4 c6_5 c6_6 c6_7 c6_8
+ c7_0 c7_1 c7_2 c7_3 c7_4 c7_5 c7_6 c7_7 c7_8
+ c8_0 c8_1 c8_2 c8_3 c8_4 c8_5 c8_6 c8_7 c8_8
+ c9_0 c9_1 c9_2 c9_3 c9_4 c9_5 c9_6 c9_7 c9_8
+ c10_0 c10_1 c10_2 c10_3 c10_4 c10_5 c10_6 c10_7 c10_8
+ c11_0 c11_1 c11_2 c11_3 c11_4 c11_5 c11_6 c11_7 c11_8
+ d2g0 d2g1 d2g2 d2g3 d2g4 d2g5 d2g6 d2g7 d2g8 d2g9 d2g10 d2g11
+ d2g12 d2g13 d2g14 d2g15 d2g16 d2g17 d2g18 d2g19 d2g20 d2g21 d2g22 d2g23
+ ck1g trun tcal trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 tcmp h0 h1 h2 h3 h4 h5
+ s0_dvt_in_p=0 s0_dvt_in_n=0 s0_dvt_th_p=0 s0_dvt_th_n=0 s0_dvt_ln_p=0 s0_dvt_ln_n=0 s0_dvt_lp_p=0 s0_dvt_lp_n=0
+ s0_dvt_tp0=0 s0_dvt_tn0=0 s0_dvt_tp1=0 s0_dvt_tn1=0 s0_dvt_tp2=0 s0_dvt_tn2=0 s0_dvt_tail0_0=0 s0_dvt_tail0_1=0 s0_dvt_tail0_2=0 s0_dvt_tail0_3=0 s0_dvt_tail1_0=0 s0_dvt_tail1_1=0 s0_dvt_tail1_2=0 s0_dvt_tail1_3=0 s0_dvt_tail2_0=0 s0_dvt_tail2_1=0 s0_dvt_tail2_2=0 s0_dvt_tail2_3=0
+ s1_dvt_in_p=0 s1_dvt_in_n=0 s1_dvt_th_p=0 s1_dvt_th_n=0 s1_dvt_ln_p=0 s1_dvt_ln_n=0 s1_dvt_lp_p=0 s1_dvt_lp_n=0
+ s1_dvt_tp0=0 s1_dvt_tn0=0 s1_dvt_tp1=0 s1_dvt_tn1=0 s1_dvt_tp2=0 s1_dvt_tn2=0 s1_dvt_tail0_0=0 s1_dvt_tail0_1=0 s1_dvt_tail0_2=0 s1_dvt_tail0_3=0 s1_dvt_tail1_0=0 s1_dvt_tail1_1=0 s1_dvt_tail1_2=0 s1_dvt_tail1_3=0 s1_dvt_tail2_0=0 s1_dvt_tail2_1=0 s1_dvt_tail2_2=0 s1_dvt_tail2_3=0
+ s2_dvt_in_p=0 s2_dvt_in_n=0 s2_dvt_th_p=0 s2_dvt_th_n=0 s2_dvt_ln_p=0 s2_dvt_ln_n=0 s2_dvt_lp_p=0 s2_dvt_lp_n=0
+ s2_dvt_tp0=0 s2_dvt_tn0=0 s2_dvt_tp1=0 s2_dvt_tn1=0 s2_dvt_tp2=0 s2_dvt_tn2=0 s2_dvt_tail0_0=0 s2_dvt_tail0_1=0 s2_dvt_tail0_2=0 s2_dvt_tail0_3=0 s2_dvt_tail1_0=0 s2_dvt_tail1_1=0 s2_dvt_tail1_2=0 s2_dvt_tail1_3=0 s2_dvt_tail2_0=0 s2_dvt_tail2_1=0 s2_dvt_tail2_2=0 s2_dvt_tail2_3=0
+ s3_dvt_in_p=0 s3_dvt_in_n=0 s3_dvt_th_p=0 s3_dvt_th_n=0 s3_dvt_ln_p=0 s3_dvt_ln_n=0 s3_dvt_lp_p=0 s3_dvt_lp_n=0
+ s3_dvt_tp0=0 s3_dvt_tn0=0 s3_dvt_tp1=0 s3_dvt_tn1=0 s3_dvt_tp2=0 s3_dvt_tn2=0 s3_dvt_tail0_0=0 s3_dvt_tail0_1=0 s3_dvt_tail0_2=0 s3_dvt_tail0_3=0 s3_dvt_tail1_0=0 s3_dvt_tail1_1=0 s3_dvt_tail1_2=0 s3_dvt_tail1_3=0 s3_dvt_tail2_0=0 s3_dvt_tail2_1=0 s3_dvt_tail2_2=0 s3_dvt_tail2_3=0
+ s4_dvt_in_p=0 s4_dvt_in_n=0 s4_dvt_th_p=0 s4_dvt_th_n=0 s4_dvt_ln_p=0 s4_dvt_ln_n=0 s4_dvt_lp_p=0 s4_dvt_lp_n=0
+ s4_dvt_tp0=0 s4_dvt_tn0=0 s4_dvt_tp1=0 s4_dvt_tn1=0 s4_dvt_tp2=0 s4_dvt_tn2=0 s4_dvt_tail0_0=0 s4_dvt_tail0_1=0 s4_dvt_tail0_2=0 s4_dvt_tail0_3=0 s4_dvt_tail1_0=0 s4_dvt_tail1_1=0 s4_dvt_tail1_2=0 s4_dvt_tail1_3=0 s4_dvt_tail2_0=0 s4_dvt_tail2_1=0 s4_dvt_tail2_2=0 s4_dvt_tail2_3=0
+ s5_dvt_in_p=0 s5_dvt_in_n=0 s5_dvt_th_p=0 s5_dvt_th_n=0 s5_dvt_ln_p=0 s5_dvt_ln_n=0 s5_dvt_lp_p=0 s5_dvt_lp_n=0
+ s5_dvt_tp0=0 s5_dvt_tn0=0 s5_dvt_tp1=0 s5_dvt_tn1=0 s5_dvt_tp2=0 s5_dvt_tn2=0 s5_dvt_tail0_0=0 s5_dvt_tail0_1=0 s5_dvt_tail0_2=0 s5_dvt_tail0_3=0 s5_dvt_tail1_0=0 s5_dvt_tail1_1=0 s5_dvt_tail1_2=0 s5_dvt_tail1_3=0 s5_dvt_tail2_0=0 s5_dvt_tail2_1=0 s5_dvt_tail2_2=0 s5_dvt_tail2_3=0
+ s6_dvt_in_p=0 s6_dvt_in_n=0 s6_dvt_th_p=0 s6_dvt_th_n=0 s6_dvt_ln_p=0 s6_dvt_ln_n=0 s6_dvt_lp_p=0 s6_dvt_lp_n=0
+ s6_dvt_tp0=0 s6_dvt_tn0=0 s6_dvt_tp1=0 s6_dvt_tn1=0 s6_dvt_tp2=0 s6_dvt_tn2=0 s6_dvt_tail0_0=0 s6_dvt_tail0_1=0 s6_dvt_tail0_2=0 s6_dvt_tail0_3=0 s6_dvt_tail1_0=0 s6_dvt_tail1_1=0 s6_dvt_tail1_2=0 s6_dvt_tail1_3=0 s6_dvt_tail2_0=0 s6_dvt_tail2_1=0 s6_dvt_tail2_2=0 s6_dvt_tail2_3=0
+ s7_dvt_in_p=0 s7_dvt_in_n=0 s7_dvt_th_p=0 s7_dvt_th_n=0 s7_dvt_ln_p=0 s7_dvt_ln_n=0 s7_dvt_lp_p=0 s7_dvt_lp_n=0
+ s7_dvt_tp0=0 s7_dvt_tn0=0 s7_dvt_tp1=0 s7_dvt_tn1=0 s7_dvt_tp2=0 s7_dvt_tn2=0 s7_dvt_tail0_0=0 s7_dvt_tail0_1=0 s7_dvt_tail0_2=0 s7_dvt_tail0_3=0 s7_dvt_tail1_0=0 s7_dvt_tail1_1=0 s7_dvt_tail1_2=0 s7_dvt_tail1_3=0 s7_dvt_tail2_0=0 s7_dvt_tail2_1=0 s7_dvt_tail2_2=0 s7_dvt_tail2_3=0
+ s8_dvt_in_p=0 s8_dvt_in_n=0 s8_dvt_th_p=0 s8_dvt_th_n=0 s8_dvt_ln_p=0 s8_dvt_ln_n=0 s8_dvt_lp_p=0 s8_dvt_lp_n=0
+ s8_dvt_tp0=0 s8_dvt_tn0=0 s8_dvt_tp1=0 s8_dvt_tn1=0 s8_dvt_tp2=0 s8_dvt_tn2=0 s8_dvt_tail0_0=0 s8_dvt_tail0_1=0 s8_dvt_tail0_2=0 s8_dvt_tail0_3=0 s8_dvt_tail1_0=0 s8_dvt_tail1_1=0 s8_dvt_tail1_2=0 s8_dvt_tail1_3=0 s8_dvt_tail2_0=0 s8_dvt_tail2_1=0 s8_dvt_tail2_2=0 s8_dvt_tail2_3=0
+ s9_dvt_in_p=0 s9_dvt_in_n=0 s9_dvt_th_p=0 s9_dvt_th_n=0 s9_dvt_ln_p=0 s9_dvt_ln_n=0 s9_dvt_lp_p=0 s9_dvt_lp_n=0
+ s9_dvt_tp0=0 s9_dvt_tn0=0 s9_dvt_tp1=0 s9_dvt_tn1=0 s9_dvt_tp2=0 s9_dvt_tn2=0 s9_dvt_tail0_0=0 s9_dvt_tail0_1=0 s9_dvt_tail0_2=0 s9_dvt_tail0_3=0 s9_dvt_tail1_0=0 s9_dvt_tail1_1=0 s9_dvt_tail1_2=0 s9_dvt_tail1_3=0 s9_dvt_tail2_0=0 s9_dvt_tail2_1=0 s9_dvt_tail2_2=0 s9_dvt_tail2_3=0
+ s10_dvt_in_p=0 s10_dvt_in_n=0 s10_dvt_th_p=0 s10_dvt_th_n=0 s10_dvt_ln_p=0 s10_dvt_ln_n=0 s10_dvt_lp_p=0 s10_dvt_lp_n=0
+ s10_dvt_tp0=0 s10_dvt_tn0=0 s10_dvt_tp1=0 s10_dvt_tn1=0 s10_dvt_tp2=0 s10_dvt_tn2=0 s10_dvt_tail0_0=0 s10_dvt_tail0_1=0 s10_dvt_tail0_2=0 s10_dvt_tail0_3=0 s10_dvt_tail1_0=0 s10_dvt_tail1_1=0 s10_dvt_tail1_2=0 s10_dvt_tail1_3=0 s10_dvt_tail2_0=0 s10_dvt_tail2_1=0 s10_dvt_tail2_2=0 s10_dvt_tail2_3=0
+ s11_dvt_in_p=0 s11_dvt_in_n=0 s11_dvt_th_p=0 s11_dvt_th_n=0 s11_dvt_ln_p=0 s11_dvt_ln_n=0 s11_dvt_lp_p=0 s11_dvt_lp_n=0
+ s11_dvt_tp0=0 s11_dvt_tn0=0 s11_dvt_tp1=0 s11_dvt_tn1=0 s11_dvt_tp2=0 s11_dvt_tn2=0 s11_dvt_tail0_0=0 s11_dvt_tail0_1=0 s11_dvt_tail0_2=0 s11_dvt_tail0_3=0 s11_dvt_tail1_0=0 s11_dvt_tail1_1=0 s11_dvt_tail1_2=0 s11_dvt_tail1_3=0 s11_dvt_tail2_0=0 s11_dvt_tail2_1=0 s11_dvt_tail2_2=0 s11_dvt_tail2_3=0
+ ctle_in1_p=0 ctle_in1_n=0 ctle_fb1_p=0 ctle_fb1_n=0 ctle_fw1_p=0 ctle_fw1_n=0 ctle_xa1_p=0 ctle_xa1_n=0
+ ctle_xa2_p=0 ctle_xa2_n=0 ctle_bst1_1=0 ctle_bst1_2=0 ctle_bst1_3=0 ctle_bst1_4=0 ctle_in2_p=0 ctle_in2_n=0
+ ctle_fb2_p=0 ctle_fb2_n=0 ctle_fw2_p=0 ctle_fw2_n=0 ctle_xb1_p=0 ctle_xb1_n=0 ctle_xb2_p=0 ctle_xb2_n=0
+ ctle_bst2_1=0 ctle_bst2_2=0 ctle_bst2_3=0 ctle_bst2_4=0 ctle_in3_p=0 ctle_in3_n=0 ctle_xo_p=0 ctle_xo_n=0
+ replica_dvt_ref_p=0 replica_dvt_ref_n=0 replica_dvt_pad_p=0 replica_dvt_pad_n=0 replica_dvt_x_p=0 replica_dvt_x_n=0
+ tune_dvt_a_p=0 tune_dvt_a_n=0 tune_dvt_k_p=0 tune_dvt_k_n=0

* pad, termination and calibration switches
Xterm padp padn inp inn cal calb vcm vdd vss rx_term
Ncal_n calb cal vss vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9} $ static, smallest drive
Ncal_p calb cal vdd vdd pmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
Cwcalb calb vss {0.15f*wire*cfac}

* bias, gm/g loop and ctle
Xbias vtail vbst1 vbst2 vcm vdd vss bias
Xtdac trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 tunep tunen vdd vss thr_dac
Xreplica repp repn rip rin rmid tunep tunen vx vtail tcal vdd vss ctle_replica
+ dvt_ref_p={replica_dvt_ref_p} dvt_ref_n={replica_dvt_ref_n} dvt_pad_p={replica_dvt_pad_p} dvt_pad_n={replica_dvt_pad_n} dvt_x_p={replica_dvt_x_p} dvt_x_n={replica_dvt_x_n}
Xtune repp repn rip rin rmid vx vtail trun tcal tcmp hold vdd vss ctle_tune
+ dvt_a_p={tune_dvt_a_p} dvt_a_n={tune_dvt_a_n} dvt_k_p={tune_dvt_k_p} dvt_k_n={tune_dvt_k_n}
Xctle inp inn outp outn b0 b1 b2 vtail vbst1 vbst2 vx vdd vss ctle
+ in1_p={ctle_in1_p} in1_n={ctle_in1_n} fb1_p={ctle_fb1_p} fb1_n={ctle_fb1_n} fw1_p={ctle_fw1_p} fw1_n={ctle_fw1_n} xa1_p={ctle_xa1_p} xa1_n={ctle_xa1_n} xa2_p={ctle_xa2_p} xa2_n={ctle_xa2_n} bst1_1={ctle_bst1_1} bst1_2={ctle_bst1_2} bst1_3={ctle_bst1_3} bst1_4={ctle_bst1_4} in2_p={ctle_in2_p} in2_n={ctle_in2_n} fb2_p={ctle_fb2_p} fb2_n={ctle_fb2_n} fw2_p={ctle_fw2_p} fw2_n={ctle_fw2_n} xb1_p={ctle_xb1_p} xb1_n={ctle_xb1_n} xb2_p={ctle_xb2_p} xb2_n={ctle_xb2_n} bst2_1={ctle_bst2_1} bst2_2={ctle_bst2_2} bst2_3={ctle_bst2_3} bst2_4={ctle_bst2_4} in3_p={ctle_in3_p} in3_n={ctle_in3_n} xo_p={ctle_xo_p} xo_n={ctle_xo_n}
Cbusp outp vss {6f*wire*cfac}
Cbusn outn vss {6f*wire*cfac}

* loop controls to and from the logic
Cwtrun trun vss {0.15f*wire*cfac}
Cwtcal tcal vss {0.15f*wire*cfac}
Cwtcmp tcmp vss {0.15f*wire*cfac}
Cwtrim0 trim0 vss {0.15f*wire*cfac}
Cwtrim1 trim1 vss {0.15f*wire*cfac}
Cwtrim2 trim2 vss {0.15f*wire*cfac}
Cwtrim3 trim3 vss {0.15f*wire*cfac}
Cwtrim4 trim4 vss {0.15f*wire*cfac}
Cwtrim5 trim5 vss {0.15f*wire*cfac}
Cwtrim6 trim6 vss {0.15f*wire*cfac}
Cwtrim7 trim7 vss {0.15f*wire*cfac}
Cwtrim8 trim8 vss {0.15f*wire*cfac}

* clock phases, dividers and reset order
Xbuf0 ck0 cko0 vdd vss clk_buf
Xbuf1 ck1 cko1 vdd vss clk_buf
Xbuf2 ck2 cko2 vdd vss clk_buf
Xbuf3 ck3 cko3 vdd vss clk_buf
Cwck0 cko0 vss {3f*wire*cfac}
Cwck1 cko1 vss {3f*wire*cfac}
Cwck2 cko2 vss {3f*wire*cfac}
Cwck3 cko3 vss {3f*wire*cfac}
Xsync rst cko0 cko1 cko2 cko3 rst0 rst1 rst2 rst3 vdd vss rst_sync
Xdiv0 cko0 rst0 ck2g0 ck2gb0 ck1g_0 vdd vss clk_div
Xdiv1 cko1 rst1 ck2g1 ck2gb1 ck1g_1 vdd vss clk_div
Xdiv2 cko2 rst2 ck2g2 ck2gb2 ck1g vdd vss clk_div
Xdiv3 cko3 rst3 ck2g3 ck2gb3 ck1g_3 vdd vss clk_div

* slicers s = 3p + j on phase p (j = 0 low, 1 middle, 2 high threshold) with their DACs and the DFE's tap
* nets, and the tap weight h1 from the logic
Xbank vdd vss outp outn cko0 cko1 cko2 cko3 vtap q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
+ c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c0_6 c0_7 c0_8
+ c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c1_7 c1_8
+ c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 c2_7 c2_8
+ c3_0 c3_1 c3_2 c3_3 c3_4 c3_5 c3_6 c3_7 c3_8
+ c4_0 c4_1 c4_2 c4_3 c4_4 c4_5 c4_6 c4_7 c4_8
+ c5_0 c5_1 c5_2 c5_3 c5_4 c5_5 c5_6 c5_7 c5_8
+ c6_0 c6_1 c6_2 c6_3 c6_4 c6_5 c6_6 c6_7 c6_8
+ c7_0 c7_1 c7_2 c7_3 c7_4 c7_5 c7_6 c7_7 c7_8
+ c8_0 c8_1 c8_2 c8_3 c8_4 c8_5 c8_6 c8_7 c8_8
+ c9_0 c9_1 c9_2 c9_3 c9_4 c9_5 c9_6 c9_7 c9_8
+ c10_0 c10_1 c10_2 c10_3 c10_4 c10_5 c10_6 c10_7 c10_8
+ c11_0 c11_1 c11_2 c11_3 c11_4 c11_5 c11_6 c11_7 c11_8
+ slicer_bank
+ s0_dvt_in_p={s0_dvt_in_p} s0_dvt_in_n={s0_dvt_in_n} s0_dvt_th_p={s0_dvt_th_p} s0_dvt_th_n={s0_dvt_th_n} s0_dvt_ln_p={s0_dvt_ln_p} s0_dvt_ln_n={s0_dvt_ln_n} s0_dvt_lp_p={s0_dvt_lp_p} s0_dvt_lp_n={s0_dvt_lp_n}
+ s0_dvt_tp0={s0_dvt_tp0} s0_dvt_tn0={s0_dvt_tn0} s0_dvt_tp1={s0_dvt_tp1} s0_dvt_tn1={s0_dvt_tn1} s0_dvt_tp2={s0_dvt_tp2} s0_dvt_tn2={s0_dvt_tn2} s0_dvt_tail0_0={s0_dvt_tail0_0} s0_dvt_tail0_1={s0_dvt_tail0_1} s0_dvt_tail0_2={s0_dvt_tail0_2} s0_dvt_tail0_3={s0_dvt_tail0_3} s0_dvt_tail1_0={s0_dvt_tail1_0} s0_dvt_tail1_1={s0_dvt_tail1_1} s0_dvt_tail1_2={s0_dvt_tail1_2} s0_dvt_tail1_3={s0_dvt_tail1_3} s0_dvt_tail2_0={s0_dvt_tail2_0} s0_dvt_tail2_1={s0_dvt_tail2_1} s0_dvt_tail2_2={s0_dvt_tail2_2} s0_dvt_tail2_3={s0_dvt_tail2_3}
+ s1_dvt_in_p={s1_dvt_in_p} s1_dvt_in_n={s1_dvt_in_n} s1_dvt_th_p={s1_dvt_th_p} s1_dvt_th_n={s1_dvt_th_n} s1_dvt_ln_p={s1_dvt_ln_p} s1_dvt_ln_n={s1_dvt_ln_n} s1_dvt_lp_p={s1_dvt_lp_p} s1_dvt_lp_n={s1_dvt_lp_n}
+ s1_dvt_tp0={s1_dvt_tp0} s1_dvt_tn0={s1_dvt_tn0} s1_dvt_tp1={s1_dvt_tp1} s1_dvt_tn1={s1_dvt_tn1} s1_dvt_tp2={s1_dvt_tp2} s1_dvt_tn2={s1_dvt_tn2} s1_dvt_tail0_0={s1_dvt_tail0_0} s1_dvt_tail0_1={s1_dvt_tail0_1} s1_dvt_tail0_2={s1_dvt_tail0_2} s1_dvt_tail0_3={s1_dvt_tail0_3} s1_dvt_tail1_0={s1_dvt_tail1_0} s1_dvt_tail1_1={s1_dvt_tail1_1} s1_dvt_tail1_2={s1_dvt_tail1_2} s1_dvt_tail1_3={s1_dvt_tail1_3} s1_dvt_tail2_0={s1_dvt_tail2_0} s1_dvt_tail2_1={s1_dvt_tail2_1} s1_dvt_tail2_2={s1_dvt_tail2_2} s1_dvt_tail2_3={s1_dvt_tail2_3}
+ s2_dvt_in_p={s2_dvt_in_p} s2_dvt_in_n={s2_dvt_in_n} s2_dvt_th_p={s2_dvt_th_p} s2_dvt_th_n={s2_dvt_th_n} s2_dvt_ln_p={s2_dvt_ln_p} s2_dvt_ln_n={s2_dvt_ln_n} s2_dvt_lp_p={s2_dvt_lp_p} s2_dvt_lp_n={s2_dvt_lp_n}
+ s2_dvt_tp0={s2_dvt_tp0} s2_dvt_tn0={s2_dvt_tn0} s2_dvt_tp1={s2_dvt_tp1} s2_dvt_tn1={s2_dvt_tn1} s2_dvt_tp2={s2_dvt_tp2} s2_dvt_tn2={s2_dvt_tn2} s2_dvt_tail0_0={s2_dvt_tail0_0} s2_dvt_tail0_1={s2_dvt_tail0_1} s2_dvt_tail0_2={s2_dvt_tail0_2} s2_dvt_tail0_3={s2_dvt_tail0_3} s2_dvt_tail1_0={s2_dvt_tail1_0} s2_dvt_tail1_1={s2_dvt_tail1_1} s2_dvt_tail1_2={s2_dvt_tail1_2} s2_dvt_tail1_3={s2_dvt_tail1_3} s2_dvt_tail2_0={s2_dvt_tail2_0} s2_dvt_tail2_1={s2_dvt_tail2_1} s2_dvt_tail2_2={s2_dvt_tail2_2} s2_dvt_tail2_3={s2_dvt_tail2_3}
+ s3_dvt_in_p={s3_dvt_in_p} s3_dvt_in_n={s3_dvt_in_n} s3_dvt_th_p={s3_dvt_th_p} s3_dvt_th_n={s3_dvt_th_n} s3_dvt_ln_p={s3_dvt_ln_p} s3_dvt_ln_n={s3_dvt_ln_n} s3_dvt_lp_p={s3_dvt_lp_p} s3_dvt_lp_n={s3_dvt_lp_n}
+ s3_dvt_tp0={s3_dvt_tp0} s3_dvt_tn0={s3_dvt_tn0} s3_dvt_tp1={s3_dvt_tp1} s3_dvt_tn1={s3_dvt_tn1} s3_dvt_tp2={s3_dvt_tp2} s3_dvt_tn2={s3_dvt_tn2} s3_dvt_tail0_0={s3_dvt_tail0_0} s3_dvt_tail0_1={s3_dvt_tail0_1} s3_dvt_tail0_2={s3_dvt_tail0_2} s3_dvt_tail0_3={s3_dvt_tail0_3} s3_dvt_tail1_0={s3_dvt_tail1_0} s3_dvt_tail1_1={s3_dvt_tail1_1} s3_dvt_tail1_2={s3_dvt_tail1_2} s3_dvt_tail1_3={s3_dvt_tail1_3} s3_dvt_tail2_0={s3_dvt_tail2_0} s3_dvt_tail2_1={s3_dvt_tail2_1} s3_dvt_tail2_2={s3_dvt_tail2_2} s3_dvt_tail2_3={s3_dvt_tail2_3}
+ s4_dvt_in_p={s4_dvt_in_p} s4_dvt_in_n={s4_dvt_in_n} s4_dvt_th_p={s4_dvt_th_p} s4_dvt_th_n={s4_dvt_th_n} s4_dvt_ln_p={s4_dvt_ln_p} s4_dvt_ln_n={s4_dvt_ln_n} s4_dvt_lp_p={s4_dvt_lp_p} s4_dvt_lp_n={s4_dvt_lp_n}
+ s4_dvt_tp0={s4_dvt_tp0} s4_dvt_tn0={s4_dvt_tn0} s4_dvt_tp1={s4_dvt_tp1} s4_dvt_tn1={s4_dvt_tn1} s4_dvt_tp2={s4_dvt_tp2} s4_dvt_tn2={s4_dvt_tn2} s4_dvt_tail0_0={s4_dvt_tail0_0} s4_dvt_tail0_1={s4_dvt_tail0_1} s4_dvt_tail0_2={s4_dvt_tail0_2} s4_dvt_tail0_3={s4_dvt_tail0_3} s4_dvt_tail1_0={s4_dvt_tail1_0} s4_dvt_tail1_1={s4_dvt_tail1_1} s4_dvt_tail1_2={s4_dvt_tail1_2} s4_dvt_tail1_3={s4_dvt_tail1_3} s4_dvt_tail2_0={s4_dvt_tail2_0} s4_dvt_tail2_1={s4_dvt_tail2_1} s4_dvt_tail2_2={s4_dvt_tail2_2} s4_dvt_tail2_3={s4_dvt_tail2_3}
+ s5_dvt_in_p={s5_dvt_in_p} s5_dvt_in_n={s5_dvt_in_n} s5_dvt_th_p={s5_dvt_th_p} s5_dvt_th_n={s5_dvt_th_n} s5_dvt_ln_p={s5_dvt_ln_p} s5_dvt_ln_n={s5_dvt_ln_n} s5_dvt_lp_p={s5_dvt_lp_p} s5_dvt_lp_n={s5_dvt_lp_n}
+ s5_dvt_tp0={s5_dvt_tp0} s5_dvt_tn0={s5_dvt_tn0} s5_dvt_tp1={s5_dvt_tp1} s5_dvt_tn1={s5_dvt_tn1} s5_dvt_tp2={s5_dvt_tp2} s5_dvt_tn2={s5_dvt_tn2} s5_dvt_tail0_0={s5_dvt_tail0_0} s5_dvt_tail0_1={s5_dvt_tail0_1} s5_dvt_tail0_2={s5_dvt_tail0_2} s5_dvt_tail0_3={s5_dvt_tail0_3} s5_dvt_tail1_0={s5_dvt_tail1_0} s5_dvt_tail1_1={s5_dvt_tail1_1} s5_dvt_tail1_2={s5_dvt_tail1_2} s5_dvt_tail1_3={s5_dvt_tail1_3} s5_dvt_tail2_0={s5_dvt_tail2_0} s5_dvt_tail2_1={s5_dvt_tail2_1} s5_dvt_tail2_2={s5_dvt_tail2_2} s5_dvt_tail2_3={s5_dvt_tail2_3}
+ s6_dvt_in_p={s6_dvt_in_p} s6_dvt_in_n={s6_dvt_in_n} s6_dvt_th_p={s6_dvt_th_p} s6_dvt_th_n={s6_dvt_th_n} s6_dvt_ln_p={s6_dvt_ln_p} s6_dvt_ln_n={s6_dvt_ln_n} s6_dvt_lp_p={s6_dvt_lp_p} s6_dvt_lp_n={s6_dvt_lp_n}
+ s6_dvt_tp0={s6_dvt_tp0} s6_dvt_tn0={s6_dvt_tn0} s6_dvt_tp1={s6_dvt_tp1} s6_dvt_tn1={s6_dvt_tn1} s6_dvt_tp2={s6_dvt_tp2} s6_dvt_tn2={s6_dvt_tn2} s6_dvt_tail0_0={s6_dvt_tail0_0} s6_dvt_tail0_1={s6_dvt_tail0_1} s6_dvt_tail0_2={s6_dvt_tail0_2} s6_dvt_tail0_3={s6_dvt_tail0_3} s6_dvt_tail1_0={s6_dvt_tail1_0} s6_dvt_tail1_1={s6_dvt_tail1_1} s6_dvt_tail1_2={s6_dvt_tail1_2} s6_dvt_tail1_3={s6_dvt_tail1_3} s6_dvt_tail2_0={s6_dvt_tail2_0} s6_dvt_tail2_1={s6_dvt_tail2_1} s6_dvt_tail2_2={s6_dvt_tail2_2} s6_dvt_tail2_3={s6_dvt_tail2_3}
+ s7_dvt_in_p={s7_dvt_in_p} s7_dvt_in_n={s7_dvt_in_n} s7_dvt_th_p={s7_dvt_th_p} s7_dvt_th_n={s7_dvt_th_n} s7_dvt_ln_p={s7_dvt_ln_p} s7_dvt_ln_n={s7_dvt_ln_n} s7_dvt_lp_p={s7_dvt_lp_p} s7_dvt_lp_n={s7_dvt_lp_n}
+ s7_dvt_tp0={s7_dvt_tp0} s7_dvt_tn0={s7_dvt_tn0} s7_dvt_tp1={s7_dvt_tp1} s7_dvt_tn1={s7_dvt_tn1} s7_dvt_tp2={s7_dvt_tp2} s7_dvt_tn2={s7_dvt_tn2} s7_dvt_tail0_0={s7_dvt_tail0_0} s7_dvt_tail0_1={s7_dvt_tail0_1} s7_dvt_tail0_2={s7_dvt_tail0_2} s7_dvt_tail0_3={s7_dvt_tail0_3} s7_dvt_tail1_0={s7_dvt_tail1_0} s7_dvt_tail1_1={s7_dvt_tail1_1} s7_dvt_tail1_2={s7_dvt_tail1_2} s7_dvt_tail1_3={s7_dvt_tail1_3} s7_dvt_tail2_0={s7_dvt_tail2_0} s7_dvt_tail2_1={s7_dvt_tail2_1} s7_dvt_tail2_2={s7_dvt_tail2_2} s7_dvt_tail2_3={s7_dvt_tail2_3}
+ s8_dvt_in_p={s8_dvt_in_p} s8_dvt_in_n={s8_dvt_in_n} s8_dvt_th_p={s8_dvt_th_p} s8_dvt_th_n={s8_dvt_th_n} s8_dvt_ln_p={s8_dvt_ln_p} s8_dvt_ln_n={s8_dvt_ln_n} s8_dvt_lp_p={s8_dvt_lp_p} s8_dvt_lp_n={s8_dvt_lp_n}
+ s8_dvt_tp0={s8_dvt_tp0} s8_dvt_tn0={s8_dvt_tn0} s8_dvt_tp1={s8_dvt_tp1} s8_dvt_tn1={s8_dvt_tn1} s8_dvt_tp2={s8_dvt_tp2} s8_dvt_tn2={s8_dvt_tn2} s8_dvt_tail0_0={s8_dvt_tail0_0} s8_dvt_tail0_1={s8_dvt_tail0_1} s8_dvt_tail0_2={s8_dvt_tail0_2} s8_dvt_tail0_3={s8_dvt_tail0_3} s8_dvt_tail1_0={s8_dvt_tail1_0} s8_dvt_tail1_1={s8_dvt_tail1_1} s8_dvt_tail1_2={s8_dvt_tail1_2} s8_dvt_tail1_3={s8_dvt_tail1_3} s8_dvt_tail2_0={s8_dvt_tail2_0} s8_dvt_tail2_1={s8_dvt_tail2_1} s8_dvt_tail2_2={s8_dvt_tail2_2} s8_dvt_tail2_3={s8_dvt_tail2_3}
+ s9_dvt_in_p={s9_dvt_in_p} s9_dvt_in_n={s9_dvt_in_n} s9_dvt_th_p={s9_dvt_th_p} s9_dvt_th_n={s9_dvt_th_n} s9_dvt_ln_p={s9_dvt_ln_p} s9_dvt_ln_n={s9_dvt_ln_n} s9_dvt_lp_p={s9_dvt_lp_p} s9_dvt_lp_n={s9_dvt_lp_n}
+ s9_dvt_tp0={s9_dvt_tp0} s9_dvt_tn0={s9_dvt_tn0} s9_dvt_tp1={s9_dvt_tp1} s9_dvt_tn1={s9_dvt_tn1} s9_dvt_tp2={s9_dvt_tp2} s9_dvt_tn2={s9_dvt_tn2} s9_dvt_tail0_0={s9_dvt_tail0_0} s9_dvt_tail0_1={s9_dvt_tail0_1} s9_dvt_tail0_2={s9_dvt_tail0_2} s9_dvt_tail0_3={s9_dvt_tail0_3} s9_dvt_tail1_0={s9_dvt_tail1_0} s9_dvt_tail1_1={s9_dvt_tail1_1} s9_dvt_tail1_2={s9_dvt_tail1_2} s9_dvt_tail1_3={s9_dvt_tail1_3} s9_dvt_tail2_0={s9_dvt_tail2_0} s9_dvt_tail2_1={s9_dvt_tail2_1} s9_dvt_tail2_2={s9_dvt_tail2_2} s9_dvt_tail2_3={s9_dvt_tail2_3}
+ s10_dvt_in_p={s10_dvt_in_p} s10_dvt_in_n={s10_dvt_in_n} s10_dvt_th_p={s10_dvt_th_p} s10_dvt_th_n={s10_dvt_th_n} s10_dvt_ln_p={s10_dvt_ln_p} s10_dvt_ln_n={s10_dvt_ln_n} s10_dvt_lp_p={s10_dvt_lp_p} s10_dvt_lp_n={s10_dvt_lp_n}
+ s10_dvt_tp0={s10_dvt_tp0} s10_dvt_tn0={s10_dvt_tn0} s10_dvt_tp1={s10_dvt_tp1} s10_dvt_tn1={s10_dvt_tn1} s10_dvt_tp2={s10_dvt_tp2} s10_dvt_tn2={s10_dvt_tn2} s10_dvt_tail0_0={s10_dvt_tail0_0} s10_dvt_tail0_1={s10_dvt_tail0_1} s10_dvt_tail0_2={s10_dvt_tail0_2} s10_dvt_tail0_3={s10_dvt_tail0_3} s10_dvt_tail1_0={s10_dvt_tail1_0} s10_dvt_tail1_1={s10_dvt_tail1_1} s10_dvt_tail1_2={s10_dvt_tail1_2} s10_dvt_tail1_3={s10_dvt_tail1_3} s10_dvt_tail2_0={s10_dvt_tail2_0} s10_dvt_tail2_1={s10_dvt_tail2_1} s10_dvt_tail2_2={s10_dvt_tail2_2} s10_dvt_tail2_3={s10_dvt_tail2_3}
+ s11_dvt_in_p={s11_dvt_in_p} s11_dvt_in_n={s11_dvt_in_n} s11_dvt_th_p={s11_dvt_th_p} s11_dvt_th_n={s11_dvt_th_n} s11_dvt_ln_p={s11_dvt_ln_p} s11_dvt_ln_n={s11_dvt_ln_n} s11_dvt_lp_p={s11_dvt_lp_p} s11_dvt_lp_n={s11_dvt_lp_n}
+ s11_dvt_tp0={s11_dvt_tp0} s11_dvt_tn0={s11_dvt_tn0} s11_dvt_tp1={s11_dvt_tp1} s11_dvt_tn1={s11_dvt_tn1} s11_dvt_tp2={s11_dvt_tp2} s11_dvt_tn2={s11_dvt_tn2} s11_dvt_tail0_0={s11_dvt_tail0_0} s11_dvt_tail0_1={s11_dvt_tail0_1} s11_dvt_tail0_2={s11_dvt_tail0_2} s11_dvt_tail0_3={s11_dvt_tail0_3} s11_dvt_tail1_0={s11_dvt_tail1_0} s11_dvt_tail1_1={s11_dvt_tail1_1} s11_dvt_tail1_2={s11_dvt_tail1_2} s11_dvt_tail1_3={s11_dvt_tail1_3} s11_dvt_tail2_0={s11_dvt_tail2_0} s11_dvt_tail2_1={s11_dvt_tail2_1} s11_dvt_tail2_2={s11_dvt_tail2_2} s11_dvt_tail2_3={s11_dvt_tail2_3}
Xdfe h0 h1 h2 h3 h4 h5 vtail vtap vdd vss dfe_dac
Cwh0 h0 vss {0.15f*wire*cfac}
Cwh1 h1 vss {0.15f*wire*cfac}
Cwh2 h2 vss {0.15f*wire*cfac}
Cwh3 h3 vss {0.15f*wire*cfac}
Cwh4 h4 vss {0.15f*wire*cfac}
Cwh5 h5 vss {0.15f*wire*cfac}

* demux of each slicer's decision on its phase's ck2g
Xdmx0 q0 ck2g0 ck2gb0 d2g0 d2g12 vdd vss demux_bit
Xdmx1 q1 ck2g0 ck2gb0 d2g1 d2g13 vdd vss demux_bit
Xdmx2 q2 ck2g0 ck2gb0 d2g2 d2g14 vdd vss demux_bit
Xdmx3 q3 ck2g1 ck2gb1 d2g3 d2g15 vdd vss demux_bit
Xdmx4 q4 ck2g1 ck2gb1 d2g4 d2g16 vdd vss demux_bit
Xdmx5 q5 ck2g1 ck2gb1 d2g5 d2g17 vdd vss demux_bit
Xdmx6 q6 ck2g2 ck2gb2 d2g6 d2g18 vdd vss demux_bit
Xdmx7 q7 ck2g2 ck2gb2 d2g7 d2g19 vdd vss demux_bit
Xdmx8 q8 ck2g2 ck2gb2 d2g8 d2g20 vdd vss demux_bit
Xdmx9 q9 ck2g3 ck2gb3 d2g9 d2g21 vdd vss demux_bit
Xdmx10 q10 ck2g3 ck2gb3 d2g10 d2g22 vdd vss demux_bit
Xdmx11 q11 ck2g3 ck2gb3 d2g11 d2g23 vdd vss demux_bit

* d2g wires to the logic
Cwd0 d2g0 vss {2f*wire*cfac}
Cwd1 d2g1 vss {2f*wire*cfac}
Cwd2 d2g2 vss {2f*wire*cfac}
Cwd3 d2g3 vss {2f*wire*cfac}
Cwd4 d2g4 vss {2f*wire*cfac}
Cwd5 d2g5 vss {2f*wire*cfac}
Cwd6 d2g6 vss {2f*wire*cfac}
Cwd7 d2g7 vss {2f*wire*cfac}
Cwd8 d2g8 vss {2f*wire*cfac}
Cwd9 d2g9 vss {2f*wire*cfac}
Cwd10 d2g10 vss {2f*wire*cfac}
Cwd11 d2g11 vss {2f*wire*cfac}
Cwd12 d2g12 vss {2f*wire*cfac}
Cwd13 d2g13 vss {2f*wire*cfac}
Cwd14 d2g14 vss {2f*wire*cfac}
Cwd15 d2g15 vss {2f*wire*cfac}
Cwd16 d2g16 vss {2f*wire*cfac}
Cwd17 d2g17 vss {2f*wire*cfac}
Cwd18 d2g18 vss {2f*wire*cfac}
Cwd19 d2g19 vss {2f*wire*cfac}
Cwd20 d2g20 vss {2f*wire*cfac}
Cwd21 d2g21 vss {2f*wire*cfac}
Cwd22 d2g22 vss {2f*wire*cfac}
Cwd23 d2g23 vss {2f*wire*cfac}
.ends rx_slice
