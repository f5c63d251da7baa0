* Phase buffer with switched-load skew trim

.subckt phase_buffer in trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 out vdd vss

* input stage
Nn1 mid in vss vss nmos_lvt l=21n nfin=4 $ twice the load of a 0.2 ps step, so one trim fin moves about 0.1 ps
Np1 mid in vdd vdd pmos_lvt l=21n nfin=4 $ as Nn1
* The weak leg adds a few percent to the pull-down of mid, because its PMOS
* (gate at vss) passes a low poorly. It evens the step between the corners,
* which 20 to 36 fins of fixed load on mid did not.
Nw1 mid in weak vss nmos_lvt l=21n nfin=2 $ as the input stage, half the earlier leg's share
Nw2 vss vss weak vdd pmos_lvt l=21n nfin=2 $ as Nw1

* trim load on mid
* Each bit is inverted twice onto the source and drain (plate) of an NMOS
* capacitor on mid, so a trim line drives one gate and the channel charge of
* the 2.5 GHz edges stays on the buffer's own supply. A low bit lets the
* channel form while mid is high, so mid falls later, and raising the code
* moves the rising edge of out earlier. The falling edge moves a third to two
* thirds as much, so the duty cycle shifts with the code.
* The channel charge moves each plate through its driver and takes weight off
* the bit, so from bit 2 up every driver has one fin for four capacitor fins
* and every large bit loses the same share. With one-fin drivers throughout,
* the step into the middle code was -4.1 ps at tt_25c.
Nb7n trimb7 trim7 vss vss nmos_lvt l=21n nfin=1 $ drives the plate driver's gates only
Nb7p trimb7 trim7 vdd vdd pmos_lvt l=21n nfin=1 $ as Nb7n
Nd7n plate7 trimb7 vss vss nmos_lvt l=21n nfin=32 $ one fin for four capacitor fins
Nd7p plate7 trimb7 vdd vdd pmos_lvt l=21n nfin=32 $ as Nd7n
Nt7 plate7 mid plate7 vss nmos_lvt l=21n nfin=128 $ binary weights, one fin a code
Nb6n trimb6 trim6 vss vss nmos_lvt l=21n nfin=1
Nb6p trimb6 trim6 vdd vdd pmos_lvt l=21n nfin=1
Nd6n plate6 trimb6 vss vss nmos_lvt l=21n nfin=16
Nd6p plate6 trimb6 vdd vdd pmos_lvt l=21n nfin=16
Nt6 plate6 mid plate6 vss nmos_lvt l=21n nfin=64
Nb5n trimb5 trim5 vss vss nmos_lvt l=21n nfin=1
Nb5p trimb5 trim5 vdd vdd pmos_lvt l=21n nfin=1
Nd5n plate5 trimb5 vss vss nmos_lvt l=21n nfin=8
Nd5p plate5 trimb5 vdd vdd pmos_lvt l=21n nfin=8
Nt5 plate5 mid plate5 vss nmos_lvt l=21n nfin=32
Nb4n trimb4 trim4 vss vss nmos_lvt l=21n nfin=1
Nb4p trimb4 trim4 vdd vdd pmos_lvt l=21n nfin=1
Nd4n plate4 trimb4 vss vss nmos_lvt l=21n nfin=4
Nd4p plate4 trimb4 vdd vdd pmos_lvt l=21n nfin=4
Nt4 plate4 mid plate4 vss nmos_lvt l=21n nfin=16
Nb3n trimb3 trim3 vss vss nmos_lvt l=21n nfin=1
Nb3p trimb3 trim3 vdd vdd pmos_lvt l=21n nfin=1
Nd3n plate3 trimb3 vss vss nmos_lvt l=21n nfin=2
Nd3p plate3 trimb3 vdd vdd pmos_lvt l=21n nfin=2
Nt3 plate3 mid plate3 vss nmos_lvt l=21n nfin=8
Nb2n trimb2 trim2 vss vss nmos_lvt l=21n nfin=1
Nb2p trimb2 trim2 vdd vdd pmos_lvt l=21n nfin=1
Nd2n plate2 trimb2 vss vss nmos_lvt l=21n nfin=1 $ the smallest driver, from here down
Nd2p plate2 trimb2 vdd vdd pmos_lvt l=21n nfin=1
Nt2 plate2 mid plate2 vss nmos_lvt l=21n nfin=4
Nb1n trimb1 trim1 vss vss nmos_lvt l=21n nfin=1
Nb1p trimb1 trim1 vdd vdd pmos_lvt l=21n nfin=1
Nd1n plate1 trimb1 vss vss nmos_lvt l=21n nfin=1
Nd1p plate1 trimb1 vdd vdd pmos_lvt l=21n nfin=1
Nt1 plate1 mid plate1 vss nmos_lvt l=21n nfin=2
Nb0n trimb0 trim0 vss vss nmos_lvt l=21n nfin=1
Nb0p trimb0 trim0 vdd vdd pmos_lvt l=21n nfin=1
Nd0n plate0 trimb0 vss vss nmos_lvt l=21n nfin=1
Nd0p plate0 trimb0 vdd vdd pmos_lvt l=21n nfin=1
Nt0 plate0 mid plate0 vss nmos_lvt l=21n nfin=1
* The step grows at high codes, where mid carries least, most of all at ss.
Nfix vss mid vss vss nmos_lvt l=21n nfin=40 $ twice the earlier 20 fins, which held the largest step at ss_125c

* output stage
Nn2 out mid vss vss nmos_lvt l=21n nfin=24 $ drives 10 fF with a 20 to 80 % edge near 11 ps, which the detector's toggles trip on
Np2 out mid vdd vdd pmos_lvt l=21n nfin=24 $ as Nn2

* wire load
Cw_mid mid vss {cwire}
.ends phase_buffer
