vco bench: band and control-voltage sweep of the ring oscillator

* supplies, ramped from zero so that the ring must start by itself
vring vdd_ring 0 pwl(0 0 100p {vdd})
vbuf vdd_buf 0 pwl(0 0 100p {vdd})
vload vdd_load 0 pwl(0 0 100p {vdd})

* control voltage through the loop filter resistance, 0.2 to 0.5 V in four steps
vsrc vsrc 0 pwl(0 0.2 13.5n 0.2 13.51n 0.3 26n 0.3 26.01n 0.4 38.5n 0.4 38.51n 0.5)
rctrl vsrc vctrl {10k*rscale}
cw_vctrl vctrl 0 {cwire}

* band code 0 to 15 in 0.75 ns steps, starting 0.5 ns after each step of vctrl
* The sources give the complement, and kit inverters drive the band inputs with rail levels.
vcode0 code0b 0 pwl(0 {vdd}
+ 2.25n {vdd} 2.26n 0 3n 0 3.01n {vdd} 3.75n {vdd} 3.76n 0 4.5n 0 4.51n {vdd} 5.25n {vdd} 5.26n 0 6n 0 6.01n {vdd} 6.75n {vdd} 6.76n 0 7.5n 0 7.51n {vdd}
+ 8.25n {vdd} 8.26n 0 9n 0 9.01n {vdd} 9.75n {vdd} 9.76n 0 10.5n 0 10.51n {vdd} 11.25n {vdd} 11.26n 0 12n 0 12.01n {vdd} 12.75n {vdd} 12.76n 0
+ 13.5n 0 13.51n {vdd} 14.75n {vdd} 14.76n 0 15.5n 0 15.51n {vdd} 16.25n {vdd} 16.26n 0 17n 0 17.01n {vdd} 17.75n {vdd} 17.76n 0 18.5n 0 18.51n {vdd} 19.25n {vdd} 19.26n 0
+ 20n 0 20.01n {vdd} 20.75n {vdd} 20.76n 0 21.5n 0 21.51n {vdd} 22.25n {vdd} 22.26n 0 23n 0 23.01n {vdd} 23.75n {vdd} 23.76n 0 24.5n 0 24.51n {vdd} 25.25n {vdd} 25.26n 0
+ 26n 0 26.01n {vdd} 27.25n {vdd} 27.26n 0 28n 0 28.01n {vdd} 28.75n {vdd} 28.76n 0 29.5n 0 29.51n {vdd} 30.25n {vdd} 30.26n 0 31n 0 31.01n {vdd} 31.75n {vdd} 31.76n 0
+ 32.5n 0 32.51n {vdd} 33.25n {vdd} 33.26n 0 34n 0 34.01n {vdd} 34.75n {vdd} 34.76n 0 35.5n 0 35.51n {vdd} 36.25n {vdd} 36.26n 0 37n 0 37.01n {vdd} 37.75n {vdd} 37.76n 0
+ 38.5n 0 38.51n {vdd} 39.75n {vdd} 39.76n 0 40.5n 0 40.51n {vdd} 41.25n {vdd} 41.26n 0 42n 0 42.01n {vdd} 42.75n {vdd} 42.76n 0 43.5n 0 43.51n {vdd} 44.25n {vdd} 44.26n 0
+ 45n 0 45.01n {vdd} 45.75n {vdd} 45.76n 0 46.5n 0 46.51n {vdd} 47.25n {vdd} 47.26n 0 48n 0 48.01n {vdd} 48.75n {vdd} 48.76n 0 49.5n 0 49.51n {vdd} 50.25n {vdd} 50.26n 0)
vcode1 code1b 0 pwl(0 {vdd}
+ 3n {vdd} 3.01n 0 4.5n 0 4.51n {vdd} 6n {vdd} 6.01n 0 7.5n 0 7.51n {vdd} 9n {vdd} 9.01n 0 10.5n 0 10.51n {vdd} 12n {vdd} 12.01n 0
+ 13.5n 0 13.51n {vdd} 15.5n {vdd} 15.51n 0 17n 0 17.01n {vdd} 18.5n {vdd} 18.51n 0 20n 0 20.01n {vdd} 21.5n {vdd} 21.51n 0 23n 0 23.01n {vdd} 24.5n {vdd} 24.51n 0
+ 26n 0 26.01n {vdd} 28n {vdd} 28.01n 0 29.5n 0 29.51n {vdd} 31n {vdd} 31.01n 0 32.5n 0 32.51n {vdd} 34n {vdd} 34.01n 0 35.5n 0 35.51n {vdd} 37n {vdd} 37.01n 0
+ 38.5n 0 38.51n {vdd} 40.5n {vdd} 40.51n 0 42n 0 42.01n {vdd} 43.5n {vdd} 43.51n 0 45n 0 45.01n {vdd} 46.5n {vdd} 46.51n 0 48n 0 48.01n {vdd} 49.5n {vdd} 49.51n 0)
vcode2 code2b 0 pwl(0 {vdd}
+ 4.5n {vdd} 4.51n 0 7.5n 0 7.51n {vdd} 10.5n {vdd} 10.51n 0
+ 13.5n 0 13.51n {vdd} 17n {vdd} 17.01n 0 20n 0 20.01n {vdd} 23n {vdd} 23.01n 0
+ 26n 0 26.01n {vdd} 29.5n {vdd} 29.51n 0 32.5n 0 32.51n {vdd} 35.5n {vdd} 35.51n 0
+ 38.5n 0 38.51n {vdd} 42n {vdd} 42.01n 0 45n 0 45.01n {vdd} 48n {vdd} 48.01n 0)
vcode3 code3b 0 pwl(0 {vdd}
+ 7.5n {vdd} 7.51n 0
+ 13.5n 0 13.51n {vdd} 20n {vdd} 20.01n 0
+ 26n 0 26.01n {vdd} 32.5n {vdd} 32.51n 0
+ 38.5n 0 38.51n {vdd} 45n {vdd} 45.01n 0)
Nbn0 band0 code0b 0 0 nmos_lvt l=21n nfin=2
Nbp0 band0 code0b vdd_load vdd_load pmos_lvt l=21n nfin=2
Nbn1 band1 code1b 0 0 nmos_lvt l=21n nfin=2
Nbp1 band1 code1b vdd_load vdd_load pmos_lvt l=21n nfin=2
Nbn2 band2 code2b 0 0 nmos_lvt l=21n nfin=2
Nbp2 band2 code2b vdd_load vdd_load pmos_lvt l=21n nfin=2
Nbn3 band3 code3b 0 0 nmos_lvt l=21n nfin=2
Nbp3 band3 code3b vdd_load vdd_load pmos_lvt l=21n nfin=2
cw_band0 band0 0 {cwire}
cw_band1 band1 0 {cwire}
cw_band2 band2 0 {cwire}
cw_band3 band3 0 {cwire}

