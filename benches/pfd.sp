magquadclock pfd dead-zone bench

* supplies
vdd vdd 0 {vdd}

* reference and feedback clocks
* fb is shifted by the offset under test before its kit inverter. Each source
* reaches its inverter through 1 ohm, as en does below, because with doubled
* wire loads the bare source node stopped ngspice at tt_25c on a too-small
* step at vrs.
vrs rssrc 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
Rrs rssrc rs 1
vfs fssrc 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
Rfs fssrc fs 1
Nprs ref rs vdd vdd pmos_lvt l=21n nfin=2
Nnrs ref rs 0 0 nmos_lvt l=21n nfin=2
Npfs fb fs vdd vdd pmos_lvt l=21n nfin=2
Nnfs fb fs 0 0 nmos_lvt l=21n nfin=2

* enable
* en starts low, which holds both latches in reset and gives the pfd a dc
* state for the operating point. The source reaches the inverter's gates
* through 1 ohm, because a source node that carries only gates stopped
* ngspice with 'timestep too small' on ven#branch at the 3 ns clock edge
* with the pump's passives at +20 %.
ven ensrc 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0)
Ren ensrc ens 1
Npen en ens vdd vdd pmos_lvt l=21n nfin=1
Nnen en ens 0 0 nmos_lvt l=21n nfin=1

* pfd and pump at code 16, vctrl held at mid supply
xpfd ref fb en up upb dn dnb vdd 0 pfd
xpump up upb dn dnb vctrl vdd 0 0 0 0 vdd 0 charge_pump
* A small series resistor keeps the holding source out of the switching
* nodes, because ngspice otherwise aborts on a too-small step at ff.
vhold vhs 0 {0.5*vdd}
Rhold vhs vctrl 1
Cw_ref ref 0 {cwire}
Cw_fb fb 0 {cwire}
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}

.options method=trap

.control
let offsets = vector(9)
let offsets[0] = -20
let offsets[1] = -10
let offsets[2] = -5
let offsets[3] = -2
let offsets[4] = 0
let offsets[5] = 2
let offsets[6] = 5
let offsets[7] = 10
let offsets[8] = 20
let charge = vector(9)
let supply = @vdd[dc]
let overlap = 0
let reset_delay = 0
let ends = vector(9)

* net charge into vctrl over the cycle of the first edge
* A positive offset makes fb late, so the pump must source charge.
let k = 0
while k < 9
  let delay = 1n + offsets[k]*1p
  alter @vfs[pulse] = [ 0 $&supply $&delay 20p 20p 1.98n 4n ]
  tran 1p 6.5n 0 1.9p
  let ends[k] = time[length(time) - 1]
  let ipump = i(vhold)
  meas tran qnet integ ipump from=2n to=6n
  let charge[k] = qnet
  let offset = offsets[k]
  let tend = ends[k]
  echo "offset $&offset ps: net charge $&qnet C, run ended at $&tend s"
  if k = 4
    meas tran up_rise when v(up)=$&supply/2 rise=1
    meas tran up_fall when v(up)=$&supply/2 fall=1
    meas tran dn_rise when v(dn)=$&supply/2 rise=1
    meas tran dn_fall when v(dn)=$&supply/2 fall=1
    let start = up_rise
    if dn_rise > start
      let start = dn_rise
    end
    let stop = up_fall
    if dn_fall < stop
      let stop = dn_fall
    end
    let overlap[0] = (stop - start)*1e12
    meas tran rst_rise when v(xpfd.rst)=$&supply/2 rise=1
    let reset_delay[0] = (rst_rise - start)*1e12
  end
  let k = k + 1
end
setplot const

* gain from the outer points, in coulomb per picosecond
let gain = (charge[8] - charge[0])/(offsets[8] - offsets[0])

* dead zone
* A segment responds when its slope is at least half the outer gain. The
* dead zone is the run of unresponsive segments that touches zero offset.
let dead = 0
let k = 4
let open = 1
while k < 8
  let slope = (charge[k+1] - charge[k])/(offsets[k+1] - offsets[k])
  if open = 1
    if slope < 0.5*gain
      let dead = dead + offsets[k+1] - offsets[k]
    else
      let open = 0
    end
  end
  let k = k + 1
end
let k = 4
let open = 1
while k > 0
  let slope = (charge[k] - charge[k-1])/(offsets[k] - offsets[k-1])
  if open = 1
    if slope < 0.5*gain
      let dead = dead + offsets[k] - offsets[k-1]
    else
      let open = 0
    end
  end
  let k = k - 1
end

* linearity against the least-squares line
let mo = mean(offsets)
let mq = mean(charge)
let fit = mean((offsets - mo)*(charge - mq))/mean((offsets - mo)^2)
let residual = charge - mq - fit*(offsets - mo)
let linearity = 100*vecmax(abs(residual))/(fit*20)
let static_offset = -(mq - fit*mo)/fit
let gain_ua = gain*1e12*1e6

* print figures only when every offset ran to the end
* A stopped run leaves a charge integrated over part of the window, which
* reads as a gain linearity error and a plausible dead zone.
let shortest = vecmin(ends)
if shortest > 6.499n
  echo "pfd_gain_ua = $&gain_ua"
  echo "dead_zone_ps = $&dead"
  echo "reset_pulse_ps = $&overlap"
  echo "reset_delay_ps = $&reset_delay"
  echo "pfd_gain_linearity_pct = $&linearity"
  echo "static_offset_ps = $&static_offset"
else
  echo "error: an offset's run stopped before 6.5 ns, so no figure is printed"
end
.endc
.end
