char_comparator: comparator thresholds, decision time, hold, energy and kickback

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
ibias vdd vbc {5u + 15u*mode}
xref vbc vbc 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

* CLOCK
* clk rises at 5 ns and stays high for 50 ns, the longest evaluation at MODE = 0
vclk clkdrv 0 pulse(0 {vdd} 5n 50p 50p 50n 100n)
vclkb clkbdrv 0 pulse({vdd} 0 5n 50p 50p 50n 100n)
rclk clkdrv clk 100
rclkb clkbdrv clkb 100

* THRESHOLD SEARCH
* one comparator per width pair and input common mode, each searched on its own
* The -75 and -150 mV comparators swap wp and wn, so their thresholds mirror these exactly.
vp0 sp0 0 dc 0.59
vn0 sn0 0 dc 0.59
rp0 sp0 inp0 2k
rn0 sn0 inn0 2k
cp0 inp0 0 0.5p
cn0 inn0 0 0.5p
xc0 inp0 inn0 q0 qb0 clk clkb vbc vdd 0 comparator wp=1.1u wn=3.9u
cq0 q0 0 20f
cqb0 qb0 0 20f
vp1 sp1 0 dc 0.69
vn1 sn1 0 dc 0.69
rp1 sp1 inp1 2k
rn1 sn1 inn1 2k
cp1 inp1 0 0.5p
cn1 inn1 0 0.5p
xc1 inp1 inn1 q1 qb1 clk clkb vbc vdd 0 comparator wp=1.1u wn=3.9u
cq1 q1 0 20f
cqb1 qb1 0 20f
vp2 sp2 0 dc 0.78
vn2 sn2 0 dc 0.78
rp2 sp2 inp2 2k
rn2 sn2 inn2 2k
cp2 inp2 0 0.5p
cn2 inn2 0 0.5p
xc2 inp2 inn2 q2 qb2 clk clkb vbc vdd 0 comparator wp=1.1u wn=3.9u
cq2 q2 0 20f
cqb2 qb2 0 20f
vp3 sp3 0 dc 0.59
vn3 sn3 0 dc 0.59
rp3 sp3 inp3 2k
rn3 sn3 inn3 2k
cp3 inp3 0 0.5p
cn3 inn3 0 0.5p
xc3 inp3 inn3 q3 qb3 clk clkb vbc vdd 0 comparator wp=0.45u wn=4.2u
cq3 q3 0 20f
cqb3 qb3 0 20f
vp4 sp4 0 dc 0.69
vn4 sn4 0 dc 0.69
rp4 sp4 inp4 2k
rn4 sn4 inn4 2k
cp4 inp4 0 0.5p
cn4 inn4 0 0.5p
xc4 inp4 inn4 q4 qb4 clk clkb vbc vdd 0 comparator wp=0.45u wn=4.2u
cq4 q4 0 20f
cqb4 qb4 0 20f
vp5 sp5 0 dc 0.78
vn5 sn5 0 dc 0.78
rp5 sp5 inp5 2k
rn5 sn5 inn5 2k
cp5 inp5 0 0.5p
cn5 inn5 0 0.5p
xc5 inp5 inn5 q5 qb5 clk clkb vbc vdd 0 comparator wp=0.45u wn=4.2u
cq5 q5 0 20f
cqb5 qb5 0 20f
vp6 sp6 0 dc 0.59
vn6 sn6 0 dc 0.59
rp6 sp6 inp6 2k
rn6 sn6 inn6 2k
cp6 inp6 0 0.5p
cn6 inn6 0 0.5p
xc6 inp6 inn6 q6 qb6 clk clkb vbc vdd 0 comparator wp=2u wn=2u
cq6 q6 0 20f
cqb6 qb6 0 20f
vp7 sp7 0 dc 0.69
vn7 sn7 0 dc 0.69
rp7 sp7 inp7 2k
rn7 sn7 inn7 2k
cp7 inp7 0 0.5p
cn7 inn7 0 0.5p
xc7 inp7 inn7 q7 qb7 clk clkb vbc vdd 0 comparator wp=2u wn=2u
cq7 q7 0 20f
cqb7 qb7 0 20f
vp8 sp8 0 dc 0.78
vn8 sn8 0 dc 0.78
rp8 sp8 inp8 2k
rn8 sn8 inn8 2k
cp8 inp8 0 0.5p
cn8 inn8 0 0.5p
xc8 inp8 inn8 q8 qb8 clk clkb vbc vdd 0 comparator wp=2u wn=2u
cq8 q8 0 20f
cqb8 qb8 0 20f

