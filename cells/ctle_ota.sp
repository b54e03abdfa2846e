.subckt ctle_ota inp inn outp outn bias vdd vss fins=4 tails=16 dvt_p=0 dvt_n=0

* input pair
n1 outn inp tail vss nmos_slvt l=20n nfin={fins} asej={fins*729e-18} adej={fins*729e-18} psej={fins*54e-9} pdej={fins*54e-9} delvtrand={dvt_p} $ lowest threshold, keeps the tail above 0.1 V at ss
n2 outp inn tail vss nmos_slvt l=20n nfin={fins} asej={fins*729e-18} adej={fins*729e-18} psej={fins*54e-9} pdej={fins*54e-9} delvtrand={dvt_n} $ matched to n1

* tail
n3 tail bias vss vss nmos_slvt l=20n nfin={tails} asej={tails*729e-18} adej={tails*729e-18} psej={tails*54e-9} pdej={tails*54e-9} $ mirrors the bias tail column; the tails per pair fin set the pair's current density

c1 tail vss {0.15f*wire*cfac}
.ends
