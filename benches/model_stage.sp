model bench: short clocked residue run of the charge-pump stage

* SCHEDULE
* One level a cycle, changed 1.5 ns after CLK falls, inside the DUT's reset pulse. Cycles 0-3 settle at
* zero input and cycles 4-22 sweep 19 levels in a stride-7 order, so each residue follows an unrelated one
* and the fit can separate memory from the bow.
.param period = {mode > 0.5 ? 25n : 100n}
.param step = {period/50}
.param first = 4
.param levels = 19
.param cycles = {first + levels}
.param full = 0.29
.csparam tstop = {cycles*period + 3n}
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
* A copy of the stage's follower, driven from node A's common mode late in each amplify phase, puts
* the input where the previous stage would, as in the stage bench. Its loop is five times faster than
* that bench's, so the short run reaches the fixed point within the four settling cycles.
bacm acm 0 v = { (v(xdut.xhalfp@J@a) + v(xdut.xhalfn@J@a)) / 2 }
bfix 0 afix i = { time - period*floor(time/period) > period - 3n ? (v(acm) - v(afix))/1k : 0 }
cfix afix 0 1p
brepgate repgate 0 v = { v(afix) }
xrep repgate repout vbp 0 vdd 0 follower

* INPUT
bcycle cycle 0 v = { floor((time - 1.5n)/period) }
bvd vd 0 v = { v(cycle) < first ? 0 :
+ -full + 2*full/(levels - 1)*(7*(v(cycle) - first) - levels*floor(7*(v(cycle) - first)/levels)) }
binp insrcp 0 v = { v(repout) + v(vd)/2 }
binn insrcn 0 v = { v(repout) - v(vd)/2 }
rinp insrcp inp 2k
rinn insrcn inn 2k
cinp inp 0 20f
cinn inn 0 20f
vcal cal 0 0
vfdp fdp 0 0
vfdn fdn 0 0

* DUT AND NEXT STAGE
xdut inp inn outp outn dp dn p2 p2b p2e p2eb r2 r2b p1 p1b cal fdp fdn vrp vcmd vrn vcmx vbp vbc vdd 0 stage
xnext outp outn nextp nextn nextdp nextdn p1 p1b p1e p1eb r1 r1b p2 p2b 0 0 0 vrp vcmd vrn vcmx vbp vbc vdd 0 stage
* third stage's comparators and wiring
cnextp nextp 0 60f
cnextn nextn 0 60f

* SOLVER
* Gear and the stage bench's tolerances, so the fitted residue matches that bench's.
* The supply, the bias lines and the inner nodes of their MIM decoupling start at the levels of the
* bias deck's operating point. With uic and the supply left at zero, the decoupling started VBP near
* 1.8 V and the followers and comparators took eight cycles to wake.
.option reltol=1e-3 method=gear
.ic v(vdd)={vdd} v(vbp)=@VBP@ v(xbias.xccp.1)=@VBP@ v(vbc)=@VBC@ v(xbias.xccn.1)=@VBC@ v(afix)=0.30

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(inp) v(inn) v(outp) v(outn) v(dp) v(dn) v(p1) v(p1e) v(p2e) v(p2) v(cycle) v(vdd)
+ v(xdut.xhalfp@J@a) v(xdut.xhalfn@J@a) v(xdut.xhalfp@J@x) v(xdut.xhalfn@J@x)
tran $&step $&tstop uic
wrdata model_stage.txt v(cycle) v(inp) v(inn) v(outp) v(outn) v(dp) v(dn) v(p1) v(p1e) v(p2e) v(p2) v(vdd)
+ v(xdut.xhalfp@J@a) v(xdut.xhalfn@J@a) v(xdut.xhalfp@J@x) v(xdut.xhalfn@J@x)
.endc
.end
