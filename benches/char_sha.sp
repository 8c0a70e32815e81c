sha characterisation: static transfer, hold drift, levels, supply current, 19 MHz tone
.param tper={25n+75n*(1-mode)}
.param ncyc={35+16*mode}
.csparam tper={tper}
.csparam ncyc={ncyc}
.csparam vsup={vdd}

* SUPPLIES
* The load and the bias run from their own sources, so i(vdd) is the SHA alone.
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vddb vddb 0 {vdd}

* REFERENCES
vcmds vcmds 0 0.15
rcmd vcmds vcmd 20
xdcmd vcmd 0 cap_cmim w=80u l=80u
vshs vshs 0 0.70
rsh vshs vsh 20
xdsh vsh 0 cap_cmim w=80u l=80u
vcmxs vcmxs 0 0.80
rcmx vcmxs vcmx 20
xdcmx vcmx 0 cap_cmim w=80u l=80u

* FOLLOWER BIAS
ibias vbp 0 {7.5u+22.5u*mode}
xmbias vbp vbp vddb vddb sg13_lv_pmos w=20u l=0.5u ng=4
xdbp vbp vddb cap_cmim w=45u l=45u

* CLOCK LINES
vp1 p1s 0 pulse(0 {vdd} 0.175n 50p 50p {tper/2-0.45n} {tper})
vp1b p1bs 0 pulse({vdd} 0 0.175n 50p 50p {tper/2-0.45n} {tper})
vp1e p1es 0 pulse(0 {vdd} 0.175n 50p 50p {tper/2-0.75n} {tper})
vp1eb p1ebs 0 pulse({vdd} 0 0.175n 50p 50p {tper/2-0.75n} {tper})
vr1 r1s 0 pulse(0 {vdd} 0.175n 50p 50p 0.75n {tper})
vr1b r1bs 0 pulse({vdd} 0 0.175n 50p 50p 0.75n {tper})
vp2 p2s 0 pulse(0 {vdd} {tper/2+0.175n} 50p 50p {tper/2-0.45n} {tper})
vp2b p2bs 0 pulse({vdd} 0 {tper/2+0.175n} 50p 50p {tper/2-0.45n} {tper})
vp2e p2es 0 pulse(0 {vdd} {tper/2+0.175n} 50p 50p {tper/2-0.75n} {tper})
vp2eb p2ebs 0 pulse({vdd} 0 {tper/2+0.175n} 50p 50p {tper/2-0.75n} {tper})
vr2 r2s 0 pulse(0 {vdd} {tper/2+0.175n} 50p 50p 0.75n {tper})
vr2b r2bs 0 pulse({vdd} 0 {tper/2+0.175n} 50p 50p 0.75n {tper})
rp1 p1s p1 100
rp1b p1bs p1b 100
rp1e p1es p1e 100
rp1eb p1ebs p1eb 100
rr1 r1s r1 100
rr1b r1bs r1b 100
rp2 p2s p2 100
rp2b p2bs p2b 100
rp2e p2es p2e 100
rp2eb p2ebs p2eb 100
rr2 r2s r2 100
rr2b r2bs r2b 100
xwp1 p1 0 cparasitic c=20f
xwp1b p1b 0 cparasitic c=20f
xwp1e p1e 0 cparasitic c=20f
xwp1eb p1eb 0 cparasitic c=20f
xwr1 r1 0 cparasitic c=20f
xwr1b r1b 0 cparasitic c=20f
xwp2 p2 0 cparasitic c=20f
xwp2b p2b 0 cparasitic c=20f
xwp2e p2e 0 cparasitic c=20f
xwp2eb p2eb 0 cparasitic c=20f
xwr2 r2 0 cparasitic c=20f
xwr2b r2b 0 cparasitic c=20f

