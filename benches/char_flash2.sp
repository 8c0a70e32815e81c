char_flash2: flash thresholds and latched thermometer outputs

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
ibias vdd vbc {5u + 15u*mode}
xref vbc vbc 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

* PHASES
* 40 MS/s phases at either mode. The run starts in P1 with the comparators in reset.
vp1e p1edrv 0 pulse({vdd} 0 11.8n 50p 50p 13.15n 25n)
vp1eb p1ebdrv 0 pulse(0 {vdd} 11.8n 50p 50p 13.15n 25n)
vp2 p2drv 0 pulse(0 {vdd} 12.5n 50p 50p 12.05n 25n)
vp2b p2bdrv 0 pulse({vdd} 0 12.5n 50p 50p 12.05n 25n)
rp1e p1edrv p1e 100
rp1eb p1ebdrv p1eb 100
rp2 p2drv p2 100
rp2b p2bdrv p2b 100

* FLASH COPIES
* copy k is searched on its output tk alone
vp0 sp0 0 dc 0.69
vn0 sn0 0 dc 0.69
vp1 sp1 0 dc 0.69
vn1 sn1 0 dc 0.69
vp2s sp2 0 dc 0.69
vn2 sn2 0 dc 0.69
rp0 sp0 inp0 2k
rn0 sn0 inn0 2k
rp1 sp1 inp1 2k
rn1 sn1 inn1 2k
rp2s sp2 inp2 2k
rn2 sn2 inn2 2k
cp0 inp0 0 0.5p
cn0 inn0 0 0.5p
cp1 inp1 0 0.5p
cn1 inn1 0 0.5p
cp2 inp2 0 0.5p
cn2 inn2 0 0.5p
xf0 inp0 inn0 a0 a1 a2 p1eb p1e p2 p2b vbc vdd 0 flash2
xf1 inp1 inn1 b0 b1 b2 p1eb p1e p2 p2b vbc vdd 0 flash2
xf2 inp2 inn2 c0 c1 c2 p1eb p1e p2 p2b vbc vdd 0 flash2
ca0 a0 0 30f
cb1 b1 0 30f
cc2 c2 0 30f

.option method=gear reltol=1e-4

.control
set num_threads=1
let tgt = vector(3)
let tgt[0] = -0.15
let tgt[1] = 0
let tgt[2] = 0.15
let lo = tgt - 0.1
let hi = tgt + 0.1
let mid = lo
let flips = vector(2)

* BISECTION
repeat 12
  let mid[0] = (lo[0] + hi[0])/2
  let mid[1] = (lo[1] + hi[1])/2
  let mid[2] = (lo[2] + hi[2])/2
  let vpos = 0.69 + mid/2
  let vneg = 0.69 - mid/2
  let v0 = vpos[0]
  let v1 = vpos[1]
  let v2 = vpos[2]
  alter vp0 dc = $&v0
  alter vp1 dc = $&v1
  alter vp2s dc = $&v2
  let v0 = vneg[0]
  let v1 = vneg[1]
  let v2 = vneg[2]
  alter vn0 dc = $&v0
  alter vn1 dc = $&v1
  alter vn2 dc = $&v2
  tran 20p 30n
  meas tran vtop find v(vdd) at=1n
  meas tran r0 find v(a0) at=24n
  meas tran r1 find v(b1) at=24n
  meas tran r2 find v(c2) at=24n
  meas tran h0 find v(a0) at=29n
  meas tran h1 find v(b1) at=29n
  meas tran h2 find v(c2) at=29n
  let half = vtop/2
  if r0 > half
    let hi[0] = mid[0]
  else
    let lo[0] = mid[0]
  end
  if r1 > half
    let hi[1] = mid[1]
  else
    let lo[1] = mid[1]
  end
  if r2 > half
    let hi[2] = mid[2]
  else
    let lo[2] = mid[2]
  end
  let flips[0] = flips[0] + ((r0 - half)*(h0 - half) lt 0) + ((r1 - half)*(h1 - half) lt 0) + ((r2 - half)*(h2 - half) lt 0)
  destroy all
end

* RESULTS
let x = 500*(lo[0] + hi[0])
echo "flash_threshold_mv_t0 = $&x"
let x = 500*(lo[1] + hi[1])
echo "flash_threshold_mv_t1 = $&x"
let x = 500*(lo[2] + hi[2])
echo "flash_threshold_mv_t2 = $&x"
let x = flips[0]
echo "flash_hold_flips = $&x"
.endc
.end
