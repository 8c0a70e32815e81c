charge-pump stage: residue, common mode, memory and calibration input

* The bias, clock generator and replica follower come from their own files, so the drawn stage's
* configuration, which lists the stage alone, simulates the same bench.
.include $ROOT/cells/bias.spice
.include $ROOT/cells/clockgen.spice
.include $ROOT/cells/follower.spice

* SCHEDULE
* One level per cycle, changed 1.5 ns after CLK falls, when the DUT (an odd stage) has left amplify
* and is inside its reset pulse at every corner (at 10 MS/s in the wider gap before it).
* cycles 0-8 settle, 9-72 the sweep in a stride-37 order, 73-78 common mode at 0, +50 and -50 mV,
* 79-85 the memory sequence x x x +FS x -FS x, 86-87 CAL high with +-0.2 V on the input.
.param period = {mode > 0.5 ? 25n : 100n}
.param step = {period/50}
.param cycles = 89
.param full = 0.29
.param xlevel = 0.13
.csparam period = {period}
.csparam tstop = {cycles*period}
.csparam step = {step}

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vrpsrc vrpsrc 0 0.30
vcmdsrc vcmdsrc 0 0.15
vrnsrc vrnsrc 0 0
vcmxsrc vcmxsrc 0 0.80
rrp vrpsrc vrp 10
rcmd vcmdsrc vcmd 10
rrn vrnsrc vrn 10
rcmx vcmxsrc vcmx 10
cdrp vrp 0 100p
cdcmd vcmd 0 100p
cdrn vrn 0 100p
cdcmx vcmx 0 100p

* BIAS AND CLOCK
iref vdd iref 10u
vmode modesrc 0 {mode*vdd}
rmode modesrc mode 1k
xbias iref mode vbp vbc vdd 0 bias
vclk clksrc 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
rclk clksrc clk 50
xclock clk mode p1 p1b p1e p1eb r1 r1b p2 p2b p2e p2eb r2 r2b vdd 0 clockgen

* INPUT COMMON MODE
* The input sits where the previous follower would put it in the converter. A copy of the stage's own
* follower is driven from node A's common mode near the end of each amplify phase, so the bench settles
* to the converter's fixed point at every corner and mode. The loop gain is the common-mode transfer
* (under 0.2), and it is frozen before the common-mode steps.
bacm acm 0 v = { (v(xdut.xhalfp.a) + v(xdut.xhalfn.a)) / 2 }
bfix 0 afix i = { v(cycle) < 73 && time - period*floor(time/period) > period - 3n ? (v(acm) - v(afix))/5k : 0 }
cfix afix 0 1p
brepgate repgate 0 v = { v(afix) }
xrep repgate repout vbp 0 vdd 0 follower

* INPUT
bcycle cycle 0 v = { floor((time - 1.5n)/period) }
bvd vd 0 v = { v(cycle) < 9 ? 0 :
+ v(cycle) < 73 ? -full + 2*full/63*((37*(v(cycle)-9)) - 64*floor(37*(v(cycle)-9)/64)) :
+ v(cycle) < 79 ? 0 :
+ v(cycle) < 82 ? xlevel :
+ v(cycle) < 83 ? full :
+ v(cycle) < 84 ? xlevel :
+ v(cycle) < 85 ? -full :
+ v(cycle) < 86 ? xlevel :
+ v(cycle) < 87 ? 0.2 : -0.2 }
bcm vcm 0 v = { v(repout) + (v(cycle) >= 75 && v(cycle) < 77 ? 0.05 : 0) - (v(cycle) >= 77 && v(cycle) < 79 ? 0.05 : 0) }
bcal calsrc 0 v = { v(cycle) >= 86 && v(cycle) < 88 ? vdd : 0 }
binp insrcp 0 v = { v(vcm) + v(vd)/2 }
binn insrcn 0 v = { v(vcm) - v(vd)/2 }
rinp insrcp inp 2k
rinn insrcn inn 2k
cinp inp 0 20f
cinn inn 0 20f
rcal calsrc cal 1k
ccal cal 0 10f
vfdp fdp 0 0
vfdn fdn 0 0

* DUT AND NEXT STAGE
xdut inp inn outp outn dp dn p2 p2b p2e p2eb r2 r2b p1 p1b cal fdp fdn vrp vcmd vrn vcmx vbp vbc vdd 0 stage
xnext outp outn nextp nextn nextdp nextdn p1 p1b p1e p1eb r1 r1b p2 p2b 0 0 0 vrp vcmd vrn vcmx vbp vbc vdd 0 stage
* third stage's comparators and wiring
cnextp nextp 0 60f
cnextn nextn 0 60f

* SOLVER
* The residue limit is 1.2 mV, so the step and tolerances stay at their defaults. Gear integration,
* because the trapezoidal rule rings by about 0.5 mV on the output after the clock edges and the residue
* is read at one instant. The run starts from zero with the bias lines preset, because the operating
* point of latches and floating plates fails at some corners.
.option reltol=1e-3 method=gear
* bias lines start near their level at the corner's supply and mode
.ic v(vbp)={vdd - 0.52 + 0.08*(1 - mode)} v(vbc)={1.66 - vdd - 0.1*(1 - mode)} v(afix)=0.28

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(inp) v(inn) v(outp) v(outn) v(dp) v(dn) v(p1) v(p1e) v(p2e) v(p2) v(cycle)
+ v(xdut.xhalfp.a) v(xdut.xhalfn.a) v(xdut.xhalfp.b) v(xdut.xhalfn.b)
+ v(xdut.xhalfp.x) v(xdut.xhalfn.x) v(xdut.xhalfp.y) v(xdut.xhalfn.y)
+ v(xdut.xhalfp.xfol.tail) v(xdut.xhalfn.xfol.tail) v(vdd)
tran $&step $&tstop uic
wrdata stage.txt v(cycle) v(inp) v(inn) v(outp) v(outn) v(dp) v(dn) v(p1) v(p1e) v(p2e) v(p2)
+ v(xdut.xhalfp.a) v(xdut.xhalfn.a) v(xdut.xhalfp.b) v(xdut.xhalfn.b)
+ v(xdut.xhalfp.x) v(xdut.xhalfn.x) v(xdut.xhalfp.y) v(xdut.xhalfn.y)
+ v(xdut.xhalfp.xfol.tail) v(xdut.xhalfn.xfol.tail) v(vdd)
* saturation voltage of the follower's current source, from the replica at the last time point
let cs_vdsat_v = @n.xrep.xcs.nsg13_lv_pmos[vdss]
print cs_vdsat_v
.endc
.end
