whole converter: in-run calibration, then a 64-point coherent tone at 31/64 of the sample rate
.include $ROOT/cells/palpump_core.spice

* SCHEDULE
* Cycle k runs from k*period, CLK low (P2) first. The first ten cycles let the core start from zero.
* Stage i is calibrated in the three cycles from 10 + 3*(9-i) + (9-i)/2 (rounded down), one setting a cycle
* (-1, 0, +1), stage 9 first. Odd stages switch CAL and the forced code 1.5 ns after CLK falls, even
* stages 1.5 ns after it rises, after the previous amplify phase and inside the reset pulse of their own
* sample phase. An even stage is followed by an idle cycle, so the shared forced code never changes
* while the stage before it still amplifies. The SHA sample taken at the end of cycle k is converted
* for k = 40 to 103.
.param period = {mode > 0.5 ? 25n : 100n}
.param cycles = 111
.param step = {period/50}
.param settle = 1.5n
.param amplitude = {0.3*pow(10, -1/20)}
.param ftone = {31/64/period}
.csparam period = {period}
.csparam tstop = {cycles*period}
.csparam step = {step}

* SUPPLY
* The core supply is metered alone; IREF and the references have supplies of their own.
vdd vdd 0 {vdd}
vddref vddref 0 {vdd}

* REFERENCES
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

* BIAS CURRENT AND MODE
iref vddref iref 10u
vmode modesrc 0 {mode*vdd}
rmode modesrc mode 1k

* CLOCK
vclk clksrc 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
rclk clksrc clk 50

* INPUT TONE
* -1 dBFS differential around 0.6 V, through 50 ohm a side.
vinp inpsrc 0 sin(0.6 {amplitude/2} {ftone} 0 0 0)
vinn innsrc 0 sin(0.6 {-amplitude/2} {ftone} 0 0 0)
rinp inpsrc vinp 50
rinn innsrc vinn 50
cinp vinp 0 0.5p
cinn vinn 0 0.5p

* CALIBRATION SEQUENCE
.param start1 = {38*period + settle}
.param start2 = {34*period + period/2 + settle}
.param start3 = {31*period + settle}
.param start4 = {27*period + period/2 + settle}
.param start5 = {24*period + settle}
.param start6 = {20*period + period/2 + settle}
.param start7 = {17*period + settle}
.param start8 = {13*period + period/2 + settle}
.param start9 = {10*period + settle}
bcal1 calsrc1 0 v = { time >= start1 && time < start1 + 3*period ? vdd : 0 }
bcal2 calsrc2 0 v = { time >= start2 && time < start2 + 3*period ? vdd : 0 }
bcal3 calsrc3 0 v = { time >= start3 && time < start3 + 3*period ? vdd : 0 }
bcal4 calsrc4 0 v = { time >= start4 && time < start4 + 3*period ? vdd : 0 }
bcal5 calsrc5 0 v = { time >= start5 && time < start5 + 3*period ? vdd : 0 }
bcal6 calsrc6 0 v = { time >= start6 && time < start6 + 3*period ? vdd : 0 }
bcal7 calsrc7 0 v = { time >= start7 && time < start7 + 3*period ? vdd : 0 }
bcal8 calsrc8 0 v = { time >= start8 && time < start8 + 3*period ? vdd : 0 }
bcal9 calsrc9 0 v = { time >= start9 && time < start9 + 3*period ? vdd : 0 }
* windows never overlap, so the forced code is their sum
bforce force 0 v = {
+ (time >= start1 && time < start1 + 3*period) * (floor((time - start1)/period) - 1)
+ + (time >= start2 && time < start2 + 3*period) * (floor((time - start2)/period) - 1)
+ + (time >= start3 && time < start3 + 3*period) * (floor((time - start3)/period) - 1)
+ + (time >= start4 && time < start4 + 3*period) * (floor((time - start4)/period) - 1)
+ + (time >= start5 && time < start5 + 3*period) * (floor((time - start5)/period) - 1)
+ + (time >= start6 && time < start6 + 3*period) * (floor((time - start6)/period) - 1)
+ + (time >= start7 && time < start7 + 3*period) * (floor((time - start7)/period) - 1)
+ + (time >= start8 && time < start8 + 3*period) * (floor((time - start8)/period) - 1)
+ + (time >= start9 && time < start9 + 3*period) * (floor((time - start9)/period) - 1) }
bfdp fdpsrc 0 v = { v(force) > 0.5 ? vdd : 0 }
bfdn fdnsrc 0 v = { v(force) < -0.5 ? vdd : 0 }
* 50 ps edges on every control line
rcal1 calsrc1 cal1 2k
rcal2 calsrc2 cal2 2k
rcal3 calsrc3 cal3 2k
rcal4 calsrc4 cal4 2k
rcal5 calsrc5 cal5 2k
rcal6 calsrc6 cal6 2k
rcal7 calsrc7 cal7 2k
rcal8 calsrc8 cal8 2k
rcal9 calsrc9 cal9 2k
rfdp fdpsrc fdp 2k
rfdn fdnsrc fdn 2k
ccal1 cal1 0 25f
ccal2 cal2 0 25f
ccal3 cal3 0 25f
ccal4 cal4 0 25f
ccal5 cal5 0 25f
ccal6 cal6 0 25f
ccal7 cal7 0 25f
ccal8 cal8 0 25f
ccal9 cal9 0 25f
cfdp fdp 0 25f
cfdn fdn 0 25f

