sha bench: tone tracking, hold drift, device stress, junction bias and start-up of the bootstrapped input
.param tper={25n+75n*(1-mode)}
.param ftone={0.475/tper}
.param ncyc=25
.csparam tper={tper}
.csparam ftone={ftone}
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
* The diode matches the bias generator's, so 15 uA here sets 30 uA in each 40u follower source.
ibias vbp 0 {3.75u+11.25u*mode}
xmbias vbp vbp vddb vddb sg13_lv_pmos w=20u l=0.5u ng=4
xdbp vbp vddb cap_cmim w=45u l=45u

* CLOCK LINES
vp1 p1s 0 pulse(0 {vdd} 0.175n 50p 50p {tper/2-0.45n} {tper})
vp1b p1bs 0 pulse({vdd} 0 0.175n 50p 50p {tper/2-0.45n} {tper})
vp1e p1es 0 pulse(0 {vdd} 0.175n 50p 50p {tper/2-0.75n} {tper})
vp1eb p1ebs 0 pulse({vdd} 0 0.175n 50p 50p {tper/2-0.75n} {tper})
vp2 p2s 0 pulse(0 {vdd} {tper/2+0.175n} 50p 50p {tper/2-0.45n} {tper})
vp2b p2bs 0 pulse({vdd} 0 {tper/2+0.175n} 50p 50p {tper/2-0.45n} {tper})
vr2 r2s 0 pulse(0 {vdd} {tper/2+0.175n} 50p 50p 0.75n {tper})
vr2b r2bs 0 pulse({vdd} 0 {tper/2+0.175n} 50p 50p 0.75n {tper})
rp1 p1s p1 100
rp1b p1bs p1b 100
rp1e p1es p1e 100
rp1eb p1ebs p1eb 100
rp2 p2s p2 100
rp2b p2bs p2b 100
rr2 r2s r2 100
rr2b r2bs r2b 100
xwp1 p1 0 cparasitic c=20f
xwp1b p1b 0 cparasitic c=20f
xwp1e p1e 0 cparasitic c=20f
xwp1eb p1eb 0 cparasitic c=20f
xwp2 p2 0 cparasitic c=20f
xwp2b p2b 0 cparasitic c=20f
xwr2 r2 0 cparasitic c=20f
xwr2b r2b 0 cparasitic c=20f

* INPUT
* A full-scale tone at 0.475 of the sample rate runs from the start, so the
* first cycles also show the start-up.
vtonep tsp 0 sin(0.6 0.15 {ftone})
vtonen tsn 0 sin(0.6 -0.15 {ftone})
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

* Both boost capacitors start discharged.
.ic v(x1.xpos.top)=0 v(x1.xpos.bot)=0 v(x1.xneg.top)=0 v(x1.xneg.bot)=0
* The rest of the bootstrap at its idle levels, so the operating point converges.
.ic v(x1.xpos.g)=0 v(x1.xpos.mid)=0 v(x1.xpos.x)={vdd} v(x1.xpos.well)={vdd} v(x1.xpos.pd)={vdd}
.ic v(x1.xneg.g)=0 v(x1.xneg.mid)=0 v(x1.xneg.x)={vdd} v(x1.xneg.well)={vdd} v(x1.xneg.pd)={vdd}

* The pulse edges fall on nearly equal times. Without minbreak the step
* collapsed at a P2E edge in the old characterisation deck.
.option gmin=1e-15 method=gear reltol=1e-4 minbreak=1e-12
.tran {tper/2000} {ncyc*tper}
.save v(inp) v(inn) v(outp) v(outn) i(vdd) v(vdd)
+ v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(vcmd) v(vsh) v(vbp)
+ v(x1.xpos.gate) v(x1.xpos.plate) v(x1.xpos.g) v(x1.xpos.top) v(x1.xpos.bot) v(x1.xpos.x) v(x1.xpos.well)
+ v(x1.xpos.mid) v(x1.xpos.pd) v(x1.xpos.tail)
+ v(x1.xneg.gate) v(x1.xneg.plate) v(x1.xneg.g) v(x1.xneg.top) v(x1.xneg.bot) v(x1.xneg.x) v(x1.xneg.well)
+ v(x1.xneg.mid) v(x1.xneg.pd) v(x1.xneg.tail)

.control
set num_threads=1
run
set period = $&tper
set frequency = $&ftone
set supply = $&vsup
set cycles = $&ncyc
let vdd_v = $supply

