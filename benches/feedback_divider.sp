feedback divider bench

* Each run steps nsel through 00, 01, 10 and 11, one segment each, and
* starts the Johnson counter in state 00100, which locks up a plain Johnson
* ring at every ratio. The ratio is taken over the last two fb periods of
* each segment, so a segment holds 4N + 8 ck cycles: up to one fb period to
* settle after the change of nsel, up to one more before the first measured
* rise, the two measured periods and a margin. Codes 10 and 11 decode to
* the same selects, so the last segment needs no time to settle.
*
* ck2 drives only one 2-fin inverter inside freq_counter, so that inverter
* stands in for the counter here. The whole counter has about five times
* the devices of the divider, and the run time grows with them.

.param fck=5g
.param tsel0={72/fck} tsel1={152/fck} tsel2={240/fck}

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

* nsel from the logic: 00, 01, 10, 11
Vsel1 sel1src 0 pwl(0 {vdd} {tsel1} {vdd} {tsel1+20p} 0)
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

.options method=trap

.control
* keep only the measured vectors
save v(vdd) v(ck) v(fb) i(vdivider)

* One run per ck frequency. Steps of 5 ps stop ngspice with 'timestep too
* small' on the VCO buffer's input within the first nanosecond at ff_m40c,
* so the step is held at 4 ps.
foreach f 5e9 7e9 3e9
  alterparam fck=$f
  reset
  let tstop = 312 / $f
  tran 4p $&tstop 0 4p
  meas tran vsupply find v(vdd) at=1n
  let vhalf = vsupply / 2
  let ghz = $f / 1e9

  * ck period over 40 cycles
  meas tran cka when v(ck)=$&vhalf rise=10
  meas tran ckb when v(ck)=$&vhalf rise=50
  let tck = (ckb - cka) / 40

  let errors = 0
  foreach code 00 01 10 11
    let n = 20
    let segment_end = 312
    if $code eq 0
      let n = 16
      let segment_end = 72
    end
    if $code eq 1
      let n = 18
      let segment_end = 152
    end
    if $code eq 10
      let segment_end = 240
    end

    * last two whole fb periods of the segment
    let tfrom = segment_end / $f - 3.2 * n * tck
    let fba = -1
    let fbc = -1
    meas tran fba when v(fb)=$&vhalf rise=1 td=$&tfrom
    meas tran fbc when v(fb)=$&vhalf rise=3 td=$&tfrom
    let ratio = floor((fbc - fba) / 2 / tck * 100 + 0.5) / 100
    if abs(ratio - n) gt 0.001
      let errors = errors + 1
    end
    echo "ratio_n{$&n}_nsel{$code}_{$&ghz}ghz = $&ratio"

    * figures at 5 GHz, and duty and power at N = 20 over the same periods
    if $f eq 5e9
      set ratio$code = "$&ratio"
      if $code eq 10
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
  set errors$&ghz = "$&errors"
end

let ratio_errors = $errors5 + $errors7 + $errors3
echo "ratio_n16 = $ratio00"
echo "ratio_n18 = $ratio01"
echo "ratio_n20 = $ratio10"
echo "ratio_n20_nsel11 = $ratio11"
echo "ratio_errors = $&ratio_errors"
echo "fbdiv_power_mw = $fbdiv_power_mw"
echo "fb_duty_pct = $fb_duty_pct"
.endc

.end
