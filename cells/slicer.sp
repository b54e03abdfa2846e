.subckt slicer inp inn thp thn ck q qb tp0 tp1 tp2 tn0 tn1 tn2 vtap tq tqb vdd vss
+ dvt_in_p=0 dvt_in_n=0 dvt_th_p=0 dvt_th_n=0 dvt_ln_p=0 dvt_ln_n=0 dvt_lp_p=0 dvt_lp_n=0
+ dvt_tp0=0 dvt_tn0=0 dvt_tp1=0 dvt_tn1=0 dvt_tp2=0 dvt_tn2=0
+ dvt_tail0_0=0 dvt_tail0_1=0 dvt_tail0_2=0 dvt_tail0_3=0 dvt_tail1_0=0 dvt_tail1_1=0 dvt_tail1_2=0 dvt_tail1_3=0 dvt_tail2_0=0 dvt_tail2_1=0 dvt_tail2_2=0 dvt_tail2_3=0

* clocked tail, 12 fins for the aperture: 8.4 ps at ss before the tap pairs loaded dp and dn, 9.4 ps at tt with them
Ntail tail ck vss vss nmos_lvt l=20n nfin=12 asej={12*729e-18} adej={12*729e-18} psej={12*54e-9} pdej={12*54e-9}

* signal pair, 4 fins for 0.2 to 0.3 fF on the bus
Nin_p dp inp tail vss nmos_lvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={4*54e-9} pdej={4*54e-9} delvtrand={dvt_in_p}
Nin_n dn inn tail vss nmos_lvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={4*54e-9} pdej={4*54e-9} delvtrand={dvt_in_n}

* threshold pair, equal to the signal pair so the threshold is thp - thn at equal common mode
Nth_p dn thp tail vss nmos_lvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={4*54e-9} pdej={4*54e-9} delvtrand={dvt_th_p}
Nth_n dp thn tail vss nmos_lvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={4*54e-9} pdej={4*54e-9} delvtrand={dvt_th_n}

* cross-coupled latch; setb falls when inp - inn exceeds the threshold
Nln_p setb rstb dp vss nmos_lvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={4*54e-9} pdej={4*54e-9} delvtrand={dvt_ln_p}
Nln_n rstb setb dn vss nmos_lvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={4*54e-9} pdej={4*54e-9} delvtrand={dvt_ln_n}
Nlp_p setb rstb vdd vdd pmos_lvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={4*54e-9} pdej={4*54e-9} delvtrand={dvt_lp_p}
Nlp_n rstb setb vdd vdd pmos_lvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={4*54e-9} pdej={4*54e-9} delvtrand={dvt_lp_n}

* precharge of outputs and pair drains while ck is low
Npc_sp setb ck vdd vdd pmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
Npc_rn rstb ck vdd vdd pmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
Npc_dp dp ck vdd vdd pmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
Npc_dn dn ck vdd vdd pmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}

* output buffers, two inverters a side. The first gives setb and rstb equal loads whatever the latch holds;
* a nand hung on them directly loads the side that last went low more and adds a memory of several mV.
Nsp1 sa setb vdd vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Nsn1 sa setb vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Nrp1 ra rstb vdd vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Nrn1 ra rstb vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Nsp2 sb sa vdd vdd pmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
Nsn2 sb sa vss vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
Nrp2 rb ra vdd vdd pmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
Nrn2 rb ra vss vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}

* SR latch of two nands, q = nand(sb, qb), qb = nand(rb, q). Nqn2 has one fin more than its twin so the latch
* powers up with q low and the operating point has no symmetric solution to stall on.
Nqp1 q sb vdd vdd pmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
Nqp2 q qb vdd vdd pmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
Nqn1 q sb qs vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
Nqn2 qs qb vss vss nmos_lvt l=20n nfin=3 asej={3*729e-18} adej={3*729e-18} psej={3*54e-9} pdej={3*54e-9}
Nbp1 qb rb vdd vdd pmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
Nbp2 qb q vdd vdd pmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
Nbn1 qb rb bs vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
Nbn2 bs q vss vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}

