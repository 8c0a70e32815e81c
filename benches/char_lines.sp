phase line load of one drawn stage and the flash, charge per edge

.include $ROOT/cells/bias.spice
.include $ROOT/cells/clockgen.spice
.param period = {mode > 0.5 ? 25n : 100n}
.csparam period = {period}
.csparam vsup = {vdd}

* SUPPLY, REFERENCES AND BIAS
vdd vdd 0 {vdd}
vrp vrp 0 0.30
vcmd vcmd 0 0.15
vrn vrn 0 0
vcmx vcmx 0 0.80
iref vdd iref 10u
vmode modesrc 0 {mode*vdd}
rmode modesrc mode 1k
xbias iref mode vbp vbc vdd 0 bias

* CLOCK
vclk clksrc 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
rclk clksrc clk 50
xclock clk mode p1 p1b p1e p1eb r1 r1b p2 p2b p2e p2eb r2 r2b vdd 0 clockgen

* STAGE ON THE ODD LINES
* A zero-volt source in each phase pin meters the charge that the line delivers.
vin1 inp 0 0.85
vin2 inn 0 0.80
vps p2 ps 0
vpsb p2b psb 0
vpse p2e pse 0
vpseb p2eb pseb 0
vrs r2 rs 0
vrsb r2b rsb 0
vpa p1 pa 0
vpab p1b pab 0
xdut inp inn outp outn dp dn ps psb pse pseb rs rsb pa pab 0 0 0 vrp vcmd vrn vcmx vbp vbc vdd 0 stage

* FLASH ON THE STAGE'S OUTPUT
vfclk p1b fclk 0
vfclkb p1 fclkb 0
vfen p2 fen 0
vfenb p2b fenb 0
xflash outp outn t0 t1 t2 fclk fclkb fen fenb vbc vdd 0 flash2

.option reltol=1e-3 method=gear
.ic v(vbp)={vdd - 0.52 + 0.08*(1 - mode)} v(vbc)={1.66 - vdd - 0.1*(1 - mode)}

