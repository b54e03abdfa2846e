.subckt ctle_replica repp repn rip rin m tp tn vx vtail tcal vdd vss
+ dvt_ref_p=0 dvt_ref_n=0 dvt_pad_p=0 dvt_pad_n=0 dvt_x_p=0 dvt_x_n=0

* reference ladder
* The sink mirrors the OTA tail column and the resistors scale with the loads, so m sits at the integrating
* nodes' common mode (one 0.24 V drop below vdd) and rip - rin is 12 mV.
rtop vdd lrp {12.90k*rfac}
rlp lrp m {0.503k*rfac}
rln m lrn {0.503k*rfac}
nsink lrn vtail vss vss nmos_slvt l=20n nfin=8 asej={8*729e-18} adej={8*729e-18} psej={8*54e-9} pdej={8*54e-9} $ 18 uA, ladder taps stay low impedance for the muxes

* calibration inverter
nicp tcalb tcal vdd vdd pmos_lvt l=20n nfin=1 asej={729e-18} adej={729e-18} psej={54e-9} pdej={54e-9}
nicn tcalb tcal vss vss nmos_lvt l=20n nfin=1 asej={729e-18} adej={729e-18} psej={54e-9} pdej={54e-9}

* input muxes: the ladder taps while running, the midpoint in calibration
* They feed the reference pair's gates and ctle_tune's 30k summing resistors.
ntrp_n rip tcalb lrp vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
ntrp_p rip tcal lrp vdd pmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
ntrm_n rip tcal m vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
ntrm_p rip tcalb m vdd pmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
ntnp_n rin tcalb lrn vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
ntnp_p rin tcal lrn vdd pmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
ntnm_n rin tcal m vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
ntnm_p rin tcalb m vdd pmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}

* trim: the DAC's +-340 mV divided to +-17 mV around m, read by the padding pair, so a step is 0.13 mV and the range
* +-34 mV, five sigma of the replica's and the amplifier's offsets referred to its input
rtp1 tp tap {1meg*rfac}
rtp2 tap m {52k*rfac}
rtn2 m tan {52k*rfac}
rtn1 tan tn {1meg*rfac}

* replica node, a scaled copy of an integrating node: same density, drop and cancelled share
nrefp repn rip tref vss nmos_slvt l=20n nfin=96 asej={96*729e-18} adej={96*729e-18} psej={96*54e-9} pdej={96*54e-9} delvtrand={dvt_ref_p} $ reference OTA, 96 fins for its share of a 6 mV offset
nrefn repp rin tref vss nmos_slvt l=20n nfin=96 asej={96*729e-18} adej={96*729e-18} psej={96*54e-9} pdej={96*54e-9} delvtrand={dvt_ref_n}
nreft tref vtail vss vss nmos_slvt l=20n nfin=384 asej={384*729e-18} adej={384*729e-18} psej={384*54e-9} pdej={384*54e-9} $ 4 tail fins a pair fin, the OTAs' density
npadp repn tap tpad vss nmos_slvt l=20n nfin=192 asej={192*729e-18} adej={192*729e-18} psej={192*54e-9} pdej={192*54e-9} delvtrand={dvt_pad_p} $ padding, brings the node's total gm R to an integrating node's and the gain to 1.5
npadn repp tan tpad vss nmos_slvt l=20n nfin=192 asej={192*729e-18} adej={192*729e-18} psej={192*54e-9} pdej={192*54e-9} delvtrand={dvt_pad_n}
npadt tpad vtail vss vss nmos_slvt l=20n nfin=768 asej={768*729e-18} adej={768*729e-18} psej={768*54e-9} pdej={768*54e-9}
nxp repn repp tx vss nmos_slvt l=20n nfin=112 asej={112*729e-18} adej={112*729e-18} psej={112*54e-9} pdej={112*54e-9} delvtrand={dvt_x_p} $ cross-coupled, 0.39 of the signal fins as on every node
nxn repp repn tx vss nmos_slvt l=20n nfin=112 asej={112*729e-18} adej={112*729e-18} psej={112*54e-9} pdej={112*54e-9} delvtrand={dvt_x_n}
nxt tx vx vss vss nmos_slvt l=20n nfin=146 asej={146*729e-18} adej={146*729e-18} psej={146*54e-9} pdej={146*54e-9} $ 1.3 tail fins a pair fin, room to triple its current at ss
rrp vdd repp {165.5*rfac} $ 0.24 V drop at tt
rrn vdd repn {165.5*rfac}

* wire loads
c1 repp vss {0.15f*wire*cfac}
c2 repn vss {0.15f*wire*cfac}
c3 rip vss {0.15f*wire*cfac}
c4 rin vss {0.15f*wire*cfac}
c5 m vss {0.15f*wire*cfac}
c6 lrp vss {0.15f*wire*cfac}
c7 lrn vss {0.15f*wire*cfac}
c8 tap vss {0.15f*wire*cfac}
c9 tan vss {0.15f*wire*cfac}
c10 tref vss {0.15f*wire*cfac}
c11 tpad vss {0.15f*wire*cfac}
c12 tx vss {0.15f*wire*cfac}
c13 tcalb vss {0.15f*wire*cfac}
.ends