* one-tap DFE. Pair j takes the previous phase's decision j at CMOS levels: tp{j} high (that slicer decided 1)
* steers the pair's tail to dn, as the threshold pair does, and tn{j} high steers it to dp, so the three pairs
* move the trip point by h1 times the previous level a (-3, -1, +1, +3). Both nets are low from the previous
* slicer's precharge until its next decision, and the pair is then off.
* The tail of pair j is a stack of four 3-fin slvt devices on vtap over 120k to vss, half the width of the
* replica in dfe_dac over twice its resistor. Most of the weight is the charge that the stack's channel takes at
* the clock edge, which vtap sets: with vtap held, the trip moved the same with 60k as with the resistor open.
* A clocked device joins the pair to its stack only while the slicer evaluates, and the stack's top is held at
* vss while it precharges. A stack hung straight on the switches charges to a threshold below the precharged
* drains and gives that charge back into the falling drain at the clock edge, which left 3 mV a unit.
Ntp0 dn tp0 ts0 vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9} delvtrand={dvt_tp0} $ a switch: 2 fins keep its drop small and its gate load on the tap net near 0.1 fF
Ntn0 dp tn0 ts0 vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9} delvtrand={dvt_tn0} $ its twin
Nck0 ts0 ck tb0 vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9} $ clocked join, 2 fins as the switches
Nt0_0 tb0 vtap tm0_1 vss nmos_slvt l=20n nfin=3 asej={3*729e-18} adej={3*729e-18} psej={3*54e-9} pdej={3*54e-9} delvtrand={dvt_tail0_0}
Nt0_1 tm0_1 vtap tm0_2 vss nmos_slvt l=20n nfin=3 asej={3*729e-18} adej={3*729e-18} psej={3*54e-9} pdej={3*54e-9} delvtrand={dvt_tail0_1}
Nt0_2 tm0_2 vtap tm0_3 vss nmos_slvt l=20n nfin=3 asej={3*729e-18} adej={3*729e-18} psej={3*54e-9} pdej={3*54e-9} delvtrand={dvt_tail0_2}
Nt0_3 tm0_3 vtap tr0 vss nmos_slvt l=20n nfin=3 asej={3*729e-18} adej={3*729e-18} psej={3*54e-9} pdej={3*54e-9} delvtrand={dvt_tail0_3}
Rt0 tr0 vss {120k*rfac} $ degeneration, twice the replica's at half its width
Ntp1 dn tp1 ts1 vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9} delvtrand={dvt_tp1} $ a switch: 2 fins keep its drop small and its gate load on the tap net near 0.1 fF
Ntn1 dp tn1 ts1 vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9} delvtrand={dvt_tn1} $ its twin
Nck1 ts1 ck tb1 vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9} $ clocked join, 2 fins as the switches
Nt1_0 tb1 vtap tm1_1 vss nmos_slvt l=20n nfin=3 asej={3*729e-18} adej={3*729e-18} psej={3*54e-9} pdej={3*54e-9} delvtrand={dvt_tail1_0}
Nt1_1 tm1_1 vtap tm1_2 vss nmos_slvt l=20n nfin=3 asej={3*729e-18} adej={3*729e-18} psej={3*54e-9} pdej={3*54e-9} delvtrand={dvt_tail1_1}
Nt1_2 tm1_2 vtap tm1_3 vss nmos_slvt l=20n nfin=3 asej={3*729e-18} adej={3*729e-18} psej={3*54e-9} pdej={3*54e-9} delvtrand={dvt_tail1_2}
Nt1_3 tm1_3 vtap tr1 vss nmos_slvt l=20n nfin=3 asej={3*729e-18} adej={3*729e-18} psej={3*54e-9} pdej={3*54e-9} delvtrand={dvt_tail1_3}
Rt1 tr1 vss {120k*rfac} $ degeneration, twice the replica's at half its width
Ntp2 dn tp2 ts2 vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9} delvtrand={dvt_tp2} $ a switch: 2 fins keep its drop small and its gate load on the tap net near 0.1 fF
Ntn2 dp tn2 ts2 vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9} delvtrand={dvt_tn2} $ its twin
Nck2 ts2 ck tb2 vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9} $ clocked join, 2 fins as the switches
Nt2_0 tb2 vtap tm2_1 vss nmos_slvt l=20n nfin=3 asej={3*729e-18} adej={3*729e-18} psej={3*54e-9} pdej={3*54e-9} delvtrand={dvt_tail2_0}
Nt2_1 tm2_1 vtap tm2_2 vss nmos_slvt l=20n nfin=3 asej={3*729e-18} adej={3*729e-18} psej={3*54e-9} pdej={3*54e-9} delvtrand={dvt_tail2_1}
Nt2_2 tm2_2 vtap tm2_3 vss nmos_slvt l=20n nfin=3 asej={3*729e-18} adej={3*729e-18} psej={3*54e-9} pdej={3*54e-9} delvtrand={dvt_tail2_2}
Nt2_3 tm2_3 vtap tr2 vss nmos_slvt l=20n nfin=3 asej={3*729e-18} adej={3*729e-18} psej={3*54e-9} pdej={3*54e-9} delvtrand={dvt_tail2_3}
Rt2 tr2 vss {120k*rfac} $ degeneration, twice the replica's at half its width
* dummies: the same switches with crossed gates, clocked join and stack with its gates at vss, so that an edge of
* a tap net couples into dp and dn alike and the charge that the stack's top takes at the clock edge is taken from
* both sides; at h1 = 0 a previous decision then loads dp and dn alike. The stack of four leaks as the tail's own
* does: a single off device in its place leaks about twice as much and moves the trip point by 0.8 mV a pair.
Ndp0 dp tp0 td0 vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9} $ as Ntn0, gate crossed
Ndn0 dn tn0 td0 vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9} $ as Ntp0, gate crossed
Ndk0 td0 ck tdb0 vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9} $ as Nck0
Ndt0_0 tdb0 vss tdm0_1 vss nmos_slvt l=20n nfin=3 asej={3*729e-18} adej={3*729e-18} psej={3*54e-9} pdej={3*54e-9} $ as Nt0_0, gate at vss
Ndt0_1 tdm0_1 vss tdm0_2 vss nmos_slvt l=20n nfin=3 asej={3*729e-18} adej={3*729e-18} psej={3*54e-9} pdej={3*54e-9} $ as Nt0_1, gate at vss
Ndt0_2 tdm0_2 vss tdm0_3 vss nmos_slvt l=20n nfin=3 asej={3*729e-18} adej={3*729e-18} psej={3*54e-9} pdej={3*54e-9} $ as Nt0_2, gate at vss
Ndt0_3 tdm0_3 vss vss vss nmos_slvt l=20n nfin=3 asej={3*729e-18} adej={3*729e-18} psej={3*54e-9} pdej={3*54e-9} $ as Nt0_3, gate at vss
Ndp1 dp tp1 td1 vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9} $ as Ntn1, gate crossed
Ndn1 dn tn1 td1 vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9} $ as Ntp1, gate crossed
Ndk1 td1 ck tdb1 vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9} $ as Nck1
Ndt1_0 tdb1 vss tdm1_1 vss nmos_slvt l=20n nfin=3 asej={3*729e-18} adej={3*729e-18} psej={3*54e-9} pdej={3*54e-9} $ as Nt1_0, gate at vss
Ndt1_1 tdm1_1 vss tdm1_2 vss nmos_slvt l=20n nfin=3 asej={3*729e-18} adej={3*729e-18} psej={3*54e-9} pdej={3*54e-9} $ as Nt1_1, gate at vss
Ndt1_2 tdm1_2 vss tdm1_3 vss nmos_slvt l=20n nfin=3 asej={3*729e-18} adej={3*729e-18} psej={3*54e-9} pdej={3*54e-9} $ as Nt1_2, gate at vss
Ndt1_3 tdm1_3 vss vss vss nmos_slvt l=20n nfin=3 asej={3*729e-18} adej={3*729e-18} psej={3*54e-9} pdej={3*54e-9} $ as Nt1_3, gate at vss
Ndp2 dp tp2 td2 vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9} $ as Ntn2, gate crossed
Ndn2 dn tn2 td2 vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9} $ as Ntp2, gate crossed
Ndk2 td2 ck tdb2 vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9} $ as Nck2
Ndt2_0 tdb2 vss tdm2_1 vss nmos_slvt l=20n nfin=3 asej={3*729e-18} adej={3*729e-18} psej={3*54e-9} pdej={3*54e-9} $ as Nt2_0, gate at vss
Ndt2_1 tdm2_1 vss tdm2_2 vss nmos_slvt l=20n nfin=3 asej={3*729e-18} adej={3*729e-18} psej={3*54e-9} pdej={3*54e-9} $ as Nt2_1, gate at vss
Ndt2_2 tdm2_2 vss tdm2_3 vss nmos_slvt l=20n nfin=3 asej={3*729e-18} adej={3*729e-18} psej={3*54e-9} pdej={3*54e-9} $ as Nt2_2, gate at vss
Ndt2_3 tdm2_3 vss vss vss nmos_slvt l=20n nfin=3 asej={3*729e-18} adej={3*729e-18} psej={3*54e-9} pdej={3*54e-9} $ as Nt2_3, gate at vss
* the tops of the tail and of its dummy are both held at vss while the slicer precharges, by a 1-fin device on
* the slicer's own tail node, which floats up to about 0.43 V in precharge and falls to 0.1 V as the slicer
* evaluates: otherwise the tail's top sits at vss only when its stack conducts (codes 1 and up) and the dummy's
* floats up on leakage, and the charge that the top takes at the clock edge steps the trip by 1.5 mV a unit at code 1
Nz0 tb0 tail vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9} $ precharge hold of the tail's top
Ndz0 tdb0 tail vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9} $ the same on the dummy
Nz1 tb1 tail vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9} $ precharge hold of the tail's top
Ndz1 tdb1 tail vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9} $ the same on the dummy
Nz2 tb2 tail vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9} $ precharge hold of the tail's top
Ndz2 tdb2 tail vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9} $ the same on the dummy
* 1 Gohm from every tap node to vss: with vtap and the tap nets at 0 these nodes have no other path, and the
* operating point has no solution on floating nodes. Each carries under a nA.
Rbl_ts0 ts0 vss {1G*rfac}
Rbl_tb0 tb0 vss {1G*rfac}
Rbl_tm0_1 tm0_1 vss {1G*rfac}
Rbl_tm0_2 tm0_2 vss {1G*rfac}
Rbl_tm0_3 tm0_3 vss {1G*rfac}
Rbl_td0 td0 vss {1G*rfac}
Rbl_tdb0 tdb0 vss {1G*rfac}
Rbl_tdm0_1 tdm0_1 vss {1G*rfac}
Rbl_tdm0_2 tdm0_2 vss {1G*rfac}
Rbl_tdm0_3 tdm0_3 vss {1G*rfac}
Rbl_ts1 ts1 vss {1G*rfac}
Rbl_tb1 tb1 vss {1G*rfac}
Rbl_tm1_1 tm1_1 vss {1G*rfac}
Rbl_tm1_2 tm1_2 vss {1G*rfac}
Rbl_tm1_3 tm1_3 vss {1G*rfac}
Rbl_td1 td1 vss {1G*rfac}
Rbl_tdb1 tdb1 vss {1G*rfac}
Rbl_tdm1_1 tdm1_1 vss {1G*rfac}
Rbl_tdm1_2 tdm1_2 vss {1G*rfac}
Rbl_tdm1_3 tdm1_3 vss {1G*rfac}
Rbl_ts2 ts2 vss {1G*rfac}
Rbl_tb2 tb2 vss {1G*rfac}
Rbl_tm2_1 tm2_1 vss {1G*rfac}
Rbl_tm2_2 tm2_2 vss {1G*rfac}
Rbl_tm2_3 tm2_3 vss {1G*rfac}
Rbl_td2 td2 vss {1G*rfac}
Rbl_tdb2 tdb2 vss {1G*rfac}
Rbl_tdm2_1 tdm2_1 vss {1G*rfac}
Rbl_tdm2_2 tdm2_2 vss {1G*rfac}
Rbl_tdm2_3 tdm2_3 vss {1G*rfac}

