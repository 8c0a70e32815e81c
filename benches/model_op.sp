model bench: follower transfer and node capacitances of the stage in amplify

* SUPPLY, REFERENCES AND BIAS
vdd vdd 0 {vdd}
vvrp vrp 0 0.30
vvcmd vcmd 0 0.15
vvrn vrn 0 0
vvcmx vcmx 0 0.80
iref vdd iref 10u
vmode mode 0 {mode*vdd}
xbias iref mode vbp vbc vdd 0 bias
von on 0 {vdd}
voff off 0 0

* STAGE AMPLIFYING
* Phases held at the rails with CAL high and no forced code, so B sits at VCMD. A and X float in
* amplify and are held at the levels they had in the clocked run through 1 Mohm, which leaves the
* capacitances (the imaginary admittances) untouched.
vinp inp 0 @INCM@
vinn inn 0 @INCM@
xdut inp inn outp outn dp dn off on off on off on on off on off off vrp vcmd vrn vcmx vbp vbc vdd 0 stage
rap xdut.xhalfp@J@a abias 1meg
ran xdut.xhalfn@J@a abias 1meg
rxp xdut.xhalfp@J@x xbias 1meg
rxn xdut.xhalfn@J@x xbias 1meg
vabias abias 0 @ABIAS@
vxbias xbias 0 @XBIAS@

* NEXT STAGE SAMPLING
xnext outp outn nextp nextn nextdp nextdn on off on off off on off on off off off vrp vcmd vrn vcmx vbp vbc vdd 0 stage
cnextp nextp 0 60f
cnextn nextn 0 60f

* PROBES
* Small-signal currents into A, X and the output of the positive half, one at a time.
ia 0 xdut.xhalfp@J@a dc 0 ac 1
ix 0 xdut.xhalfp@J@x dc 0 ac 0
io 0 outp dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print v(outp) v(xdut.xhalfp@J@a) v(xdut.xhalfp@J@x)

* FOLLOWER TRANSFER
dc vabias @ALOW@ @AHIGH@ 5m
wrdata model_op_dc.txt v(xdut.xhalfp@J@a) v(xdut.xhalfn@J@a) v(outp) v(outn)

* NODE ADMITTANCES
ac lin 1 1meg 1meg
let aa = v(xdut.xhalfp@J@a)
let xa = v(xdut.xhalfp@J@x)
print real(aa) imag(aa) real(xa) imag(xa)
alter ia acmag=0
alter ix acmag=1
ac lin 1 1meg 1meg
let ax = v(xdut.xhalfp@J@a)
let xx = v(xdut.xhalfp@J@x)
print real(ax) imag(ax) real(xx) imag(xx)
alter ix acmag=0
alter io acmag=1
ac lin 1 @FOUT@ @FOUT@
let oo = v(outp)
print real(oo) imag(oo)
.endc
.end