* DEVICE STRESS
* For every device of the SHA the largest of |Vgs|, |Vgd| and |Vds|, and the
* largest forward bias of its source and drain junctions against the bulk (the
* substrate at VSS, VDD or the switched well) and of each n-well against the
* substrate. Gate-to-bulk is left out. Both are taken over the whole run and
* again from cycle 4 on, after start-up.
define upper(a, b) (a + b + abs(a - b)) / 2
define mos(d, g, s) upper(upper(abs(g - s), abs(g - d)), abs(d - s))
define nfwd(d, s) upper(0 - d, 0 - s)
define pfwd(d, s, b) upper(d - b, s - b)
let late = time gt 4 * $&tper
let stress = 0
let fwd = -1
let stress_late = 0
let fwd_late = -1
let vd = v(vdd)
let vz = v(vdd) * 0
let c1 = v(p1)
let c1b = v(p1b)
let c1e = v(p1e)
let c1eb = v(p1eb)
let c2 = v(p2)
let c2b = v(p2b)
let vcm = v(vcmd)
let vhs = v(vsh)
let vbias = v(vbp)
let half = 0
while half < 2
  if half = 0
    let vin = v(inp)
    let vo = v(outp)
    let vpl = v(x1.xpos.plate)
    let vgt = v(x1.xpos.gate)
    let vtl = v(x1.xpos.tail)
    let vg = v(x1.xpos.g)
    let vt = v(x1.xpos.top)
    let vb = v(x1.xpos.bot)
    let vx = v(x1.xpos.x)
    let vw = v(x1.xpos.well)
    let vm = v(x1.xpos.mid)
    let vr = v(x1.xpos.pd)
  else
    let vin = v(inn)
    let vo = v(outn)
    let vpl = v(x1.xneg.plate)
    let vgt = v(x1.xneg.gate)
    let vtl = v(x1.xneg.tail)
    let vg = v(x1.xneg.g)
    let vt = v(x1.xneg.top)
    let vb = v(x1.xneg.bot)
    let vx = v(x1.xneg.x)
    let vw = v(x1.xneg.well)
    let vm = v(x1.xneg.mid)
    let vr = v(x1.xneg.pd)
  end

  * input switch and bootstrap
  let env = mos(vin, vg, vpl)
  let env = upper(env, mos(vb, vr, vz))
  let env = upper(env, mos(vr, vd, c1b))
  let env = upper(env, mos(vr, vz, c1b))
  let env = upper(env, mos(vt, vg, vd))
  let env = upper(env, mos(vin, vg, vb))
  let env = upper(env, mos(vg, vx, vt))
  let env = upper(env, mos(vg, vx, vm))
  let env = upper(env, mos(vm, c1b, vb))
  let env = upper(env, mos(vm, vg, vb))
  let env = upper(env, mos(vm, c1, vm))
  let env = upper(env, mos(vx, c1, vd))
  let env = upper(env, mos(vx, c1, vb))
  let env = upper(env, mos(vx, c1b, vb))
  let env = upper(env, mos(vx, vg, vb))
  let env = upper(env, mos(vb, c1, vb))
  let env = upper(env, mos(vw, vg, vd))
  let env = upper(env, mos(vw, vx, vt))

  * hold switch, clamp, reset and follower
  let env = upper(env, mos(vhs, c2, vpl))
  let env = upper(env, mos(vhs, c2b, vpl))
  let env = upper(env, mos(vcm, c1e, vgt))
  let env = upper(env, mos(vgt, c1eb, vgt))
  let env = upper(env, mos(vo, c1e, vgt))
  let env = upper(env, mos(vo, c1eb, vgt))
  let env = upper(env, mos(vz, vgt, vo))
  let env = upper(env, mos(vo, c2b, vtl))
  let env = upper(env, mos(vtl, vbias, vd))
  let stress = upper(stress, vecmax(env))
  let stress_late = upper(stress_late, vecmax(env * late))

  * JUNCTIONS
  * NMOS diffusions on the substrate
  let env = nfwd(vin, vpl)
  let env = upper(env, nfwd(vb, vr))
  let env = upper(env, nfwd(c1b, vz))
  let env = upper(env, nfwd(vg, vm))
  let env = upper(env, nfwd(vx, vhs))
  let env = upper(env, nfwd(vcm, vgt))
  let env = upper(env, nfwd(vo, vz))

  * PMOS diffusions in the VDD well
  let env = upper(env, pfwd(vr, c1b, vd))
  let env = upper(env, pfwd(vx, vb, vd))
  let env = upper(env, pfwd(vhs, vpl, vd))
  let env = upper(env, pfwd(vo, vgt, vd))
  let env = upper(env, pfwd(vtl, vd, vd))

  * PMOS diffusions in the switched well and the follower's own well
  let env = upper(env, pfwd(vt, vd, vw))
  let env = upper(env, pfwd(vg, vt, vw))
  let env = upper(env, pfwd(vz, vo, vo))

  * wells on the substrate
  let env = upper(env, 0 - vw)
  let env = upper(env, 0 - vo)
  let fwd = upper(fwd, vecmax(env))
  let fwd_late = upper(fwd_late, vecmax(env * late - (1 - late)))
  let half = half + 1
