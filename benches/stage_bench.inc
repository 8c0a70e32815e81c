* The bias, clock generator, SHA and replica follower come from their own files, so the drawn stage's
* configuration, which lists the stage alone, simulates the same bench.
.include $ROOT/cells/bias.spice
.include $ROOT/cells/clockgen.spice
.include $ROOT/cells/follower.spice
.include $ROOT/cells/sha.spice

* SCHEDULE
* The DUT is stage 1 in its place: the SHA drives it as in the core and stage 2 loads it. The SHA holds in
* P2 (CLK low, the first half of each cycle) while the DUT samples, and tracks in P1. The ADC input takes
* the level of DUT cycle k+1 at 3 ns after CLK falls in cycle k, inside the SHA's hold, and CAL switches
* 1.5 ns after CLK falls, inside the DUT's reset pulse (at 10 MS/s in the wider gap before it).
* The including deck sets settle, levels, stride, with_cm, with_memory, with_cal and cycles. DUT cycles
* 0 to settle-1 settle, then the sweep takes each level once, in steps of the stride (coprime with the
* level count). The sequences that the deck asks for follow in this order: six cycles of common mode
* at 0, +step and -step, seven of the memory sequence x x x +FS x -FS x, and two of CAL high with
* +-0.2 V on the input. One more cycle ends the run.
.param period = {mode > 0.5 ? 25n : 100n}
.param step = {period/50}
.param swept = {settle + levels}
.param memstart = {swept + 6*with_cm}
.param calstart = {memstart + 7*with_memory}
* the SHA's gain is about 0.86, so these put about 0.275 V and 0.125 V on the DUT's input
.param full = 0.32
.param xlevel = 0.145
* about 48 mV at the DUT's input, which the common-mode figure is divided by as measured
.param cmstep = 0.055
.csparam period = {period}
.csparam tstop = {cycles*period}
.csparam step = {step}

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vrpsrc vrpsrc 0 0.30
vcmdsrc vcmdsrc 0 0.15
vrnsrc vrnsrc 0 0
vcmxsrc vcmxsrc 0 0.80
vshsrc vshsrc 0 0.70
rrp vrpsrc vrp 10
rcmd vcmdsrc vcmd 10
rrn vrnsrc vrn 10
rcmx vcmxsrc vcmx 10
rsh vshsrc vsh 10
cdrp vrp 0 100p
cdcmd vcmd 0 100p
cdrn vrn 0 100p
cdcmx vcmx 0 100p
cdsh vsh 0 100p

* BIAS AND CLOCK
iref vdd iref 10u
vmode modesrc 0 {mode*vdd}
rmode modesrc mode 1k
xbias iref mode vbp vbc vdd 0 bias
vclk clksrc 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
rclk clksrc clk 50
xclock clk mode p1 p1b p1e p1eb r1 r1b p2 p2b p2e p2eb r2 r2b vdd 0 clockgen

* CURRENT SOURCE SATURATION
* A copy of the stage's follower, its gate at node A's common mode held from near the end of each
* amplify phase, gives the current source's saturation voltage by name on the extracted stage too.
bacm acm 0 v = { (v(xdut.xhalfp.a) + v(xdut.xhalfn.a)) / 2 }
bfix 0 afix i = { v(cycle) < swept && time - period*floor(time/period) > period - 3n ? (v(acm) - v(afix))/5k : 0 }
cfix afix 0 1p
brepgate repgate 0 v = { v(afix) }
xrep repgate repout vbp 0 vdd 0 follower

