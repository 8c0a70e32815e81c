model bench: clocked SHA run with stepped levels, into stage 1

* SCHEDULE
* One level a cycle, changed 3 ns into the cycle while the SHA holds, so it tracks a still input
* through P1. Cycles 0-3 start the bootstrap from a discharged capacitor and the SHA samples of
* cycles 4-20 sweep 17 levels in a stride-5 order, so each sample follows an unrelated one and the fit
* can tell stage 1's memory of its previous input and decision from the SHA's static bow. The last
* cycle lets stage 1 sample and decide on the last level.
.param period = {mode > 0.5 ? 25n : 100n}
.param first = 4
.param levels = 17
.param cycles = {first + levels + 1}
.param full = 0.28
.csparam tstop = {cycles*period + 2n}
.csparam step = {period/50}

* SUPPLY AND REFERENCES
* The SHA bench's reference network. Ideal 100 pF behind 10 ohm stopped the run with "timestep too
* small" at VCMD at ss_cold.
vdd vdd 0 {vdd}
vcmds vcmds 0 0.15
rcmd vcmds vcmd 20
xdcmd vcmd 0 cap_cmim w=80u l=80u
vshs vshs 0 0.70
rsh vshs vsh 20
xdsh vsh 0 cap_cmim w=80u l=80u
vcmxs vcmxs 0 0.80
rcmx vcmxs vcmx 20
xdcmx vcmx 0 cap_cmim w=80u l=80u
vrps vrps 0 0.30
rrp vrps vrp 20
xdrp vrp 0 cap_cmim w=80u l=80u
vrns vrns 0 0
rrn vrns vrn 20
xdrn vrn 0 cap_cmim w=80u l=80u

* BIAS AND CLOCK
iref vdd iref 10u
vmode modesrc 0 {mode*vdd}
rmode modesrc mode 1k
xbias iref mode vbp vbc vdd 0 bias
vclk clksrc 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
rclk clksrc clk 50
xclock clk mode p1 p1b p1e p1eb r1 r1b p2 p2b p2e p2eb r2 r2b vdd 0 clockgen

* INPUT LEVELS
bcycle cycle 0 v = { floor((time - 3n)/period) }
bvd vd 0 v = { v(cycle) < first ? 0 :
+ -full + 2*full/(levels - 1)*(5*(v(cycle) - first) - levels*floor(5*(v(cycle) - first)/levels)) }
binp inpsrc 0 v = { 0.6 + v(vd)/2 }
binn innsrc 0 v = { 0.6 - v(vd)/2 }
rinp inpsrc inp 50
rinn innsrc inn 50
cinp inp 0 0.5p
cinn inn 0 0.5p

* SHA AND STAGE 1
* The SHA inverts, so its outputs cross into stage 1 as in the core.
xsha inp inn shap shan p1 p1b p1e p1eb p2 p2b vcmd vsh vbp vdd 0 sha
xstage1 shan shap o1p o1n dp1 dn1 p2 p2b p2e p2eb r2 r2b p1 p1b 0 0 0 vrp vcmd vrn vcmx vbp vbc vdd 0 stage
* Stage 2 amplifies while stage 1 samples, so stage 1's output then sees only stage 2's comparators
* and wiring. S7 ties that output to A while stage 1 samples, so a heavier load here adds the last
* residue to the SHA's output (0.5 pF gave 11 mV a decision and 7% of the previous sample).
co1p o1p 0 60f
co1n o1n 0 60f

* SOLVER
* The SHA bench's options with reltol at 1e-3 (@RELTOL@ is raised to 1e-4 only if a run stops), which
* moved no held sample by more than 0.1 mV at tt and cut the run from 1.7 to 0.7 CPU minutes. The
* bootstrap capacitors start discharged and the references, the bias lines and the inner nodes of their
* MIM capacitors start at their levels.
.option gmin=1e-15 method=gear reltol=@RELTOL@ minbreak=1e-12
.ic v(vdd)={vdd} v(vbp)=@VBP@ v(xbias.xccp.1)=@VBP@ v(vbc)=@VBC@ v(xbias.xccn.1)=@VBC@
+ v(vcmd)=0.15 v(xdcmd.1)=0.15 v(vsh)=0.70 v(xdsh.1)=0.70 v(vcmx)=0.80 v(xdcmx.1)=0.80
+ v(vrp)=0.30 v(xdrp.1)=0.30 v(vrn)=0 v(xdrn.1)=0
+ v(xsha.xpos.top)=0 v(xsha.xpos.bot)=0 v(xsha.xneg.top)=0 v(xsha.xneg.bot)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(cycle) v(inp) v(inn) v(shap) v(shan) v(p1e) v(p2e) v(vdd) v(dp1) v(dn1)
tran $&step $&tstop uic
wrdata model_sha.txt v(cycle) v(inp) v(inn) v(shap) v(shan) v(p1e) v(p2e) v(vdd) v(dp1) v(dn1)
.endc
.end
