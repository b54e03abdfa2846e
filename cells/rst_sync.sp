.subckt rst_sync rst ck0 ck1 ck2 ck3 rst0 rst1 rst2 rst3 vdd vss

* local clocks, one equal inverter load on each phase
Nnk0 kb0 ck0 vss vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
Npk0 kb0 ck0 vdd vdd pmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
Nnj0 k0 kb0 vss vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9} $ two flops and a latch on ck0
Npj0 k0 kb0 vdd vdd pmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
Nnk1 kb1 ck1 vss vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
Npk1 kb1 ck1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
Nnj1 k1 kb1 vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Npj1 k1 kb1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Nnk2 kb2 ck2 vss vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
Npk2 kb2 ck2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
Nnj2 k2 kb2 vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Npj2 k2 kb2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Nnk3 kb3 ck3 vss vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
Npk3 kb3 ck3 vdd vdd pmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
Nnj3 k3 kb3 vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Npj3 k3 kb3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}

* first synchroniser flop on ck0, may go metastable, minimum fins with a whole period to resolve
Nnia rst kb0 ma vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Npia rst k0 ma vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Nnma ma1 ma vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Npma ma1 ma vdd vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Nnna ma2 ma1 vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Npna ma2 ma1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Nnfa ma2 k0 ma vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Npfa ma2 kb0 ma vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Nnja ma2 k0 sa vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Npja ma2 kb0 sa vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Nnsa sa1 sa vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Npsa sa1 sa vdd vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Nnta sa2 sa1 vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Npta sa2 sa1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Nnga sa2 kb0 sa vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Npga sa2 k0 sa vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}

* second synchroniser flop on ck0
Nnib sa2 kb0 mb vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Npib sa2 k0 mb vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Nnmb mb1 mb vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Npmb mb1 mb vdd vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Nnnb mb2 mb1 vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Npnb mb2 mb1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Nnfb mb2 k0 mb vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Npfb mb2 kb0 mb vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Nnjb mb2 k0 sb vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Npjb mb2 kb0 sb vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Nnsb sb1 sb vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Npsb sb1 sb vdd vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Nntb q0 sb1 vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Nptb q0 sb1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Nngb q0 kb0 sb vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Npgb q0 k0 sb vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}

* Every retiming stage is a latch open while its phase is low, so rst_p settles in the low half and its
* divider takes it on the following high half. A latch open on the high half would race the divider it resets.

* rst0, a latch open while ck0 is low
Nni0 q0 kb0 n0 vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9} $ minimum fins but the pass gate and the output
Npi0 q0 k0 n0 vdd pmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
Nnl0 n0b n0 vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Npl0 n0b n0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Nno0 rst0 n0b vss vss nmos_lvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={4*54e-9} pdej={4*54e-9} $ divider reset and the next latch
Npo0 rst0 n0b vdd vdd pmos_lvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={4*54e-9} pdej={4*54e-9}
Nnf0 rst0 k0 n0 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Npf0 rst0 kb0 n0 vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}

* rst1, a latch open while ck1 is low, as rst0
Nni1 rst0 kb1 n1 vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
Npi1 rst0 k1 n1 vdd pmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
Nnl1 n1b n1 vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Npl1 n1b n1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Nno1 rst1 n1b vss vss nmos_lvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={4*54e-9} pdej={4*54e-9}
Npo1 rst1 n1b vdd vdd pmos_lvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={4*54e-9} pdej={4*54e-9}
Nnf1 rst1 k1 n1 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Npf1 rst1 kb1 n1 vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}

* rst2, a latch open while ck2 is low, as rst0
Nni2 rst1 kb2 n2 vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
Npi2 rst1 k2 n2 vdd pmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
Nnl2 n2b n2 vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Npl2 n2b n2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Nno2 rst2 n2b vss vss nmos_lvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={4*54e-9} pdej={4*54e-9}
Npo2 rst2 n2b vdd vdd pmos_lvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={4*54e-9} pdej={4*54e-9}
Nnf2 rst2 k2 n2 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Npf2 rst2 kb2 n2 vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}

* rst3, a latch open while ck3 is low, as rst0
Nni3 rst2 kb3 n3 vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
Npi3 rst2 k3 n3 vdd pmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*54e-9} pdej={2*54e-9}
Nnl3 n3b n3 vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Npl3 n3b n3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Nno3 rst3 n3b vss vss nmos_lvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={4*54e-9} pdej={4*54e-9}
Npo3 rst3 n3b vdd vdd pmos_lvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={4*54e-9} pdej={4*54e-9}
Nnf3 rst3 k3 n3 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}
Npf3 rst3 kb3 n3 vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={1*54e-9} pdej={1*54e-9}

* wire
Cw1 kb0 vss {0.15f*wire*cfac}
Cw2 k0 vss {0.15f*wire*cfac}
Cw3 kb1 vss {0.15f*wire*cfac}
Cw4 k1 vss {0.15f*wire*cfac}
Cw5 kb2 vss {0.15f*wire*cfac}
Cw6 k2 vss {0.15f*wire*cfac}
Cw7 kb3 vss {0.15f*wire*cfac}
Cw8 k3 vss {0.15f*wire*cfac}
Cw9 ma vss {0.15f*wire*cfac}
Cw10 ma1 vss {0.15f*wire*cfac}
Cw11 ma2 vss {0.15f*wire*cfac}
Cw12 sa vss {0.15f*wire*cfac}
Cw13 sa1 vss {0.15f*wire*cfac}
Cw14 sa2 vss {0.15f*wire*cfac}
Cw15 mb vss {0.15f*wire*cfac}
Cw16 mb1 vss {0.15f*wire*cfac}
Cw17 mb2 vss {0.15f*wire*cfac}
Cw18 sb vss {0.15f*wire*cfac}
Cw19 sb1 vss {0.15f*wire*cfac}
Cw30 q0 vss {0.15f*wire*cfac}
Cw31 n0 vss {0.15f*wire*cfac}
Cw32 n0b vss {0.15f*wire*cfac}
Cw20 rst0 vss {0.15f*wire*cfac}
Cw21 n1 vss {0.15f*wire*cfac}
Cw22 n1b vss {0.15f*wire*cfac}
Cw23 rst1 vss {0.15f*wire*cfac}
Cw24 n2 vss {0.15f*wire*cfac}
Cw25 n2b vss {0.15f*wire*cfac}
Cw26 rst2 vss {0.15f*wire*cfac}
Cw27 n3 vss {0.15f*wire*cfac}
Cw28 n3b vss {0.15f*wire*cfac}
Cw29 rst3 vss {0.15f*wire*cfac}
.ends rst_sync