* INPUT
* Each level is held for two cycles and changes in the middle of the hold phase.
* The tone follows the staircase at 40 MS/s only.
vstp stp 0 pwl(
+ 0 0.45 {2.75*tper} 0.45 {2.75*tper+0.2n} 0.75 {4.75*tper} 0.75
+ {4.75*tper+0.2n} 0.46875 {6.75*tper} 0.46875 {6.75*tper+0.2n} 0.73125 {8.75*tper} 0.73125
+ {8.75*tper+0.2n} 0.4875 {10.75*tper} 0.4875 {10.75*tper+0.2n} 0.7125 {12.75*tper} 0.7125
+ {12.75*tper+0.2n} 0.50625 {14.75*tper} 0.50625 {14.75*tper+0.2n} 0.69375 {16.75*tper} 0.69375
+ {16.75*tper+0.2n} 0.525 {18.75*tper} 0.525 {18.75*tper+0.2n} 0.675 {20.75*tper} 0.675
+ {20.75*tper+0.2n} 0.54375 {22.75*tper} 0.54375 {22.75*tper+0.2n} 0.65625 {24.75*tper} 0.65625
+ {24.75*tper+0.2n} 0.5625 {26.75*tper} 0.5625 {26.75*tper+0.2n} 0.6375 {28.75*tper} 0.6375
+ {28.75*tper+0.2n} 0.58125 {30.75*tper} 0.58125 {30.75*tper+0.2n} 0.61875 {32.75*tper} 0.61875
+ {32.75*tper+0.2n} 0.6 {34.75*tper} 0.6 {34.75*tper+0.2n} 0.6 )
vstn stn 0 pwl(
+ 0 0.75 {2.75*tper} 0.75 {2.75*tper+0.2n} 0.45 {4.75*tper} 0.45
+ {4.75*tper+0.2n} 0.73125 {6.75*tper} 0.73125 {6.75*tper+0.2n} 0.46875 {8.75*tper} 0.46875
+ {8.75*tper+0.2n} 0.7125 {10.75*tper} 0.7125 {10.75*tper+0.2n} 0.4875 {12.75*tper} 0.4875
+ {12.75*tper+0.2n} 0.69375 {14.75*tper} 0.69375 {14.75*tper+0.2n} 0.50625 {16.75*tper} 0.50625
+ {16.75*tper+0.2n} 0.675 {18.75*tper} 0.675 {18.75*tper+0.2n} 0.525 {20.75*tper} 0.525
+ {20.75*tper+0.2n} 0.65625 {22.75*tper} 0.65625 {22.75*tper+0.2n} 0.54375 {24.75*tper} 0.54375
+ {24.75*tper+0.2n} 0.6375 {26.75*tper} 0.6375 {26.75*tper+0.2n} 0.5625 {28.75*tper} 0.5625
+ {28.75*tper+0.2n} 0.61875 {30.75*tper} 0.61875 {30.75*tper+0.2n} 0.58125 {32.75*tper} 0.58125
+ {32.75*tper+0.2n} 0.6 {34.75*tper} 0.6 {34.75*tper+0.2n} 0.6 )
vtonep tsp stp sin(0 {0.15*mode} 19meg {35*tper})
vtonen tsn stn sin(0 {-0.15*mode} 19meg {35*tper})
rsp tsp inp 50
rsn tsn inn 50

* DEVICE UNDER TEST
x1 inp inn outp outn p1 p1b p1e p1eb p2 p2b vcmd vsh vbp vdd 0 sha

* STAGE 1 LOAD
* Reset to VDD on R2, then two series gates connect it for P2 and not R2.
xrstp ap r2b vddl vddl sg13_lv_pmos w=6u l=0.13u ng=2
xtgp1n outp p2 mp 0 sg13_lv_nmos w=4u l=0.13u ng=1
xtgp1p outp p2b mp vddl sg13_lv_pmos w=8u l=0.13u ng=2
xtgp2n mp r2b ap 0 sg13_lv_nmos w=4u l=0.13u ng=1
xtgp2p mp r2 ap vddl sg13_lv_pmos w=8u l=0.13u ng=2
xcldp ap vcmx cap_cmim w=16.28u l=16.28u
xcwp ap 0 cparasitic c=100f
xrstn an r2b vddl vddl sg13_lv_pmos w=6u l=0.13u ng=2
xtgn1n outn p2 mn 0 sg13_lv_nmos w=4u l=0.13u ng=1
xtgn1p outn p2b mn vddl sg13_lv_pmos w=8u l=0.13u ng=2
xtgn2n mn r2b an 0 sg13_lv_nmos w=4u l=0.13u ng=1
xtgn2p mn r2 an vddl sg13_lv_pmos w=8u l=0.13u ng=2
xcldn an vcmx cap_cmim w=16.28u l=16.28u
xcwn an 0 cparasitic c=100f

* The pulse edges fall on nearly equal times. Without minbreak the step
* collapsed at a P2E edge.
.option method=gear reltol=1e-4 minbreak=1e-12
.tran {tper/2000} {ncyc*tper}
.save v(outp) v(outn) v(tsp) v(tsn) v(x1.xpos.gate) v(x1.xneg.gate) v(x1.xpos.tail) v(x1.xneg.tail) i(vdd) i(vcmds) i(vshs)

.control
set num_threads=1
run
set period = $&tper
set supply = $&vsup
set cycles = $&ncyc
let dout = v(outp) - v(outn)
let din = v(tsp) - v(tsn)
let op = v(outp)
let on = v(outn)
let gp = v(x1.xpos.gate)
let gn = v(x1.xneg.gate)
let tailp = v(x1.xpos.tail)
let tailn = v(x1.xneg.tail)
let idd = -i(vdd)
let icmd = -i(vcmds)
let ish = -i(vshs)

* UNIFORM GRID
* Every figure is read from the linearized record with this interpolation.
linearize dout din op on gp gn tailp tailn idd icmd ish
let step = time[1] - time[0]
let tp = $period
let vdd0 = $supply
define at(vec, tq) vec[floor(tq / step)] + (vec[floor(tq / step) + 1] - vec[floor(tq / step)]) * (tq / step - floor(tq / step))