* tap net drivers, an inverter on each latch output ahead of the buffers: tq rises when setb falls (decision 1),
* tqb when rstb falls. Only the rising edge is in the loop, so the pmos is slvt and 8 fins: it starts to pull up
* as soon as the latch output begins to fall, and takes 3 fF of net and six tap gates to 90 % inside the UI at ss
* (the 4-fin lvt pmos of the first cut left the long hop 26 ps late there). The nmos clears the net while the
* slicer precharges; with one fin the net was still at 0.12 V at ss when the slicer's next decision came, and
* it coupled back into the latch as a memory of the last decision.
Ntq_p tq setb vdd vdd pmos_slvt l=20n nfin=8 asej={8*729e-18} adej={8*729e-18} psej={8*54e-9} pdej={8*54e-9}
Ntq_n tq setb vss vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
Ntb_p tqb rstb vdd vdd pmos_slvt l=20n nfin=8 asej={8*729e-18} adej={8*729e-18} psej={8*54e-9} pdej={8*54e-9}
Ntb_n tqb rstb vss vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}

* wire loads
Cw_tail tail vss {0.15f*wire*cfac}
Cw_dp dp vss {0.15f*wire*cfac}
Cw_dn dn vss {0.15f*wire*cfac}
Cw_setb setb vss {0.15f*wire*cfac}
Cw_rstb rstb vss {0.15f*wire*cfac}
Cw_sa sa vss {0.15f*wire*cfac}
Cw_ra ra vss {0.15f*wire*cfac}
Cw_sb sb vss {0.15f*wire*cfac}
Cw_rb rb vss {0.15f*wire*cfac}
Cw_qs qs vss {0.15f*wire*cfac}
Cw_bs bs vss {0.15f*wire*cfac}
Cw_q q vss {0.15f*wire*cfac}
Cw_qb qb vss {0.15f*wire*cfac}