end
let vmax_stress_v = stress
let stress_margin_mv = 1000 * (vdd_v - stress)
let junction_fwd_mv = 1000 * fwd
let junction_margin_mv = -junction_fwd_mv
print vmax_stress_v vdd_v stress_margin_mv junction_fwd_mv junction_margin_mv
let vmax_stress_late_v = stress_late
let stress_margin_late_mv = 1000 * (vdd_v - stress_late)
let junction_fwd_late_mv = 1000 * fwd_late
print vmax_stress_late_v stress_margin_late_mv junction_fwd_late_mv

* UNIFORM GRID
linearize v(inp) v(inn) v(outp) v(outn) i(vdd) v(x1.xpos.gate) v(x1.xneg.gate) v(x1.xpos.g) v(x1.xneg.g) v(x1.xpos.top) v(x1.xpos.bot) v(x1.xneg.top) v(x1.xneg.bot)
let step = time[1] - time[0]
let tp = $period
let fin = $frequency
let ncycles = $cycles
let vdd_v = $supply
define at(vec, tq) vec[floor(tq / step)] + (vec[floor(tq / step) + 1] - vec[floor(tq / step)]) * (tq / step - floor(tq / step))
let dout = v(outp) - v(outn)
let op = v(outp)
let on = v(outn)
let gp = v(x1.xpos.gate)
let gn = v(x1.xneg.gate)
let swp = v(x1.xpos.g) - v(inp)
let swn = v(x1.xneg.g) - v(inn)
let idd = -i(vdd)

* START-UP
* The switch counts as working once its gate drive at the sampling instant is
* within 5% of the last cycle's, on both halves, and stays there.
let boost_start_v = abs(v(x1.xpos.top)[0] - v(x1.xpos.bot)[0])
if abs(v(x1.xneg.top)[0] - v(x1.xneg.bot)[0]) > boost_start_v
  let boost_start_v = abs(v(x1.xneg.top)[0] - v(x1.xneg.bot)[0])
end
let last = ncycles - 1
let drivep = at(swp, last * tp + tp / 2 - 0.5n)
let driven = at(swn, last * tp + tp / 2 - 0.5n)
let startup_cycles = 0
let n = 0
while n < ncycles
  let ts = n * tp + tp / 2 - 0.5n
  if at(swp, ts) < 0.95 * drivep
    let startup_cycles = n + 1
  end
  if at(swn, ts) < 0.95 * driven
    let startup_cycles = n + 1
  end
  let n = n + 1
end
let startup_ok = startup_cycles le 3 ? 1 : 0
let switch_drive_v = drivep lt driven ? drivep : driven
print boost_start_v startup_cycles startup_ok switch_drive_v

* TONE
* Twenty samples from cycle 4 on, each read at the end of its hold phase. Gain,
* offset and a fixed delay are fitted together, and the residue is the tracking error.
let first = 4
let nsamp = ncycles - first - 1
let xs = vector(nsamp) * 0
let ds = vector(nsamp) * 0
let ys = vector(nsamp) * 0
let drift = vector(nsamp) * 0
let hold = tp / 2 - 0.4n
let k = 0
while k < nsamp
  let cyc = first + k
  let ts = cyc * tp + tp / 2 - 0.5n
  let tend = (cyc + 1) * tp - 0.6n
  let xs[k] = 0.3 * sin(2 * pi * fin * ts)
  let ds[k] = 0.3 * 2 * pi * fin * cos(2 * pi * fin * ts)
  let ys[k] = at(dout, tend)

  * HOLD DRIFT
  * The gate also follows the settling output through the follower's gate-source
  * capacitance. Two intervals separate that coupling from a leak linear in time.
  let ta = cyc * tp + tp / 2 + 3n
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
  let drift[k] = hold * abs(leakp)
  if abs(leakn) > abs(leakp)
    let drift[k] = hold * abs(leakn)
  end
  let k = k + 1
end

* LEAST SQUARES
let xc = xs - mean(xs)
let dc = ds - mean(ds)
let yc = ys - mean(ys)
let sxx = mean(xc * xc)
let sdd = mean(dc * dc)
let sxd = mean(xc * dc)
let sxy = mean(xc * yc)
let sdy = mean(dc * yc)
let det = sxx * sdd - sxd * sxd
let gain = (sxy * sdd - sdy * sxd) / det
let lag = (sxx * sdy - sxd * sxy) / det
let offset = mean(ys) - gain * mean(xs) - lag * mean(ds)
let resid = ys - gain * xs - lag * ds - offset
let track_mv = 1000 * vecmax(abs(resid))
let delay_ps = -1e12 * lag / gain
let offset_mv = 1000 * offset
let samples = nsamp
let hold_drift_mv = 1000 * vecmax(drift)
print track_mv delay_ps gain offset_mv samples hold_drift_mv

* SUPPLY CURRENT
let k1 = floor(first * tp / step)
let k2 = floor((ncycles - 1) * tp / step)
let idd_ua = 1e6 * mean(idd[k1, k2])
let power_uw = idd_ua * vdd_v
print idd_ua power_uw
.endc
.end
