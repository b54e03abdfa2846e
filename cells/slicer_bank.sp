* the twelve slicers of the slice with their threshold DACs and the DFE's tap nets, one cell so that every bench
* that measures the tap measures it as it is wired. Slicer s = 3p + j samples phase p with threshold j (0 low,
* 1 middle, 2 high); its tap pairs take the three decisions of phase p - 1 (phase 0 takes phase 3's).
* Along the 30 um bus the banks of three sit in the order 0, 1, 3, 2 at a 7.5 um pitch, so the hops 0->1 and
* 2->3 are one pitch (1.5 fF at 0.2 fF/um) and the hops 1->2 and 3->0 two (3 fF); none spans three.
* supplies come first: past its hundredth port, ngspice reads a port named as a parameter (vdd) as that parameter
.subckt slicer_bank vdd vss outp outn cko0 cko1 cko2 cko3 vtap q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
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

* slicers and their DACs
Xdac0 c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c0_6 c0_7 c0_8 thp0 thn0 vdd vss thr_dac
Xs0 outp outn thp0 thn0 cko0 q0 qb0 tq9 tq10 tq11 tqb9 tqb10 tqb11 vtap tq0 tqb0 vdd vss slicer
+ dvt_in_p={s0_dvt_in_p} dvt_in_n={s0_dvt_in_n} dvt_th_p={s0_dvt_th_p} dvt_th_n={s0_dvt_th_n} dvt_ln_p={s0_dvt_ln_p} dvt_ln_n={s0_dvt_ln_n} dvt_lp_p={s0_dvt_lp_p} dvt_lp_n={s0_dvt_lp_n}
+ dvt_tp0={s0_dvt_tp0} dvt_tn0={s0_dvt_tn0} dvt_tp1={s0_dvt_tp1} dvt_tn1={s0_dvt_tn1} dvt_tp2={s0_dvt_tp2} dvt_tn2={s0_dvt_tn2} dvt_tail0_0={s0_dvt_tail0_0} dvt_tail0_1={s0_dvt_tail0_1} dvt_tail0_2={s0_dvt_tail0_2} dvt_tail0_3={s0_dvt_tail0_3} dvt_tail1_0={s0_dvt_tail1_0} dvt_tail1_1={s0_dvt_tail1_1} dvt_tail1_2={s0_dvt_tail1_2} dvt_tail1_3={s0_dvt_tail1_3} dvt_tail2_0={s0_dvt_tail2_0} dvt_tail2_1={s0_dvt_tail2_1} dvt_tail2_2={s0_dvt_tail2_2} dvt_tail2_3={s0_dvt_tail2_3}
Xdac1 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c1_7 c1_8 thp1 thn1 vdd vss thr_dac
Xs1 outp outn thp1 thn1 cko0 q1 qb1 tq9 tq10 tq11 tqb9 tqb10 tqb11 vtap tq1 tqb1 vdd vss slicer
+ dvt_in_p={s1_dvt_in_p} dvt_in_n={s1_dvt_in_n} dvt_th_p={s1_dvt_th_p} dvt_th_n={s1_dvt_th_n} dvt_ln_p={s1_dvt_ln_p} dvt_ln_n={s1_dvt_ln_n} dvt_lp_p={s1_dvt_lp_p} dvt_lp_n={s1_dvt_lp_n}
+ dvt_tp0={s1_dvt_tp0} dvt_tn0={s1_dvt_tn0} dvt_tp1={s1_dvt_tp1} dvt_tn1={s1_dvt_tn1} dvt_tp2={s1_dvt_tp2} dvt_tn2={s1_dvt_tn2} dvt_tail0_0={s1_dvt_tail0_0} dvt_tail0_1={s1_dvt_tail0_1} dvt_tail0_2={s1_dvt_tail0_2} dvt_tail0_3={s1_dvt_tail0_3} dvt_tail1_0={s1_dvt_tail1_0} dvt_tail1_1={s1_dvt_tail1_1} dvt_tail1_2={s1_dvt_tail1_2} dvt_tail1_3={s1_dvt_tail1_3} dvt_tail2_0={s1_dvt_tail2_0} dvt_tail2_1={s1_dvt_tail2_1} dvt_tail2_2={s1_dvt_tail2_2} dvt_tail2_3={s1_dvt_tail2_3}
Xdac2 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 c2_7 c2_8 thp2 thn2 vdd vss thr_dac
Xs2 outp outn thp2 thn2 cko0 q2 qb2 tq9 tq10 tq11 tqb9 tqb10 tqb11 vtap tq2 tqb2 vdd vss slicer
+ dvt_in_p={s2_dvt_in_p} dvt_in_n={s2_dvt_in_n} dvt_th_p={s2_dvt_th_p} dvt_th_n={s2_dvt_th_n} dvt_ln_p={s2_dvt_ln_p} dvt_ln_n={s2_dvt_ln_n} dvt_lp_p={s2_dvt_lp_p} dvt_lp_n={s2_dvt_lp_n}
+ dvt_tp0={s2_dvt_tp0} dvt_tn0={s2_dvt_tn0} dvt_tp1={s2_dvt_tp1} dvt_tn1={s2_dvt_tn1} dvt_tp2={s2_dvt_tp2} dvt_tn2={s2_dvt_tn2} dvt_tail0_0={s2_dvt_tail0_0} dvt_tail0_1={s2_dvt_tail0_1} dvt_tail0_2={s2_dvt_tail0_2} dvt_tail0_3={s2_dvt_tail0_3} dvt_tail1_0={s2_dvt_tail1_0} dvt_tail1_1={s2_dvt_tail1_1} dvt_tail1_2={s2_dvt_tail1_2} dvt_tail1_3={s2_dvt_tail1_3} dvt_tail2_0={s2_dvt_tail2_0} dvt_tail2_1={s2_dvt_tail2_1} dvt_tail2_2={s2_dvt_tail2_2} dvt_tail2_3={s2_dvt_tail2_3}
Xdac3 c3_0 c3_1 c3_2 c3_3 c3_4 c3_5 c3_6 c3_7 c3_8 thp3 thn3 vdd vss thr_dac
Xs3 outp outn thp3 thn3 cko1 q3 qb3 tq0 tq1 tq2 tqb0 tqb1 tqb2 vtap tq3 tqb3 vdd vss slicer
+ dvt_in_p={s3_dvt_in_p} dvt_in_n={s3_dvt_in_n} dvt_th_p={s3_dvt_th_p} dvt_th_n={s3_dvt_th_n} dvt_ln_p={s3_dvt_ln_p} dvt_ln_n={s3_dvt_ln_n} dvt_lp_p={s3_dvt_lp_p} dvt_lp_n={s3_dvt_lp_n}
+ dvt_tp0={s3_dvt_tp0} dvt_tn0={s3_dvt_tn0} dvt_tp1={s3_dvt_tp1} dvt_tn1={s3_dvt_tn1} dvt_tp2={s3_dvt_tp2} dvt_tn2={s3_dvt_tn2} dvt_tail0_0={s3_dvt_tail0_0} dvt_tail0_1={s3_dvt_tail0_1} dvt_tail0_2={s3_dvt_tail0_2} dvt_tail0_3={s3_dvt_tail0_3} dvt_tail1_0={s3_dvt_tail1_0} dvt_tail1_1={s3_dvt_tail1_1} dvt_tail1_2={s3_dvt_tail1_2} dvt_tail1_3={s3_dvt_tail1_3} dvt_tail2_0={s3_dvt_tail2_0} dvt_tail2_1={s3_dvt_tail2_1} dvt_tail2_2={s3_dvt_tail2_2} dvt_tail2_3={s3_dvt_tail2_3}
Xdac4 c4_0 c4_1 c4_2 c4_3 c4_4 c4_5 c4_6 c4_7 c4_8 thp4 thn4 vdd vss thr_dac
Xs4 outp outn thp4 thn4 cko1 q4 qb4 tq0 tq1 tq2 tqb0 tqb1 tqb2 vtap tq4 tqb4 vdd vss slicer
+ dvt_in_p={s4_dvt_in_p} dvt_in_n={s4_dvt_in_n} dvt_th_p={s4_dvt_th_p} dvt_th_n={s4_dvt_th_n} dvt_ln_p={s4_dvt_ln_p} dvt_ln_n={s4_dvt_ln_n} dvt_lp_p={s4_dvt_lp_p} dvt_lp_n={s4_dvt_lp_n}
+ dvt_tp0={s4_dvt_tp0} dvt_tn0={s4_dvt_tn0} dvt_tp1={s4_dvt_tp1} dvt_tn1={s4_dvt_tn1} dvt_tp2={s4_dvt_tp2} dvt_tn2={s4_dvt_tn2} dvt_tail0_0={s4_dvt_tail0_0} dvt_tail0_1={s4_dvt_tail0_1} dvt_tail0_2={s4_dvt_tail0_2} dvt_tail0_3={s4_dvt_tail0_3} dvt_tail1_0={s4_dvt_tail1_0} dvt_tail1_1={s4_dvt_tail1_1} dvt_tail1_2={s4_dvt_tail1_2} dvt_tail1_3={s4_dvt_tail1_3} dvt_tail2_0={s4_dvt_tail2_0} dvt_tail2_1={s4_dvt_tail2_1} dvt_tail2_2={s4_dvt_tail2_2} dvt_tail2_3={s4_dvt_tail2_3}
Xdac5 c5_0 c5_1 c5_2 c5_3 c5_4 c5_5 c5_6 c5_7 c5_8 thp5 thn5 vdd vss thr_dac
Xs5 outp outn thp5 thn5 cko1 q5 qb5 tq0 tq1 tq2 tqb0 tqb1 tqb2 vtap tq5 tqb5 vdd vss slicer
+ dvt_in_p={s5_dvt_in_p} dvt_in_n={s5_dvt_in_n} dvt_th_p={s5_dvt_th_p} dvt_th_n={s5_dvt_th_n} dvt_ln_p={s5_dvt_ln_p} dvt_ln_n={s5_dvt_ln_n} dvt_lp_p={s5_dvt_lp_p} dvt_lp_n={s5_dvt_lp_n}
+ dvt_tp0={s5_dvt_tp0} dvt_tn0={s5_dvt_tn0} dvt_tp1={s5_dvt_tp1} dvt_tn1={s5_dvt_tn1} dvt_tp2={s5_dvt_tp2} dvt_tn2={s5_dvt_tn2} dvt_tail0_0={s5_dvt_tail0_0} dvt_tail0_1={s5_dvt_tail0_1} dvt_tail0_2={s5_dvt_tail0_2} dvt_tail0_3={s5_dvt_tail0_3} dvt_tail1_0={s5_dvt_tail1_0} dvt_tail1_1={s5_dvt_tail1_1} dvt_tail1_2={s5_dvt_tail1_2} dvt_tail1_3={s5_dvt_tail1_3} dvt_tail2_0={s5_dvt_tail2_0} dvt_tail2_1={s5_dvt_tail2_1} dvt_tail2_2={s5_dvt_tail2_2} dvt_tail2_3={s5_dvt_tail2_3}
Xdac6 c6_0 c6_1 c6_2 c6_3 c6_4 c6_5 c6_6 c6_7 c6_8 thp6 thn6 vdd vss thr_dac
Xs6 outp outn thp6 thn6 cko2 q6 qb6 tq3 tq4 tq5 tqb3 tqb4 tqb5 vtap tq6 tqb6 vdd vss slicer
+ dvt_in_p={s6_dvt_in_p} dvt_in_n={s6_dvt_in_n} dvt_th_p={s6_dvt_th_p} dvt_th_n={s6_dvt_th_n} dvt_ln_p={s6_dvt_ln_p} dvt_ln_n={s6_dvt_ln_n} dvt_lp_p={s6_dvt_lp_p} dvt_lp_n={s6_dvt_lp_n}
+ dvt_tp0={s6_dvt_tp0} dvt_tn0={s6_dvt_tn0} dvt_tp1={s6_dvt_tp1} dvt_tn1={s6_dvt_tn1} dvt_tp2={s6_dvt_tp2} dvt_tn2={s6_dvt_tn2} dvt_tail0_0={s6_dvt_tail0_0} dvt_tail0_1={s6_dvt_tail0_1} dvt_tail0_2={s6_dvt_tail0_2} dvt_tail0_3={s6_dvt_tail0_3} dvt_tail1_0={s6_dvt_tail1_0} dvt_tail1_1={s6_dvt_tail1_1} dvt_tail1_2={s6_dvt_tail1_2} dvt_tail1_3={s6_dvt_tail1_3} dvt_tail2_0={s6_dvt_tail2_0} dvt_tail2_1={s6_dvt_tail2_1} dvt_tail2_2={s6_dvt_tail2_2} dvt_tail2_3={s6_dvt_tail2_3}
Xdac7 c7_0 c7_1 c7_2 c7_3 c7_4 c7_5 c7_6 c7_7 c7_8 thp7 thn7 vdd vss thr_dac
Xs7 outp outn thp7 thn7 cko2 q7 qb7 tq3 tq4 tq5 tqb3 tqb4 tqb5 vtap tq7 tqb7 vdd vss slicer
+ dvt_in_p={s7_dvt_in_p} dvt_in_n={s7_dvt_in_n} dvt_th_p={s7_dvt_th_p} dvt_th_n={s7_dvt_th_n} dvt_ln_p={s7_dvt_ln_p} dvt_ln_n={s7_dvt_ln_n} dvt_lp_p={s7_dvt_lp_p} dvt_lp_n={s7_dvt_lp_n}
+ dvt_tp0={s7_dvt_tp0} dvt_tn0={s7_dvt_tn0} dvt_tp1={s7_dvt_tp1} dvt_tn1={s7_dvt_tn1} dvt_tp2={s7_dvt_tp2} dvt_tn2={s7_dvt_tn2} dvt_tail0_0={s7_dvt_tail0_0} dvt_tail0_1={s7_dvt_tail0_1} dvt_tail0_2={s7_dvt_tail0_2} dvt_tail0_3={s7_dvt_tail0_3} dvt_tail1_0={s7_dvt_tail1_0} dvt_tail1_1={s7_dvt_tail1_1} dvt_tail1_2={s7_dvt_tail1_2} dvt_tail1_3={s7_dvt_tail1_3} dvt_tail2_0={s7_dvt_tail2_0} dvt_tail2_1={s7_dvt_tail2_1} dvt_tail2_2={s7_dvt_tail2_2} dvt_tail2_3={s7_dvt_tail2_3}
Xdac8 c8_0 c8_1 c8_2 c8_3 c8_4 c8_5 c8_6 c8_7 c8_8 thp8 thn8 vdd vss thr_dac
Xs8 outp outn thp8 thn8 cko2 q8 qb8 tq3 tq4 tq5 tqb3 tqb4 tqb5 vtap tq8 tqb8 vdd vss slicer
+ dvt_in_p={s8_dvt_in_p} dvt_in_n={s8_dvt_in_n} dvt_th_p={s8_dvt_th_p} dvt_th_n={s8_dvt_th_n} dvt_ln_p={s8_dvt_ln_p} dvt_ln_n={s8_dvt_ln_n} dvt_lp_p={s8_dvt_lp_p} dvt_lp_n={s8_dvt_lp_n}
+ dvt_tp0={s8_dvt_tp0} dvt_tn0={s8_dvt_tn0} dvt_tp1={s8_dvt_tp1} dvt_tn1={s8_dvt_tn1} dvt_tp2={s8_dvt_tp2} dvt_tn2={s8_dvt_tn2} dvt_tail0_0={s8_dvt_tail0_0} dvt_tail0_1={s8_dvt_tail0_1} dvt_tail0_2={s8_dvt_tail0_2} dvt_tail0_3={s8_dvt_tail0_3} dvt_tail1_0={s8_dvt_tail1_0} dvt_tail1_1={s8_dvt_tail1_1} dvt_tail1_2={s8_dvt_tail1_2} dvt_tail1_3={s8_dvt_tail1_3} dvt_tail2_0={s8_dvt_tail2_0} dvt_tail2_1={s8_dvt_tail2_1} dvt_tail2_2={s8_dvt_tail2_2} dvt_tail2_3={s8_dvt_tail2_3}
Xdac9 c9_0 c9_1 c9_2 c9_3 c9_4 c9_5 c9_6 c9_7 c9_8 thp9 thn9 vdd vss thr_dac
Xs9 outp outn thp9 thn9 cko3 q9 qb9 tq6 tq7 tq8 tqb6 tqb7 tqb8 vtap tq9 tqb9 vdd vss slicer
+ dvt_in_p={s9_dvt_in_p} dvt_in_n={s9_dvt_in_n} dvt_th_p={s9_dvt_th_p} dvt_th_n={s9_dvt_th_n} dvt_ln_p={s9_dvt_ln_p} dvt_ln_n={s9_dvt_ln_n} dvt_lp_p={s9_dvt_lp_p} dvt_lp_n={s9_dvt_lp_n}
+ dvt_tp0={s9_dvt_tp0} dvt_tn0={s9_dvt_tn0} dvt_tp1={s9_dvt_tp1} dvt_tn1={s9_dvt_tn1} dvt_tp2={s9_dvt_tp2} dvt_tn2={s9_dvt_tn2} dvt_tail0_0={s9_dvt_tail0_0} dvt_tail0_1={s9_dvt_tail0_1} dvt_tail0_2={s9_dvt_tail0_2} dvt_tail0_3={s9_dvt_tail0_3} dvt_tail1_0={s9_dvt_tail1_0} dvt_tail1_1={s9_dvt_tail1_1} dvt_tail1_2={s9_dvt_tail1_2} dvt_tail1_3={s9_dvt_tail1_3} dvt_tail2_0={s9_dvt_tail2_0} dvt_tail2_1={s9_dvt_tail2_1} dvt_tail2_2={s9_dvt_tail2_2} dvt_tail2_3={s9_dvt_tail2_3}
Xdac10 c10_0 c10_1 c10_2 c10_3 c10_4 c10_5 c10_6 c10_7 c10_8 thp10 thn10 vdd vss thr_dac
Xs10 outp outn thp10 thn10 cko3 q10 qb10 tq6 tq7 tq8 tqb6 tqb7 tqb8 vtap tq10 tqb10 vdd vss slicer
+ dvt_in_p={s10_dvt_in_p} dvt_in_n={s10_dvt_in_n} dvt_th_p={s10_dvt_th_p} dvt_th_n={s10_dvt_th_n} dvt_ln_p={s10_dvt_ln_p} dvt_ln_n={s10_dvt_ln_n} dvt_lp_p={s10_dvt_lp_p} dvt_lp_n={s10_dvt_lp_n}
+ dvt_tp0={s10_dvt_tp0} dvt_tn0={s10_dvt_tn0} dvt_tp1={s10_dvt_tp1} dvt_tn1={s10_dvt_tn1} dvt_tp2={s10_dvt_tp2} dvt_tn2={s10_dvt_tn2} dvt_tail0_0={s10_dvt_tail0_0} dvt_tail0_1={s10_dvt_tail0_1} dvt_tail0_2={s10_dvt_tail0_2} dvt_tail0_3={s10_dvt_tail0_3} dvt_tail1_0={s10_dvt_tail1_0} dvt_tail1_1={s10_dvt_tail1_1} dvt_tail1_2={s10_dvt_tail1_2} dvt_tail1_3={s10_dvt_tail1_3} dvt_tail2_0={s10_dvt_tail2_0} dvt_tail2_1={s10_dvt_tail2_1} dvt_tail2_2={s10_dvt_tail2_2} dvt_tail2_3={s10_dvt_tail2_3}
Xdac11 c11_0 c11_1 c11_2 c11_3 c11_4 c11_5 c11_6 c11_7 c11_8 thp11 thn11 vdd vss thr_dac
Xs11 outp outn thp11 thn11 cko3 q11 qb11 tq6 tq7 tq8 tqb6 tqb7 tqb8 vtap tq11 tqb11 vdd vss slicer
+ dvt_in_p={s11_dvt_in_p} dvt_in_n={s11_dvt_in_n} dvt_th_p={s11_dvt_th_p} dvt_th_n={s11_dvt_th_n} dvt_ln_p={s11_dvt_ln_p} dvt_ln_n={s11_dvt_ln_n} dvt_lp_p={s11_dvt_lp_p} dvt_lp_n={s11_dvt_lp_n}
+ dvt_tp0={s11_dvt_tp0} dvt_tn0={s11_dvt_tn0} dvt_tp1={s11_dvt_tp1} dvt_tn1={s11_dvt_tn1} dvt_tp2={s11_dvt_tp2} dvt_tn2={s11_dvt_tn2} dvt_tail0_0={s11_dvt_tail0_0} dvt_tail0_1={s11_dvt_tail0_1} dvt_tail0_2={s11_dvt_tail0_2} dvt_tail0_3={s11_dvt_tail0_3} dvt_tail1_0={s11_dvt_tail1_0} dvt_tail1_1={s11_dvt_tail1_1} dvt_tail1_2={s11_dvt_tail1_2} dvt_tail1_3={s11_dvt_tail1_3} dvt_tail2_0={s11_dvt_tail2_0} dvt_tail2_1={s11_dvt_tail2_1} dvt_tail2_2={s11_dvt_tail2_2} dvt_tail2_3={s11_dvt_tail2_3}

* tap nets: phase p's decisions to phase p + 1's three slicers, each net its hop's route at 0.2 fF/um
Cwtq0 tq0 vss {1.5f*wire*cfac} $ hop 0->1, 7.5 um
Cwtqb0 tqb0 vss {1.5f*wire*cfac} $ hop 0->1, 7.5 um
Cwtq1 tq1 vss {1.5f*wire*cfac} $ hop 0->1, 7.5 um
Cwtqb1 tqb1 vss {1.5f*wire*cfac} $ hop 0->1, 7.5 um
Cwtq2 tq2 vss {1.5f*wire*cfac} $ hop 0->1, 7.5 um
Cwtqb2 tqb2 vss {1.5f*wire*cfac} $ hop 0->1, 7.5 um
Cwtq3 tq3 vss {3f*wire*cfac} $ hop 1->2, 15 um
Cwtqb3 tqb3 vss {3f*wire*cfac} $ hop 1->2, 15 um
Cwtq4 tq4 vss {3f*wire*cfac} $ hop 1->2, 15 um
Cwtqb4 tqb4 vss {3f*wire*cfac} $ hop 1->2, 15 um
Cwtq5 tq5 vss {3f*wire*cfac} $ hop 1->2, 15 um
Cwtqb5 tqb5 vss {3f*wire*cfac} $ hop 1->2, 15 um
Cwtq6 tq6 vss {1.5f*wire*cfac} $ hop 2->3, 7.5 um
Cwtqb6 tqb6 vss {1.5f*wire*cfac} $ hop 2->3, 7.5 um
Cwtq7 tq7 vss {1.5f*wire*cfac} $ hop 2->3, 7.5 um
Cwtqb7 tqb7 vss {1.5f*wire*cfac} $ hop 2->3, 7.5 um
Cwtq8 tq8 vss {1.5f*wire*cfac} $ hop 2->3, 7.5 um
Cwtqb8 tqb8 vss {1.5f*wire*cfac} $ hop 2->3, 7.5 um
Cwtq9 tq9 vss {3f*wire*cfac} $ hop 3->0, 15 um
Cwtqb9 tqb9 vss {3f*wire*cfac} $ hop 3->0, 15 um
Cwtq10 tq10 vss {3f*wire*cfac} $ hop 3->0, 15 um
Cwtqb10 tqb10 vss {3f*wire*cfac} $ hop 3->0, 15 um
Cwtq11 tq11 vss {3f*wire*cfac} $ hop 3->0, 15 um
Cwtqb11 tqb11 vss {3f*wire*cfac} $ hop 3->0, 15 um
* the tap bias runs the bus's length to every bank
Cwvtap vtap vss {6f*wire*cfac} $ 30 um
.ends slicer_bank
