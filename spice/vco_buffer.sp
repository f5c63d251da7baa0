* Ring-to-rail clock buffer

.subckt vco_buffer p n ckp ckn vdd vss

* input inverters, a light load on the ring
Nn_a a p vss vss nmos_lvt l=21n nfin=2  $ small against the ring node, trip point near vdd/2 with the 2-fin PMOS
Np_a a p vdd vdd pmos_lvt l=21n nfin=2
Nn_b b n vss vss nmos_lvt l=21n nfin=2
Np_b b n vdd vdd pmos_lvt l=21n nfin=2

* weak cross-coupled pair, holds a and b complementary
Nn_ka a b vss vss nmos_lvt l=21n nfin=1  $ half the input inverter, corrects skew without slowing the edge
Np_ka a b vdd vdd pmos_lvt l=21n nfin=1
Nn_kb b a vss vss nmos_lvt l=21n nfin=1
Np_kb b a vdd vdd pmos_lvt l=21n nfin=1

* output inverters
Nn_p ckp a vss vss nmos_lvt l=21n nfin=4  $ fan-out of 1 into an 8-fin clock input
Np_p ckp a vdd vdd pmos_lvt l=21n nfin=4
Nn_n ckn b vss vss nmos_lvt l=21n nfin=4
Np_n ckn b vdd vdd pmos_lvt l=21n nfin=4

* wire load
Cw_a a vss {cwire}
Cw_b b vss {cwire}
.ends vco_buffer