* HOLD
* both inputs are pulled to a rail 0.7 ns after the firing instant and the decision must stay
vph0 sph0 0 pwl(0 0.695 5.7n 0.695 5.8n {vdd})
vnh0 snh0 0 pwl(0 0.685 5.7n 0.685 5.8n {vdd})
rph0 sph0 inph0 2k
rnh0 snh0 innh0 2k
cph0 inph0 0 0.5p
cnh0 innh0 0 0.5p
xh0 inph0 innh0 qh0 qbh0 clk clkb vbc vdd 0 comparator wp=2u wn=2u
cqh0 qh0 0 20f
cqbh0 qbh0 0 20f
vph1 sph1 0 pwl(0 0.695 5.7n 0.695 5.8n 0)
vnh1 snh1 0 pwl(0 0.685 5.7n 0.685 5.8n 0)
rph1 sph1 inph1 2k
rnh1 snh1 innh1 2k
cph1 inph1 0 0.5p
cnh1 innh1 0 0.5p
xh1 inph1 innh1 qh1 qbh1 clk clkb vbc vdd 0 comparator wp=2u wn=2u
cqh1 qh1 0 20f
cqbh1 qbh1 0 20f

* ENERGY
* zero-threshold comparator on its own supply, clocked at the sample rate
vsupe vdde 0 {vdd}
vclke clkedrv 0 pulse(0 {vdd} 5n 50p 50p {1.25e-8*(4-3*mode)-50p} {2.5e-8*(4-3*mode)})
vclkbe clkbedrv 0 pulse({vdd} 0 5n 50p 50p {1.25e-8*(4-3*mode)-50p} {2.5e-8*(4-3*mode)})
rclke clkedrv clke 100
rclkbe clkbedrv clkbe 100
vpe spe 0 dc 0.72
vne sne 0 dc 0.66
rpe spe inpe 2k
rne sne inne 2k
cpe inpe 0 0.5p
cne inne 0 0.5p
xe inpe inne qe qbe clke clkbe vbc vdde 0 comparator wp=2u wn=2u
cqe qe 0 20f
cqbe qbe 0 20f

.option method=gear reltol=1e-4

.control
set num_threads=1

* BISECTION
let lo = vector(9)
let hi = vector(9)
let cm = vector(9)
let tgt = vector(9)
let tgt[0] = 0.075
let cm[0] = 0.59
let tgt[1] = 0.075
let cm[1] = 0.69
let tgt[2] = 0.075
let cm[2] = 0.78
let tgt[3] = 0.15
let cm[3] = 0.59
let tgt[4] = 0.15
let cm[4] = 0.69
let tgt[5] = 0.15
let cm[5] = 0.78
let tgt[6] = 0.0
let cm[6] = 0.59
let tgt[7] = 0.0
let cm[7] = 0.69
let tgt[8] = 0.0
let cm[8] = 0.78
let lo = tgt - 0.2
let hi = tgt + 0.2
let mid = lo
repeat 12
  foreach k 0 1 2 3 4 5 6 7 8
    let mid[$k] = (lo[$k] + hi[$k])/2
    let vpos = cm[$k] + mid[$k]/2
    let vneg = cm[$k] - mid[$k]/2
    alter vp$k dc = $&vpos
    alter vn$k dc = $&vneg
  end
  tran 20p 12n
  foreach k 0 1 2 3 4 5 6 7 8
    meas tran qend find v(q$k) at=12n
    meas tran vtop find v(vdd) at=12n
    if qend > vtop/2
      let hi[$k] = mid[$k]
    else
      let lo[$k] = mid[$k]
    end
  end
  destroy all
end
let thr = 1000*(lo + hi)/2

* DECISION TIME
* 5 mV beyond each threshold, q rising for the upper side and qb for the lower
let tdq = vector(9)
let tdqb = vector(9)
foreach side 1 -1
  foreach k 0 1 2 3 4 5 6 7 8
    let vd = (lo[$k] + hi[$k])/2 + $side*0.005
    let vpos = cm[$k] + vd/2
    let vneg = cm[$k] - vd/2
    alter vp$k dc = $&vpos
    alter vn$k dc = $&vneg
  end
  tran 20p 12n
  meas tran vtop find v(vdd) at=1n
  let half = vtop/2
  foreach k 0 1 2 3 4 5 6 7 8
    if $side > 0
      meas tran td trig v(clk) val=$&half rise=1 targ v(q$k) val=$&half rise=1
      let tdq[$k] = td
    else
      meas tran td trig v(clk) val=$&half rise=1 targ v(qb$k) val=$&half rise=1
      let tdqb[$k] = td
    end
  end
  destroy all
end

