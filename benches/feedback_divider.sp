feedback divider bench

* Each run steps nsel through 10, 11, 00 and 01, one segment each, and
* starts the Johnson counter in state 00100, which locks up a plain
* Johnson ring at every ratio. Every ratio is checked at 3 and 7 GHz,
* beyond both ends of the 4 to 5 GHz band. The 5 GHz run keeps only the
* first segment (N = 20), which gives the sign-off ratio, duty cycle and
* power. Each of the last two fb periods of a segment must be exactly N ck
* periods, so a segment holds 4N + 8 ck cycles: up to one fb period to
* settle after the change of nsel, up to one more before the first
* measured rise, the two measured periods and a margin. Codes 10 and 11
* decode to the same selects, so the second segment needs no time to
* settle.
*
* ck2 drives only one 2-fin inverter inside freq_counter, so that inverter
* stands in for the counter here. The whole counter has about five times
* the devices of the divider, and the run time grows with them.

.param fck=5g
.param tsel0={88/fck} tsel1={160/fck} tsel2={232/fck}

* supplies
Vsource vdd 0 {vdd}
Vdivider vddd 0 {vdd}

* ck from a vco_buffer driven with complementary edges
Vp psrc 0 pulse(0 {vdd} 0 20p 20p {0.5/fck-20p} {1/fck})
Vn nsrc 0 pulse({vdd} 0 0 20p 20p {0.5/fck-20p} {1/fck})
Npn p psrc 0 0 nmos_lvt l=21n nfin=2
Npp p psrc vdd vdd pmos_lvt l=21n nfin=2
Nnn n nsrc 0 0 nmos_lvt l=21n nfin=2
Nnp n nsrc vdd vdd pmos_lvt l=21n nfin=2
Xbuffer p n ck ckn vdd 0 vco_buffer
Cw_p p 0 {cwire}
Cw_n n 0 {cwire}
Cw_ck ck 0 {cwire}
Cw_ckn ckn 0 {cwire}

* nsel from the logic: 10, 11, 00, 01
Vsel1 sel1src 0 pwl(0 0 {tsel1} 0 {tsel1+20p} {vdd})
Vsel0 sel0src 0 pwl(0 {vdd} {tsel0} {vdd} {tsel0+20p} 0 {tsel1} 0 {tsel1+20p} {vdd} {tsel2} {vdd} {tsel2+20p} 0)
Nsel1n nsel1 sel1src 0 0 nmos_lvt l=21n nfin=1
Nsel1p nsel1 sel1src vdd vdd pmos_lvt l=21n nfin=1
Nsel0n nsel0 sel0src 0 0 nmos_lvt l=21n nfin=1
Nsel0p nsel0 sel0src vdd vdd pmos_lvt l=21n nfin=1
Cw_nsel1 nsel1 0 {cwire}
Cw_nsel0 nsel0 0 {cwire}

Xdut ck nsel1 nsel0 fb ck2 vddd 0 feedback_divider

* PFD input on fb: two 2-fin gates
Nfbn1 fbl1 fb 0 0 nmos_lvt l=21n nfin=2
Nfbp1 fbl1 fb vdd vdd pmos_lvt l=21n nfin=2
Nfbn2 fbl2 fb 0 0 nmos_lvt l=21n nfin=2
Nfbp2 fbl2 fb vdd vdd pmos_lvt l=21n nfin=2
Cw_fb fb 0 {cwire}
Cw_fbl1 fbl1 0 {cwire}
Cw_fbl2 fbl2 0 {cwire}

* counter input stage on ck2
Nck2n ck2l ck2 0 0 nmos_lvt l=21n nfin=2
Nck2p ck2l ck2 vdd vdd pmos_lvt l=21n nfin=2
Cw_ck2 ck2 0 {cwire}
Cw_ck2l ck2l 0 {cwire}

* Johnson counter in 00100, ÷2 and retiming set too
.ic v(xdut.qb0)={vdd} v(xdut.qb1)={vdd} v(xdut.qb2)=0 v(xdut.qb3)={vdd} v(xdut.qb4)={vdd}
+ v(xdut.half)=0 v(xdut.fbb)={vdd}

* nsel starts at 10
.ic v(nsel1)={vdd} v(nsel0)=0

.options method=trap
* The stack nodes inside the TSPC flip-flops (s1, s2, s3) that only off
* devices reach leak too little at ss and -40 C for the operating point,
* which ends in NaN, so every node gets a 10 Gohm shunt. 100 Gohm also
* found it and 1 Tohm did not.
.options rshunt=1e10

.control
* keep only the measured vectors
save v(vdd) v(ck) v(fb) i(vdivider)

* One run per ck frequency. Steps of 5 ps stop ngspice with 'timestep too
* small' on the VCO buffer's input within the first nanosecond at ff_m40c,
* so the step is held at 4 ps.
foreach f 7e9 3e9 5e9
  alterparam fck=$f
  reset
  set cycles = 312
  if $f eq 5e9
    set cycles = 88
  end
  let tstop = $cycles / $f
  tran 4p $&tstop 0 4p
  meas tran vsupply find v(vdd) at=1n
  let vhalf = vsupply / 2
  let ghz = $f / 1e9

  * ck period over 40 cycles
  let cka = -1
  let ckb = -1
  meas tran cka when v(ck)=$&vhalf rise=10
  meas tran ckb when v(ck)=$&vhalf rise=50
  let tck = (ckb - cka) / 40

  let errors = 0
  foreach code 10 11 00 01
    let n = 20
    let segment_end = 88
    if $code eq 11
      let segment_end = 160
    end
    if $code eq 0
      let n = 16
      let segment_end = 232
    end
    if $code eq 1
      let n = 18
      let segment_end = 312
    end

    if segment_end le $cycles

      * last two whole fb periods of the segment, each on its own
      let tfrom = segment_end / $f - 3.2 * n * tck
      let fba = -1
      let fbb = -1
      let fbc = -1
      meas tran fba when v(fb)=$&vhalf rise=1 td=$&tfrom
      meas tran fbb when v(fb)=$&vhalf rise=2 td=$&tfrom
      meas tran fbc when v(fb)=$&vhalf rise=3 td=$&tfrom
      let first = floor((fbb - fba) / tck * 100 + 0.5) / 100
      let second = floor((fbc - fbb) / tck * 100 + 0.5) / 100
      let ratio = first
      if abs(second - n) gt abs(first - n)
        let ratio = second
      end
      if abs(first - n) gt 0.001
        let errors = errors + 1
      end
      if abs(second - n) gt 0.001
        let errors = errors + 1
      end
      echo "ratio_n{$&n}_nsel{$code}_{$&ghz}ghz = $&ratio"

      * duty and power at N = 20 and 5 GHz over the same periods
      if $f eq 5e9
        set ratio_n20 = "$&ratio"
        let fbfall = -1
        meas tran fbfall when v(fb)=$&vhalf fall=1 td=$&fba
        let duty = (fbfall - fba) / ((fbc - fba) / 2) * 100
        meas tran idiv avg i(vdivider) from=$&fba to=$&fbc
        let power = -idiv * vsupply * 1e3
        set fb_duty_pct = "$&duty"
        set fbdiv_power_mw = "$&power"
      end
    end
  end

  * Vectors stay in their own run's plot, so carry the count in a variable.
  set errors$&ghz = "$&errors"
end

let ratio_errors = $errors7 + $errors3 + $errors5
echo "ratio_n20 = $ratio_n20"
echo "ratio_errors = $&ratio_errors"
echo "fbdiv_power_mw = $fbdiv_power_mw"
echo "fb_duty_pct = $fb_duty_pct"
.endc

.end