* INPUT
bcycle cycle 0 v = { floor((time - 1.5n)/period) }
blevel level 0 v = { floor((time - 3n)/period) + 1 }
bvd vd 0 v = { v(level) < settle ? 0 :
+ v(level) < swept ? -full + 2*full/(levels-1)*(stride*(v(level)-settle) - levels*floor(stride*(v(level)-settle)/levels)) :
+ v(level) < memstart ? 0 :
+ v(level) < calstart ? (v(level) < memstart+3 ? xlevel : v(level) < memstart+4 ? full :
+ v(level) < memstart+5 ? xlevel : v(level) < memstart+6 ? -full : xlevel) :
+ v(level) < calstart + 2*with_cal ? (v(level) < calstart+1 ? 0.2 : -0.2) : 0 }
bcm vcm 0 v = { 0.6 + with_cm*(v(level) >= swept+2 && v(level) < swept+4 ? cmstep : 0)
+ - with_cm*(v(level) >= swept+4 && v(level) < swept+6 ? cmstep : 0) }
bcal calsrc 0 v = { with_cal > 0.5 && v(cycle) >= calstart && v(cycle) < calstart+2 ? vdd : 0 }
binp insrcp 0 v = { v(vcm) + v(vd)/2 }
binn insrcn 0 v = { v(vcm) - v(vd)/2 }
rinp insrcp vinp 50
rinn insrcn vinn 50
cinp vinp 0 0.5p
cinn vinn 0 0.5p
rcal calsrc cal 1k
ccal cal 0 10f
vfdp fdp 0 0
vfdn fdn 0 0

* SHA
* The SHA inverts, so its outputs cross into the DUT as in the core.
xsha vinp vinn inn inp p1 p1b p1e p1eb p2 p2b vcmd vsh vbp vdd 0 sha

* PHASE LINES
* In the core each phase line also runs to the other seven stages, the flash and about 1 mm of wire.
* Each load is 100 fF of wire and their charge per edge at tt, within 1% of `make lines`.
xlp1 p1 0 cparasitic c=754f
xlp1b p1b 0 cparasitic c=846f
xlp1e p1e 0 cparasitic c=421f
xlp1eb p1eb 0 cparasitic c=553f
xlr1 r1 0 cparasitic c=184f
xlr1b r1b 0 cparasitic c=490f
xlp2 p2 0 cparasitic c=677f
xlp2b p2b 0 cparasitic c=764f
xlp2e p2e 0 cparasitic c=528f
xlp2eb p2eb 0 cparasitic c=704f
xlr2 r2 0 cparasitic c=212f
xlr2b r2b 0 cparasitic c=620f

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
+ v(vcmx) v(p2eb) v(xdut.xhalfp.g) v(xdut.xhalfn.g) v(xdut.xhalfp.xbst.t) v(xdut.xhalfn.xbst.t)
+ v(xdut.xhalfp.xbst.k) v(xdut.xhalfn.xbst.k) v(xdut.xhalfp.xbst.m) v(xdut.xhalfn.xbst.m)
+ v(xdut.xhalfp.xbst.w) v(xdut.xhalfn.xbst.w)
tran $&step $&tstop uic
wrdata stage.txt v(cycle) v(inp) v(inn) v(outp) v(outn) v(dp) v(dn) v(p1) v(p1e) v(p2e) v(p2)
+ v(xdut.xhalfp.a) v(xdut.xhalfn.a) v(xdut.xhalfp.b) v(xdut.xhalfn.b)
+ v(xdut.xhalfp.x) v(xdut.xhalfn.x) v(xdut.xhalfp.y) v(xdut.xhalfn.y)
+ v(xdut.xhalfp.xfol.tail) v(xdut.xhalfn.xfol.tail) v(vdd)
+ v(vcmx) v(p2eb) v(xdut.xhalfp.g) v(xdut.xhalfn.g) v(xdut.xhalfp.xbst.t) v(xdut.xhalfn.xbst.t)
+ v(xdut.xhalfp.xbst.k) v(xdut.xhalfn.xbst.k) v(xdut.xhalfp.xbst.m) v(xdut.xhalfn.xbst.m)
+ v(xdut.xhalfp.xbst.w) v(xdut.xhalfn.xbst.w)
* saturation voltage of the follower's current source, from the replica at the last time point
let cs_vdsat_v = @n.xrep.xcs.nsg13_lv_pmos[vdss]
print cs_vdsat_v
.endc