* HOLD, ENERGY AND KICKBACK
tran 20p 106n
meas tran vtop find v(vdd) at=1n
meas tran hq0 find v(qh0) at=54.9n
meas tran hqb0 find v(qbh0) at=54.9n
meas tran hq1 find v(qh1) at=54.9n
meas tran hqb1 find v(qbh1) at=54.9n
meas tran qhmin0 min v(qh0) from=6n to=54.9n
meas tran qhmin1 min v(qh1) from=6n to=54.9n
meas tran qbhmax0 max v(qbh0) from=6n to=54.9n
meas tran qbhmax1 max v(qbh1) from=6n to=54.9n
meas tran tper trig v(clke) val=0.6 rise=1 targ v(clke) val=0.6 rise=2
let tend = 4.5e-9 + tper
meas tran charge integ i(vsupe) from=4.5n to=$&tend
meas tran clkcharge integ i(vclke) from=4.5n to=$&tend
meas tran clkbcharge integ i(vclkbe) from=4.5n to=$&tend
meas tran inpmax max v(inpe) from=4.5n to=$&tend
meas tran inpmin min v(inpe) from=4.5n to=$&tend
let vde = v(inpe) - v(inne)
meas tran diffmax max vde from=4.5n to=$&tend
meas tran diffmin min vde from=4.5n to=$&tend
meas tran dfinal find vde at=$&tend

* RESULTS
let x = thr[0]
echo "threshold_mv_p75_cm59 = $&x"
let x = thr[1]
echo "threshold_mv_p75_cm69 = $&x"
let x = thr[2]
echo "threshold_mv_p75_cm78 = $&x"
let tdmax = 0
foreach k 0 1 2
  let tdmax = (tdq[$k] gt tdmax)*tdq[$k] + (tdq[$k] le tdmax)*tdmax
  let tdmax = (tdqb[$k] gt tdmax)*tdqb[$k] + (tdqb[$k] le tdmax)*tdmax
end
let x = 1e9*tdmax
echo "decision_ns_p75 = $&x"
let x = thr[3]
echo "threshold_mv_p150_cm59 = $&x"
let x = thr[4]
echo "threshold_mv_p150_cm69 = $&x"
let x = thr[5]
echo "threshold_mv_p150_cm78 = $&x"
let tdmax = 0
foreach k 3 4 5
  let tdmax = (tdq[$k] gt tdmax)*tdq[$k] + (tdq[$k] le tdmax)*tdmax
  let tdmax = (tdqb[$k] gt tdmax)*tdqb[$k] + (tdqb[$k] le tdmax)*tdmax
end
let x = 1e9*tdmax
echo "decision_ns_p150 = $&x"
let x = thr[6]
echo "threshold_mv_z0_cm59 = $&x"
let x = thr[7]
echo "threshold_mv_z0_cm69 = $&x"
let x = thr[8]
echo "threshold_mv_z0_cm78 = $&x"
let tdmax = 0
foreach k 6 7 8
  let tdmax = (tdq[$k] gt tdmax)*tdq[$k] + (tdq[$k] le tdmax)*tdmax
  let tdmax = (tdqb[$k] gt tdmax)*tdqb[$k] + (tdqb[$k] le tdmax)*tdmax
end
let x = 1e9*tdmax
echo "decision_ns_z0 = $&x"
let x = 1e15*abs(charge)*vtop
echo "energy_fj = $&x"
let x = 1e15*(abs(clkcharge) + abs(clkbcharge))*vtop
echo "clock_energy_fj = $&x"
let x = 1000*(inpmax - 0.72)
echo "kickback_inp_up_mv = $&x"
let x = 1000*(0.72 - inpmin)
echo "kickback_inp_down_mv = $&x"
let x = 1000*((diffmax - 0.06 gt 0.06 - diffmin)*(diffmax - 0.06) + (diffmax - 0.06 le 0.06 - diffmin)*(0.06 - diffmin))
echo "kickback_diff_mv = $&x"
let x = 1000*(dfinal - 0.06)
echo "kickback_diff_end_mv = $&x"
let x = (hq0 lt hq1)*hq0 + (hq0 ge hq1)*hq1 - (hqb0 gt hqb1)*hqb0 - (hqb0 le hqb1)*hqb1
echo "hold_margin_v = $&x"
let x = (qhmin0 lt qhmin1)*qhmin0 + (qhmin0 ge qhmin1)*qhmin1
echo "hold_q_min_v = $&x"
let x = (qbhmax0 gt qbhmax1)*qbhmax0 + (qbhmax0 le qbhmax1)*qbhmax1
echo "hold_qb_max_v = $&x"

.endc
.end
