whole converter: in-run calibration, then a 64-point coherent tone at 31/64 of the sample rate
.include $ROOT/cells/palpump_core.spice

* SCHEDULE
* Cycle k runs from k*period, CLK low (P2) first. The first four cycles let the core start from its preset bias.
* Stage i is calibrated in the three cycles from startI, one setting a cycle (-1, 0, +1), stage 9 first.
* Odd stages switch CAL and the in-stage forced code 1.5 ns after CLK falls, even stages 1.5 ns after it
* rises, inside the reset pulse of their own sample phase (at 10 MS/s in the wider gap before it). Each
* stage starts 2.5 cycles after the one before, so their windows overlap by half a cycle, in which the
* earlier stage amplifies its last setting while the later one samples. The shared forced code is handed
* over between their amplify phases (see HANDOVER).
* The SHA sample taken at the end of cycle k is converted for k = 26 to 89.
.param period = {mode > 0.5 ? 25n : 100n}
.param cycles = 96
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
* Each buffer is an ideal level behind its closed-loop output resistance, routed to the core through
* rppd and decoupled there by MIM (see REFERENCE LINES).
vrpsrc vrpsrc 0 0.30
vcmdsrc vcmdsrc 0 0.15
vrnsrc vrnsrc 0 0
vcmxsrc vcmxsrc 0 0.80
vshsrc vshsrc 0 0.70
rrp vrpsrc vrpbuf 100
rcmd vcmdsrc vcmdbuf 100
rrn vrnsrc vrnbuf 100
rcmx vcmxsrc vcmxbuf 100
rsh vshsrc vshbuf 100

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
.param start1 = {24*period}
.param start2 = {21*period + period/2}
.param start3 = {19*period}
.param start4 = {16*period + period/2}
.param start5 = {14*period}
.param start6 = {11*period + period/2}
.param start7 = {9*period}
.param start8 = {6*period + period/2}
.param start9 = {4*period}
.func window(t, start) {t >= start + settle && t < start + 3*period + settle}
.func setting(t, start) {window(t, start) * (floor((t - start - settle)/period) - 1)}
bcal1 calsrc1 0 v = {window(time, start1) * vdd}
bcal2 calsrc2 0 v = {window(time, start2) * vdd}
bcal3 calsrc3 0 v = {window(time, start3) * vdd}
bcal4 calsrc4 0 v = {window(time, start4) * vdd}
bcal5 calsrc5 0 v = {window(time, start5) * vdd}
bcal6 calsrc6 0 v = {window(time, start6) * vdd}
bcal7 calsrc7 0 v = {window(time, start7) * vdd}
bcal8 calsrc8 0 v = {window(time, start8) * vdd}
bcal9 calsrc9 0 v = {window(time, start9) * vdd}
* odd and even windows never overlap among themselves, so each set's code is a sum
bcodeodd codeodd 0 v = {setting(time, start1) + setting(time, start3) + setting(time, start5)
+ + setting(time, start7) + setting(time, start9)}
bcodeeven codeeven 0 v = {setting(time, start2) + setting(time, start4) + setting(time, start6)
+ + setting(time, start8)}
bodd oddwindow 0 v = {window(time, start1) + window(time, start3) + window(time, start5)
+ + window(time, start7) + window(time, start9)}
beven evenwindow 0 v = {window(time, start2) + window(time, start4) + window(time, start6)
+ + window(time, start8)}

* HANDOVER
* Where an odd and an even window overlap, the code follows the stage that amplifies next: the odd one
* from P2 falling, the even one from P1 falling. Copies of the core's phases delayed by 0.15 ns keep the
* handover clear of the latch that closes on that edge, and place it in the non-overlap gap at every corner.
bp1 p1copy 0 v = {v(xcore.p1)}
bp2 p2copy 0 v = {v(xcore.p2)}
rp1 p1copy p1late 1k
rp2 p2copy p2late 1k
cp1 p1late 0 150f
cp2 p2late 0 150f
bforce force 0 v = { v(oddwindow) > 0.5 && v(evenwindow) > 0.5
+ ? (v(p1late) > vdd/2 || (v(clk) > vdd/2 && v(p2late) < vdd/2) ? v(codeodd) : v(codeeven))
+ : v(codeodd) + v(codeeven) }
bfdp fdpsrc 0 v = { v(force) > 0.5 ? vdd : 0 }
bfdn fdnsrc 0 v = { v(force) < -0.5 ? vdd : 0 }

