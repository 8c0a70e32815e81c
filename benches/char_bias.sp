palpump bias characterisation

* SUPPLY AND INPUTS
vsup vdd 0 {vdd}
vbias vdd vddb 0                                 ; ammeter for the bias's own current
iiref vdd iref 10u
vmode mode 0 {mode*vdd}

xdut iref mode vbp vbc vddb 0 bias

* REFERENCE FOLLOWER SOURCES
xpa dpa vbp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
vpa dpa 0 0.9
xpb dpb vbp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
vpb dpb 0 0.4

* REFERENCE COMPARATOR TAILS
xna dna vbc 0 0 sg13_lv_nmos w=2u l=0.5u
vna dna 0 0.3
xnb dnb vbc 0 0 sg13_lv_nmos w=2u l=0.5u
vnb dnb 0 0.8

.option method=gear reltol=1e-4
.save v(vbp) v(vbc) i(vbias) i(vpa) i(vpb) i(vna) i(vnb)

.control
set num_threads=1
tran 10n 2u
meas tran vbp_avg avg v(vbp) from=1.5u to=2u
meas tran vbc_avg avg v(vbc) from=1.5u to=2u
meas tran ipa avg i(vpa) from=1.5u to=2u
meas tran ipb avg i(vpb) from=1.5u to=2u
meas tran ina avg i(vna) from=1.5u to=2u
meas tran inb avg i(vnb) from=1.5u to=2u
meas tran isup avg i(vbias) from=1.5u to=2u
let vbp = vbp_avg
let vbc = vbc_avg
let ip_d09_ua = ipa*1e6
let ip_d04_ua = ipb*1e6
let in_d03_ua = -ina*1e6
let in_d08_ua = -inb*1e6
let ibias_ua = isup*1e6
print vbp vbc ip_d09_ua ip_d04_ua in_d03_ua in_d08_ua ibias_ua
.endc
.end