* oscillator, bias and the three buffers
xbias vctrl vbp vbn vdd_ring 0 vco_bias
xvco vbp vbn band3 band2 band1 band0 p1 n1 p2 n2 p3 n3 vdd_ring 0 vco
xbuf1 p1 n1 ckp ckn vdd_buf 0 vco_buffer
xbuf2 p2 n2 ckfb ckfb_dummy vdd_buf 0 vco_buffer
xbuf3 p3 n3 ck3p ck3n vdd_buf 0 vco_buffer
cw_vbp vbp 0 {cwire}
cw_vbn vbn 0 {cwire}
cw_p1 p1 0 {cwire}
cw_n1 n1 0 {cwire}
cw_p2 p2 0 {cwire}
cw_n2 n2 0 {cwire}
cw_p3 p3 0 {cwire}
cw_n3 n3 0 {cwire}

* next-stage loads
* Each buffer output drives the gates of a 4-fin kit inverter, an estimate of the SHIL
* divider's clock input and of the TSPC divider's input until those cells are measured.
* The load devices have drain and source on their rail: an inverter output loaded only by
* its own wire makes ngspice abort with a too-small time step at ff.
Nl1n 0 ckp 0 0 nmos_lvt l=21n nfin=4
Nl1p vdd_load ckp vdd_load vdd_load pmos_lvt l=21n nfin=4
Nl2n 0 ckn 0 0 nmos_lvt l=21n nfin=4
Nl2p vdd_load ckn vdd_load vdd_load pmos_lvt l=21n nfin=4
Nl3n 0 ckfb 0 0 nmos_lvt l=21n nfin=4
Nl3p vdd_load ckfb vdd_load vdd_load pmos_lvt l=21n nfin=4
Nl4n 0 ckfb_dummy 0 0 nmos_lvt l=21n nfin=4
Nl4p vdd_load ckfb_dummy vdd_load vdd_load pmos_lvt l=21n nfin=4
Nl5n 0 ck3p 0 0 nmos_lvt l=21n nfin=4
Nl5p vdd_load ck3p vdd_load vdd_load pmos_lvt l=21n nfin=4
Nl6n 0 ck3n 0 0 nmos_lvt l=21n nfin=4
Nl6p vdd_load ck3n vdd_load vdd_load pmos_lvt l=21n nfin=4
cw_ckp ckp 0 {cwire}
cw_ckn ckn 0 {cwire}
cw_ckfb ckfb 0 {cwire}
cw_ckfb_dummy ckfb_dummy 0 {cwire}
cw_ck3p ck3p 0 {cwire}
cw_ck3n ck3n 0 {cwire}

.options method=trap

.control
set wr_singlescale
set wr_vecnames

* run the sweep, 3 ps steps give 50 a cycle at 6.7 GHz
tran 3p 51n

* write the waveforms for vco_post.py
wrdata vco_sweep.txt v(p1) v(n1) v(p2) v(n2) v(p3) v(n3) v(band3) v(band2) v(band1) v(band0) v(vsrc) v(vdd_ring) i(vring) i(vbuf)
.endc
.end