* STATIC TRANSFER
* Level j is sampled in cycles 2j+1 and 2j+2 and read just before P2E falls.
let nlev = 17
let lev = vector(nlev)
let j = 0
while j < nlev
  let lev[j] = 0.3 - 0.0375 * floor(j / 2)
  if floor(j / 2) * 2 = j
    let lev[j] = -0.3 + 0.0375 * j / 2
  end
  let j = j + 1
end
let out1 = lev * 0
let out2 = lev * 0
let drift = lev * 0
let gmin = 1
let gmax = 0
let otop = 0
let vsd = 1
let hold = tp / 2 - 0.4n
let j = 0
while j < nlev
  let cyc = 1 + 2 * j
  let tfirst = (cyc + 1) * tp - 0.6n
  let tend = (cyc + 2) * tp - 0.6n
  let out1[j] = at(dout, tfirst)
  let out2[j] = at(dout, tend)

  * HOLD DRIFT
  * The gate also follows the settling output through the follower's gate-source
  * capacitance. Two intervals separate that coupling from a leak linear in time.
  let ta = (cyc + 1) * tp + tp / 2 + 3n
  let tb = (ta + tend) / 2
  let dt1 = tb - ta
  let dt2 = tend - tb
  let g1 = at(gp, tb) - at(gp, ta)
  let g2 = at(gp, tend) - at(gp, tb)
  let o1 = at(op, tb) - at(op, ta)
  let o2 = at(op, tend) - at(op, tb)
  let leakp = (g2 * o1 - g1 * o2) / (dt2 * o1 - dt1 * o2)
  let g1 = at(gn, tb) - at(gn, ta)
  let g2 = at(gn, tend) - at(gn, tb)
  let o1 = at(on, tb) - at(on, ta)
  let o2 = at(on, tend) - at(on, tb)
  let leakn = (g2 * o1 - g1 * o2) / (dt2 * o1 - dt1 * o2)
  let drift[j] = hold * abs(leakp)
  if abs(leakn) > abs(leakp)
    let drift[j] = hold * abs(leakn)
  end

  * LEVELS
  let gpe = at(gp, tend)
  let gne = at(gn, tend)
  let ope = at(op, tend)
  let one = at(on, tend)
  if gpe < gmin
    let gmin = gpe
  end
  if gne < gmin
    let gmin = gne
  end
  if gpe > gmax
    let gmax = gpe
  end
  if gne > gmax
    let gmax = gne
  end
  if ope > otop
    let otop = ope
    let vsd = vdd0 - at(tailp, tend)
  end
  if one > otop
    let otop = one
    let vsd = vdd0 - at(tailn, tend)
  end
  let j = j + 1
end

let mx = mean(lev)
let my = mean(out2)
let gain = mean((lev - mx) * (out2 - my)) / mean((lev - mx) * (lev - mx))
let offset = my - gain * mx
let static_gain = gain
let static_offset_mv = 1000 * offset
let static_deviation_pct = 100 * vecmax(abs(out2 - gain * lev - offset)) / 0.6
let memory_mv = 1000 * vecmax(abs(out2 - out1))
let hold_drift_mv = 1000 * vecmax(drift)
let gate_min = gmin
let gate_max = gmax
let out_top = otop
let source_vsd_top = vsd
let switch_drop_top = vdd0 - otop - vsd
print static_gain static_offset_mv static_deviation_pct memory_mv
print hold_drift_mv gate_min gate_max out_top source_vsd_top switch_drop_top

* SUPPLY CURRENT
let k1 = floor(tp / step)
let k2 = floor(35 * tp / step)
let idd_ua = 1e6 * mean(idd[k1, k2])
let power_uw = idd_ua * vdd0
let vcmd_ua = 1e6 * mean(icmd[k1, k2])
let vsh_ua = 1e6 * mean(ish[k1, k2])
print idd_ua power_uw vcmd_ua vsh_ua

* TONE
* Sixteen samples of a 19 MHz full-scale tone against the static line. A fixed
* sampling delay is fitted and removed to leave the signal-dependent error.
if $cycles > 40
  let err = vector(16) * 0
  let slope = vector(16) * 0
  let k = 0
  while k < 16
    let ts = (35 + k) * tp + tp / 2 - 0.5n
    let tout = (36 + k) * tp - 0.6n
    let err[k] = at(dout, tout) - gain * at(din, ts) - offset
    let slope[k] = gain * 0.3 * 2 * pi * 19e6 * cos(2 * pi * 19e6 * (ts - 35 * tp))
    let k = k + 1
  end
  let delay = -mean(err * slope) / mean(slope * slope)
  let tone_error_mv = 1000 * vecmax(abs(err))
  let tone_delay_ps = 1e12 * delay
  let tone_residual_mv = 1000 * vecmax(abs(err + slope * delay))
  print tone_error_mv tone_delay_ps tone_residual_mv
end
.endc
.end
