.subckt ctle_dummy inp inn outp outn bias vdd vss fins=4 tails=16

* sram devices: a slvt pair sits at zero gate and drain voltage against its floating source, where it conducts
* 90 uS a device at 105 C across the node it loads
n1 outn inp tail vss nmos_sram l=20n nfin={fins} asej={fins*729e-18} adej={fins*729e-18} psej={fins*54e-9} pdej={fins*54e-9} $ same geometry as the OTA pair
n2 outp inn tail vss nmos_sram l=20n nfin={fins} asej={fins*729e-18} adej={fins*729e-18} psej={fins*54e-9} pdej={fins*54e-9} $ matched to n1
n3 tail vss vss vss nmos_sram l=20n nfin={tails} asej={tails*729e-18} adej={tails*729e-18} psej={tails*54e-9} pdej={tails*54e-9} $ tail held off

c1 tail vss {0.15f*wire*cfac}
.ends