* tap wire loads; the tap nets' own routes are slicer_bank's
Cw_ts0 ts0 vss {0.15f*wire*cfac}
Cw_tb0 tb0 vss {0.15f*wire*cfac}
Cw_tm0_1 tm0_1 vss {0.15f*wire*cfac}
Cw_tm0_2 tm0_2 vss {0.15f*wire*cfac}
Cw_tm0_3 tm0_3 vss {0.15f*wire*cfac}
Cw_tr0 tr0 vss {0.15f*wire*cfac}
Cw_td0 td0 vss {0.15f*wire*cfac}
Cw_tdb0 tdb0 vss {0.15f*wire*cfac}
Cw_tdm0_1 tdm0_1 vss {0.15f*wire*cfac}
Cw_tdm0_2 tdm0_2 vss {0.15f*wire*cfac}
Cw_tdm0_3 tdm0_3 vss {0.15f*wire*cfac}
Cw_ts1 ts1 vss {0.15f*wire*cfac}
Cw_tb1 tb1 vss {0.15f*wire*cfac}
Cw_tm1_1 tm1_1 vss {0.15f*wire*cfac}
Cw_tm1_2 tm1_2 vss {0.15f*wire*cfac}
Cw_tm1_3 tm1_3 vss {0.15f*wire*cfac}
Cw_tr1 tr1 vss {0.15f*wire*cfac}
Cw_td1 td1 vss {0.15f*wire*cfac}
Cw_tdb1 tdb1 vss {0.15f*wire*cfac}
Cw_tdm1_1 tdm1_1 vss {0.15f*wire*cfac}
Cw_tdm1_2 tdm1_2 vss {0.15f*wire*cfac}
Cw_tdm1_3 tdm1_3 vss {0.15f*wire*cfac}
Cw_ts2 ts2 vss {0.15f*wire*cfac}
Cw_tb2 tb2 vss {0.15f*wire*cfac}
Cw_tm2_1 tm2_1 vss {0.15f*wire*cfac}
Cw_tm2_2 tm2_2 vss {0.15f*wire*cfac}
Cw_tm2_3 tm2_3 vss {0.15f*wire*cfac}
Cw_tr2 tr2 vss {0.15f*wire*cfac}
Cw_td2 td2 vss {0.15f*wire*cfac}
Cw_tdb2 tdb2 vss {0.15f*wire*cfac}
Cw_tdm2_1 tdm2_1 vss {0.15f*wire*cfac}
Cw_tdm2_2 tdm2_2 vss {0.15f*wire*cfac}
Cw_tdm2_3 tdm2_3 vss {0.15f*wire*cfac}
Cw_tq tq vss {0.15f*wire*cfac}
Cw_tqb tqb vss {0.15f*wire*cfac}

.ends slicer
