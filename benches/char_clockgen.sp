palpump clock generator characterisation

* SUPPLY AND CLOCK
vsup vdd 0 {vdd}
vper per 0 {100n-75n*mode}                       ; carries the period into the control block
vclk clks 0 pulse(0 {vdd} 1n 100p 100p {50n-37.5n*mode-100p} {100n-75n*mode})
rclk clks clk 50
vmode modes 0 {mode*vdd}
rmode modes mode 1k

xdut clk mode p1 p1b p1e p1eb r1 r1b p2 p2b p2e p2eb r2 r2b vdd 0 clockgen

* LINE LOADS
xl1 p1 0 cparasitic c=400f
xl2 p1b 0 cparasitic c=400f
xl3 p1e 0 cparasitic c=400f
xl4 p1eb 0 cparasitic c=400f
xl5 r1 0 cparasitic c=400f
xl6 r1b 0 cparasitic c=400f
xl7 p2 0 cparasitic c=400f
xl8 p2b 0 cparasitic c=400f
xl9 p2e 0 cparasitic c=400f
xl10 p2eb 0 cparasitic c=400f
xl11 r2 0 cparasitic c=400f
xl12 r2b 0 cparasitic c=400f

.option method=gear reltol=1e-4
.tran 5p {200n-150n*mode}
.save v(per) v(vdd) v(p1) v(p1b) v(p1e) v(p1eb) v(r1) v(r1b) v(p2) v(p2b) v(p2e) v(p2eb) v(r2) v(r2b) i(vsup)

.control
set num_threads=1
run
let period = v(per)[0]

* MEASUREMENT LEVELS
let vmid = v(vdd)[0]/2
let vlo = v(vdd)[0]*0.1
let vhi = v(vdd)[0]*0.9
let tstart = period
let tstop = 2*period

* PHASE TIMING
meas tran gap12 trig v(p1) val=$&vmid fall=1 td=$&tstart targ v(p2) val=$&vmid rise=1 td=$&tstart
meas tran gap21 trig v(p2) val=$&vmid fall=1 td=$&tstart targ v(p1) val=$&vmid rise=1 td=$&tstart
meas tran lead1 trig v(p1e) val=$&vmid fall=1 td=$&tstart targ v(p1) val=$&vmid fall=1 td=$&tstart
meas tran lead2 trig v(p2e) val=$&vmid fall=1 td=$&tstart targ v(p2) val=$&vmid fall=1 td=$&tstart
meas tran erise1 trig v(p1) val=$&vmid rise=1 td=$&tstart targ v(p1e) val=$&vmid rise=1 td=$&tstart
meas tran erise2 trig v(p2) val=$&vmid rise=1 td=$&tstart targ v(p2e) val=$&vmid rise=1 td=$&tstart
meas tran width1 trig v(r1) val=$&vmid rise=1 td=$&tstart targ v(r1) val=$&vmid fall=1 td=$&tstart
meas tran width2 trig v(r2) val=$&vmid rise=1 td=$&tstart targ v(r2) val=$&vmid fall=1 td=$&tstart
meas tran rstart1 trig v(p1) val=$&vmid rise=1 td=$&tstart targ v(r1) val=$&vmid rise=1 td=$&tstart
meas tran rstart2 trig v(p2) val=$&vmid rise=1 td=$&tstart targ v(r2) val=$&vmid rise=1 td=$&tstart
let gap12_ns = gap12*1e9
let gap21_ns = gap21*1e9
let lead1_ns = lead1*1e9
let lead2_ns = lead2*1e9
let early_rise1_ps = erise1*1e12
let early_rise2_ps = erise2*1e12
let reset1_ns = width1*1e9
let reset2_ns = width2*1e9
let reset_start1_ps = rstart1*1e12
let reset_start2_ps = rstart2*1e12
print gap12_ns gap21_ns lead1_ns lead2_ns early_rise1_ps early_rise2_ps reset1_ns reset2_ns reset_start1_ps reset_start2_ps

* EDGES AND COMPLEMENT SKEW
let edge_max_ps = 0
let skew_max_ps = 0
foreach line p1 p1e r1 p2 p2e r2
  meas tran rise_$line trig v($line) val=$&vlo rise=1 td=$&tstart targ v($line) val=$&vhi rise=1 td=$&tstart
  meas tran fall_$line trig v($line) val=$&vhi fall=1 td=$&tstart targ v($line) val=$&vlo fall=1 td=$&tstart
  meas tran rise_{$line}b trig v({$line}b) val=$&vlo rise=1 td=$&tstart targ v({$line}b) val=$&vhi rise=1 td=$&tstart
  meas tran fall_{$line}b trig v({$line}b) val=$&vhi fall=1 td=$&tstart targ v({$line}b) val=$&vlo fall=1 td=$&tstart
  meas tran skewr_$line trig v($line) val=$&vmid rise=1 td=$&tstart targ v({$line}b) val=$&vmid fall=1 td=$&tstart
  meas tran skewf_$line trig v($line) val=$&vmid fall=1 td=$&tstart targ v({$line}b) val=$&vmid rise=1 td=$&tstart
  * a foreach list does not expand {$line}b, so the complement's names are set first
  set riseb = rise_{$line}b
  set fallb = fall_{$line}b
  foreach edge rise_$line fall_$line $riseb $fallb
    if $edge*1e12 > edge_max_ps
      let edge_max_ps = $edge*1e12
    end
  end
  foreach skew skewr_$line skewf_$line
    if abs($skew)*1e12 > skew_max_ps
      let skew_max_ps = abs($skew)*1e12
    end
  end
end
print edge_max_ps skew_max_ps

* SUPPLY
meas tran isup avg i(vsup) from=$&tstart to=$&tstop
let supply_ua = -isup*1e6
let power_uw = -isup*v(vdd)[0]*1e6
print supply_ua power_uw
.endc
.end