.control
set num_threads=1
let stop = 4*period
tran 10p $&stop uic
let half = vsup/2
* Each line's load is the mean charge of its third rising and third falling edge over the swing, taken
* in a window around the edge (a narrow one on the reset pulse lines, which switch back 0.8 ns later).
meas tran up_ps when v(p2)=$&half rise=3
meas tran down_ps when v(p2)=$&half fall=3
let a = up_ps - 1n
let b = up_ps + 1.5n
meas tran qup_ps integ i(vps) from=$&a to=$&b
let a = down_ps - 1n
let b = down_ps + 1.5n
meas tran qdown_ps integ i(vps) from=$&a to=$&b
let ps_ff = 1e15*(qup_ps - qdown_ps)/(2*vsup)
meas tran up_psb when v(p2b)=$&half rise=3
meas tran down_psb when v(p2b)=$&half fall=3
let a = up_psb - 1n
let b = up_psb + 1.5n
meas tran qup_psb integ i(vpsb) from=$&a to=$&b
let a = down_psb - 1n
let b = down_psb + 1.5n
meas tran qdown_psb integ i(vpsb) from=$&a to=$&b
let psb_ff = 1e15*(qup_psb - qdown_psb)/(2*vsup)
meas tran up_pse when v(p2e)=$&half rise=3
meas tran down_pse when v(p2e)=$&half fall=3
let a = up_pse - 1n
let b = up_pse + 1.5n
meas tran qup_pse integ i(vpse) from=$&a to=$&b
let a = down_pse - 1n
let b = down_pse + 1.5n
meas tran qdown_pse integ i(vpse) from=$&a to=$&b
let pse_ff = 1e15*(qup_pse - qdown_pse)/(2*vsup)
meas tran up_pseb when v(p2eb)=$&half rise=3
meas tran down_pseb when v(p2eb)=$&half fall=3
let a = up_pseb - 1n
let b = up_pseb + 1.5n
meas tran qup_pseb integ i(vpseb) from=$&a to=$&b
let a = down_pseb - 1n
let b = down_pseb + 1.5n
meas tran qdown_pseb integ i(vpseb) from=$&a to=$&b
let pseb_ff = 1e15*(qup_pseb - qdown_pseb)/(2*vsup)
meas tran up_rs when v(r2)=$&half rise=3
meas tran down_rs when v(r2)=$&half fall=3
let a = up_rs - 0.3n
let b = up_rs + 0.35n
meas tran qup_rs integ i(vrs) from=$&a to=$&b
let a = down_rs - 0.3n
let b = down_rs + 0.35n
meas tran qdown_rs integ i(vrs) from=$&a to=$&b
let rs_ff = 1e15*(qup_rs - qdown_rs)/(2*vsup)
meas tran up_rsb when v(r2b)=$&half rise=3
meas tran down_rsb when v(r2b)=$&half fall=3
let a = up_rsb - 0.3n
let b = up_rsb + 0.35n
meas tran qup_rsb integ i(vrsb) from=$&a to=$&b
let a = down_rsb - 0.3n
let b = down_rsb + 0.35n
meas tran qdown_rsb integ i(vrsb) from=$&a to=$&b
let rsb_ff = 1e15*(qup_rsb - qdown_rsb)/(2*vsup)
meas tran up_pa when v(p1)=$&half rise=3
meas tran down_pa when v(p1)=$&half fall=3
let a = up_pa - 1n
let b = up_pa + 1.5n
meas tran qup_pa integ i(vpa) from=$&a to=$&b
let a = down_pa - 1n
let b = down_pa + 1.5n
meas tran qdown_pa integ i(vpa) from=$&a to=$&b
let pa_ff = 1e15*(qup_pa - qdown_pa)/(2*vsup)
meas tran up_pab when v(p1b)=$&half rise=3
meas tran down_pab when v(p1b)=$&half fall=3
let a = up_pab - 1n
let b = up_pab + 1.5n
meas tran qup_pab integ i(vpab) from=$&a to=$&b
let a = down_pab - 1n
let b = down_pab + 1.5n
meas tran qdown_pab integ i(vpab) from=$&a to=$&b
let pab_ff = 1e15*(qup_pab - qdown_pab)/(2*vsup)
meas tran up_flash_p2 when v(p2)=$&half rise=3
meas tran down_flash_p2 when v(p2)=$&half fall=3
let a = up_flash_p2 - 1n
let b = up_flash_p2 + 1.5n
meas tran qup_flash_p2 integ i(vfen) from=$&a to=$&b
let a = down_flash_p2 - 1n
let b = down_flash_p2 + 1.5n
meas tran qdown_flash_p2 integ i(vfen) from=$&a to=$&b
let flash_p2_ff = 1e15*(qup_flash_p2 - qdown_flash_p2)/(2*vsup)
meas tran up_flash_p2b when v(p2b)=$&half rise=3
meas tran down_flash_p2b when v(p2b)=$&half fall=3
let a = up_flash_p2b - 1n
let b = up_flash_p2b + 1.5n
meas tran qup_flash_p2b integ i(vfenb) from=$&a to=$&b
let a = down_flash_p2b - 1n
let b = down_flash_p2b + 1.5n
meas tran qdown_flash_p2b integ i(vfenb) from=$&a to=$&b
let flash_p2b_ff = 1e15*(qup_flash_p2b - qdown_flash_p2b)/(2*vsup)
meas tran up_flash_p1 when v(p1)=$&half rise=3
meas tran down_flash_p1 when v(p1)=$&half fall=3
let a = up_flash_p1 - 1n
let b = up_flash_p1 + 1.5n
meas tran qup_flash_p1 integ i(vfclkb) from=$&a to=$&b
let a = down_flash_p1 - 1n
let b = down_flash_p1 + 1.5n
meas tran qdown_flash_p1 integ i(vfclkb) from=$&a to=$&b
let flash_p1_ff = 1e15*(qup_flash_p1 - qdown_flash_p1)/(2*vsup)
meas tran up_flash_p1b when v(p1b)=$&half rise=3
meas tran down_flash_p1b when v(p1b)=$&half fall=3
let a = up_flash_p1b - 1n
let b = up_flash_p1b + 1.5n
meas tran qup_flash_p1b integ i(vfclk) from=$&a to=$&b
let a = down_flash_p1b - 1n
let b = down_flash_p1b + 1.5n
meas tran qdown_flash_p1b integ i(vfclk) from=$&a to=$&b
let flash_p1b_ff = 1e15*(qup_flash_p1b - qdown_flash_p1b)/(2*vsup)
print ps_ff psb_ff pse_ff pseb_ff rs_ff rsb_ff pa_ff pab_ff
print flash_p2_ff flash_p2b_ff flash_p1_ff flash_p1b_ff
.endc
.end