* CORE
xcore vinp vinn clk mode iref vrp vcmd vrn vcmx vsh
+ cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 fdp fdn
+ dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 t0 t1 t2 vdd 0 palpump_core

* DIGITAL LOADS
* The back end's input registers and their wiring.
cdp1 dp1 0 10f
cdp2 dp2 0 10f
cdp3 dp3 0 10f
cdp4 dp4 0 10f
cdp5 dp5 0 10f
cdp6 dp6 0 10f
cdp7 dp7 0 10f
cdp8 dp8 0 10f
cdp9 dp9 0 10f
cdn1 dn1 0 10f
cdn2 dn2 0 10f
cdn3 dn3 0 10f
cdn4 dn4 0 10f
cdn5 dn5 0 10f
cdn6 dn6 0 10f
cdn7 dn7 0 10f
cdn8 dn8 0 10f
cdn9 dn9 0 10f
ct0 t0 0 10f
ct1 t1 0 10f
ct2 t2 0 10f

* SOLVER
* The run starts from zero with the bias lines preset, which skips an operating point that takes
* minutes on the whole core. The tolerances stay at their defaults: looser charge and voltage
* tolerances halved the run time but moved stage outputs by 2 mV, which cost about 2 dB of SNDR.
.option reltol=1e-3
* bias lines start near their level at the corner's supply and mode
.ic v(xcore.vbp)={vdd - 0.52 + 0.08*(1 - mode)} v(xcore.vbc)={1.66 - vdd - 0.1*(1 - mode)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(dp1) v(dp2) v(dp3) v(dp4) v(dp5) v(dp6) v(dp7) v(dp8) v(dp9)
+ v(dn1) v(dn2) v(dn3) v(dn4) v(dn5) v(dn6) v(dn7) v(dn8) v(dn9) v(t0) v(t1) v(t2)
+ i(vdd) i(vrpsrc) i(vcmdsrc) i(vrnsrc) i(vcmxsrc) i(vshsrc) v(vdd) v(force)
tran $&step $&tstop uic
wrdata converter.txt v(clk) v(dp1) v(dp2) v(dp3) v(dp4) v(dp5) v(dp6) v(dp7) v(dp8) v(dp9)
+ v(dn1) v(dn2) v(dn3) v(dn4) v(dn5) v(dn6) v(dn7) v(dn8) v(dn9) v(t0) v(t1) v(t2)
+ i(vdd) i(vrpsrc) i(vcmdsrc) i(vrnsrc) i(vcmxsrc) i(vshsrc) v(vdd) v(force)
.endc
.end
