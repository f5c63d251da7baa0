frequency counter bench

* The gate opens half a ck2 period away from the sampling (falling) ck2
* edges, so the count is exactly 320.
*
* The 512 ns hold is a second transient with ck2 stopped and the gate low,
* started from the count set by .ic. ASAP7 needs short steps while anything
* switches, and the window takes about 1.1 s of CPU per simulated
* nanosecond, so a hold with the clock running would add about 10 minutes.
* The counter's flip-flops are static and their clock is gated off during a
* hold, so a running ck2 would reach only the retiming flip-flops.

.param tck=400p topen=2.2n twindow=128n
.param running=1

* supplies
Vsource vdd 0 {vdd}
Vcounter vddc 0 {vdd}

* ck2 at 2.5 GHz through an inverter like the divider's ck2 driver
Vck src 0 pulse(0 {vdd*running} 0 20p 20p {tck/2-20p} {tck})
Nckn ck2 src 0 0 nmos_lvt l=21n nfin=4
Nckp ck2 src vdd vdd pmos_lvt l=21n nfin=4
Cw_ck2 ck2 0 {cwire}

* gate from the logic, open for 32 reference cycles
Vgate gsrc 0 pulse({vdd} {vdd*(1-running)} {topen} 20p 20p {twindow-20p} 2u)
Ngaten gate gsrc 0 0 nmos_lvt l=21n nfin=1
Ngatep gate gsrc vdd vdd pmos_lvt l=21n nfin=1
Cw_gate gate 0 {cwire}

Xdut ck2 gate count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 vddc 0 freq_counter

* logic inputs on the count outputs
Cl10 count10 0 {0.5f+cwire}
Cl9 count9 0 {0.5f+cwire}
Cl8 count8 0 {0.5f+cwire}
Cl7 count7 0 {0.5f+cwire}
Cl6 count6 0 {0.5f+cwire}
Cl5 count5 0 {0.5f+cwire}
Cl4 count4 0 {0.5f+cwire}
Cl3 count3 0 {0.5f+cwire}
Cl2 count2 0 {0.5f+cwire}
Cl1 count1 0 {0.5f+cwire}
Cl0 count0 0 {0.5f+cwire}

* start from a count of 1365 (alternate ones and zeros): the window must
* clear it, the hold must keep it
.ic v(xdut.xbit0.sh)={vdd} v(xdut.xbit1.sh)=0 v(xdut.xbit2.sh)={vdd} v(xdut.xbit3.sh)=0
+ v(xdut.xbit4.sh)={vdd} v(xdut.xbit5.sh)=0 v(xdut.xbit6.sh)={vdd} v(xdut.xbit7.sh)=0
+ v(xdut.xbit8.sh)={vdd} v(xdut.xbit9.sh)=0 v(xdut.xbit10.sh)={vdd}

* Set the masters and the retiming flip-flops too, and start with uic: the
* operating point of all these latches fails to converge at ff_m40c.
.ic v(xdut.xbit0.mh)={vdd} v(xdut.xbit1.mh)=0 v(xdut.xbit2.mh)=0 v(xdut.xbit3.mh)=0
+ v(xdut.xbit4.mh)=0 v(xdut.xbit5.mh)=0 v(xdut.xbit6.mh)=0 v(xdut.xbit7.mh)=0
+ v(xdut.xbit8.mh)=0 v(xdut.xbit9.mh)=0 v(xdut.xbit10.mh)=0
.ic v(xdut.xsync1.sh)=0 v(xdut.xsync2.sh)=0 v(xdut.xsync3.sh)=0
+ v(xdut.xsync1.mh)={vdd} v(xdut.xsync2.mh)={vdd} v(xdut.xsync3.mh)={vdd}

.options method=trap

.control
* keep only the measured vectors
save v(vdd) i(vcounter) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8) v(count9) v(count10)

* Count one window with ck2 running. Steps of 10 ps stop ngspice with
* 'timestep too small' on ck2 at ff_m40c, so the step is held at 5 ps.
* The gate closes at 130.2 ns, and the count is read 2.3 ns later, after
* the three-stage gate synchroniser and the ripple.
tran 5p 132.6n 0 5p uic

meas tran vsupply find v(vdd) at=100n
let vhalf = vsupply / 2
let count_window32 = 0
let count_start = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10
  meas tran start$bit find v(count$bit) at=2n
  meas tran close$bit find v(count$bit) at=132.5n
  let count_start = count_start + weight * (start$bit gt vhalf)
  let count_window32 = count_window32 + weight * (close$bit gt vhalf)
  let weight = weight * 2
end
let count_expected = 320
let count_error = count_window32 - count_expected

* average supply power while counting
meas tran icounter avg i(vcounter) from=4.2n to=128.2n
let counter_power_mw = -icounter * vsupply * 1e3

echo "count_window32 = $&count_window32"
echo "count_expected = $&count_expected"
echo "count_error = $&count_error"
echo "count_start = $&count_start"
echo "counter_power_mw = $&counter_power_mw"

* Hold 512 ns with the gate low, from the same count. With ck2 stopped
* nothing switches, so the step may grow to 20 ns once the preset nodes have
* settled. The slow clock period and the late gate pulse keep every source
* breakpoint out of the hold.
alterparam running=0
alterparam tck=2u
alterparam topen=1u
reset
tran 20n 560n 0 20n uic
meas tran vheld find v(vdd) at=100n
let vheld = vheld / 2
let count_held = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10
  meas tran held$bit find v(count$bit) at=555n
  let count_held = count_held + weight * (held$bit gt vheld)
  let weight = weight * 2
end
let hold_error = count_held - 1365
meas tran ihold avg i(vcounter) from=40n to=555n
let counter_hold_power_mw = -ihold * 2 * vheld * 1e3

echo "count_held = $&count_held"
echo "hold_error = $&hold_error"
echo "counter_hold_power_mw = $&counter_hold_power_mw"
.endc

.end