* CONTROL EDGES
* 50 ps on every control line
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

* REFERENCE LINES
* The MIM decoupling follows the core, so that a mismatch sample draws the core's devices as it did with
* ideal references. About 160 pF of MIM, 0.11 mm2 in all.
rlinerp vrpbuf vrp 20                                   ; about 20 ohm of line
rlinecmd vcmdbuf vcmd 20
rlinern vrnbuf vrn 20
rlinecmx vcmxbuf vcmx 20
rlinesh vshbuf vsh 20
* output capacitance of each buffer
cbufrp vrpbuf 0 1p
cbufcmd vcmdbuf 0 1p
cbufrn vrnbuf 0 1p
cbufcmx vcmxbuf 0 1p
cbufsh vshbuf 0 1p
xcdrp vrp 0 cap_cmim w=60u l=60u m=8                    ; 43 pF, DAC charge of nine stages
xcdcmd vcmd 0 cap_cmim w=60u l=60u m=8                  ; 43 pF, DAC middle level and SHA clamp
xcdrn vrn 0 cap_cmim w=60u l=60u m=8                    ; 43 pF
xcdcmx vcmx 0 cap_cmim w=60u l=60u m=4                  ; 22 pF, common-mode sampling charge only
xcdsh vsh 0 cap_cmim w=60u l=60u m=2                    ; 11 pF, SHA hold plates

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
* The run starts from zero with the supplies, the bias lines and the references preset, which skips an
* operating point that takes minutes on the whole core. The tolerances stay at their defaults: looser charge
* and voltage tolerances halved the run time but moved stage outputs by 2 mV, which cost about 2 dB of SNDR.
* The time step is a limit only; the solver keeps it short around every clock edge. A limit of a tenth
* of the period stopped runs with "timestep too small" at the reference buffer (10 MS/s at tt, and
* 40 MS/s at ss_hot with the drawn stage), so both modes keep a fiftieth.
.option reltol=1e-3
* The kit's MIM has an inner node behind 55 mohm that uic would start at zero, so a decoupling
* capacitor would kick its line to the supply's first value. Its inner node is preset with the line.
.param biasp = {vdd - 0.44 + 0.07*(1 - mode)}
.param biasc = {1.66 - vdd - 0.1*(1 - mode)}
.ic v(vdd)={vdd} v(vddref)={vdd}
+ v(xcore.vbp)={biasp} v(xcore.xbias.xccp.1)={biasp} v(xcore.vbc)={biasc} v(xcore.xbias.xccn.1)={biasc}
+ v(vrp)=0.30 v(xcdrp.1)=0.30 v(vrpbuf)=0.30 v(vcmd)=0.15 v(xcdcmd.1)=0.15 v(vcmdbuf)=0.15
+ v(vrn)=0 v(xcdrn.1)=0 v(vrnbuf)=0 v(vcmx)=0.80 v(xcdcmx.1)=0.80 v(vcmxbuf)=0.80
+ v(vsh)=0.70 v(xcdsh.1)=0.70 v(vshbuf)=0.70

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(dp1) v(dp2) v(dp3) v(dp4) v(dp5) v(dp6) v(dp7) v(dp8) v(dp9)
+ v(dn1) v(dn2) v(dn3) v(dn4) v(dn5) v(dn6) v(dn7) v(dn8) v(dn9) v(t0) v(t1) v(t2)
+ i(vdd) i(vrpsrc) i(vcmdsrc) i(vrnsrc) i(vcmxsrc) i(vshsrc) v(vdd) v(force) v(vrp) v(vrn)
+ v(xcore.shap) v(xcore.shan)
tran $&step $&tstop uic
wrdata converter.txt v(clk) v(dp1) v(dp2) v(dp3) v(dp4) v(dp5) v(dp6) v(dp7) v(dp8) v(dp9)
+ v(dn1) v(dn2) v(dn3) v(dn4) v(dn5) v(dn6) v(dn7) v(dn8) v(dn9) v(t0) v(t1) v(t2)
+ i(vdd) i(vrpsrc) i(vcmdsrc) i(vrnsrc) i(vcmxsrc) i(vshsrc) v(vdd) v(force) v(vrp) v(vrn)
+ v(xcore.shap) v(xcore.shan)
.endc
.end
