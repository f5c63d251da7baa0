* Phase buffer with switched-load skew trim

.subckt phase_buffer in trim6 trim5 trim4 trim3 trim2 trim1 trim0 out vdd vss

* input stage
Nn1 mid in vss vss nmos_lvt l=21n nfin=2 $ light load on the divider, sets about 0.2 ps per trim fin
Np1 mid in vdd vdd pmos_lvt l=21n nfin=2 $ as Nn1

* trim load on mid
* Each bit is an NMOS capacitor with source and drain on its trim line. A low
* bit lets the channel form while mid is high, so mid falls later; a high bit
* keeps the channel off. Raising the code therefore moves the rising edge of
* out earlier, by about 0.2 ps a code. The falling edge moves about a third as
* much, so the duty cycle shifts with the code.
Nt6 trim6 mid trim6 vss nmos_lvt l=21n nfin=64 $ binary weights, one fin a code
Nt5 trim5 mid trim5 vss nmos_lvt l=21n nfin=32
Nt4 trim4 mid trim4 vss nmos_lvt l=21n nfin=16
Nt3 trim3 mid trim3 vss nmos_lvt l=21n nfin=8
Nt2 trim2 mid trim2 vss nmos_lvt l=21n nfin=4
Nt1 trim1 mid trim1 vss nmos_lvt l=21n nfin=2
Nt0 trim0 mid trim0 vss nmos_lvt l=21n nfin=1
* The step grows at high codes, where mid carries least, most of all at ss.
* A fixed capacitor keeps the largest step at ss within 0.2 ps while ff still
* spans 12 ps either side of code 64.
Nfix vss mid vss vss nmos_lvt l=21n nfin=36 $ fixed load, chosen from trim sweeps at ss and ff

* output stage
Nn2 out mid vss vss nmos_lvt l=21n nfin=12 $ drives 10 fF with a 20 to 80 % edge near 20 ps
Np2 out mid vdd vdd pmos_lvt l=21n nfin=12 $ as Nn2

* wire load
Cw_mid mid vss {cwire}
.ends phase_buffer
