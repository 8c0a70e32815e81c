char_comparator_dlatch: dlatch transparency, delay and static hold

* SUPPLY
vsup vdd 0 {vdd}

* ENABLE AND DATA
* en is high for 5 ns, low for 50 ns, then high again with the opposite data
ven endrv 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 60n 0 60.05n {vdd} 65n {vdd} 65.05n 0)
venb enbdrv 0 pwl(0 0 5n 0 5.05n {vdd} 60n {vdd} 60.05n 0 65n 0 65.05n {vdd})
ren endrv en 100
renb enbdrv enb 100
* d toggles every 2 ns while the latch holds
vd ddrv 0 pwl(0 {vdd} 8n {vdd} 8.05n 0 10n 0 10.05n {vdd} 12n {vdd} 12.05n 0 14n 0 14.05n {vdd}
+ 16n {vdd} 16.05n 0 30n 0 30.05n {vdd} 32n {vdd} 32.05n 0 57n 0 67n 0 67.05n {vdd} 69n {vdd} 69.05n 0
+ 71n 0 71.05n {vdd} 73n {vdd} 73.05n 0 75n 0 75.05n {vdd} 100n {vdd} 100.05n 0)
rd ddrv d 100

* LATCH AND LOADS
xlat d q qb en enb vdd 0 dlatch
cq q 0 30f
cqb qb 0 30f

.option method=gear reltol=1e-4

.control
set num_threads=1
tran 10p 120n
meas tran vtop find v(vdd) at=1n
let half = vtop/2
meas tran qstart find v(q) at=4.9n
meas tran holdmin1 min v(q) from=5.5n to=59.9n
meas tran holdmax1 max v(qb) from=5.5n to=59.9n
meas tran tdelay trig v(en) val=$&half rise=1 targ v(q) val=$&half fall=1
meas tran holdmax2 max v(q) from=61n to=119.9n
meas tran holdmin2 min v(qb) from=61n to=119.9n
let x = qstart
echo "dlatch_q_transparent_v = $&x"
let x = 1000*(vtop - holdmin1)
echo "dlatch_hold_high_droop_mv = $&x"
let x = 1000*holdmax1
echo "dlatch_hold_qb_rise_mv = $&x"
let x = 1e9*tdelay
echo "dlatch_en_to_q_ns = $&x"
let x = 1000*holdmax2
echo "dlatch_hold_low_rise_mv = $&x"
let x = 1000*(vtop - holdmin2)
echo "dlatch_hold_qb_droop_mv = $&x"
.endc
.end
