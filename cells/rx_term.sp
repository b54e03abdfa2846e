.subckt rx_term padp padn inp inn cal calb vcm vdd vss

* pad and esd
Cpadp padp vss {150f*cfac}
Cpadn padn vss {150f*cfac}

* termination
Rtermp padp midp {25.00*rfac} $ with Rtermp2 the pad still sees 50 ohm a side
Rtermp2 midp tap {25.00*rfac} $ the CTLE reads its half of the pad swing, inside the input pair's range
Rtermn padn midn {25.00*rfac} $ as Rtermp
Rtermn2 midn tap {25.00*rfac} $ as Rtermp2
Ctap tap vss {2p*cfac} $ common-mode return, 25 ohm with it cuts in near 3 GHz

* coupling, inner plates biased to vcm
Ccoupp midp platep {500f*cfac}
Ccoupn midn platen {500f*cfac}
Rbiasp platep vcm {2.56meg*rfac} $ four times the first plan's 640k, holds the coupling corner under 0.2 MHz at ff
Rbiasn platen vcm {2.56meg*rfac}

* series switches, open in calibration
* pmos carries most of the conductance, the nmos has only 0.25 V of overdrive at vcm
Nserp_n platep calb inp vss nmos_slvt l=20n nfin=24 asej={24*729e-18} adej={24*729e-18} psej={24*54e-9} pdej={24*54e-9}
Nserp_p platep cal inp vdd pmos_slvt l=20n nfin=40 asej={40*729e-18} adej={40*729e-18} psej={40*54e-9} pdej={40*54e-9}
Nsern_n platen calb inn vss nmos_slvt l=20n nfin=24 asej={24*729e-18} adej={24*729e-18} psej={24*54e-9} pdej={24*54e-9}
Nsern_p platen cal inn vdd pmos_slvt l=20n nfin=40 asej={40*729e-18} adej={40*729e-18} psej={40*54e-9} pdej={40*54e-9}

* shunts to vcm, closed in calibration
Nshp_n inp cal vcm vss nmos_slvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
Nshp_p inp calb vcm vdd pmos_slvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
Nshn_n inn cal vcm vss nmos_slvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
Nshn_p inn calb vcm vdd pmos_slvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}

* differential short, closed in calibration
Nsh_n inp cal inn vss nmos_slvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={4*54e-9} pdej={4*54e-9}
Nsh_p inp calb inn vdd pmos_slvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={4*54e-9} pdej={4*54e-9}

* wire
Cwtap tap vss {0.15f*wire*cfac}
Cwplatep platep vss {0.15f*wire*cfac}
Cwplaten platen vss {0.15f*wire*cfac}
Cwinp inp vss {0.15f*wire*cfac}
Cwinn inn vss {0.15f*wire*cfac}
.ends rx_term
