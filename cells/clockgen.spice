.subckt clockgen_inv a y vdd vss wn=0.5u wp=1.2u l=0.13u
xmp y a vdd vdd sg13_lv_pmos w={wp} l={l}
xmn y a vss vss sg13_lv_nmos w={wn} l={l}
.ends clockgen_inv

.subckt clockgen_nor2 a b y vdd vss
xmpa mid a vdd vdd sg13_lv_pmos w=2.4u l=0.13u            ; doubled for the series stack
xmpb y b mid vdd sg13_lv_pmos w=2.4u l=0.13u
xmna y a vss vss sg13_lv_nmos w=1u l=0.13u
xmnb y b vss vss sg13_lv_nmos w=1u l=0.13u
.ends clockgen_nor2

.subckt clockgen_nor3 a b c y vdd vss
xmpa m1 a vdd vdd sg13_lv_pmos w=3.6u l=0.13u             ; tripled for the series stack
xmpb m2 b m1 vdd sg13_lv_pmos w=3.6u l=0.13u
xmpc y c m2 vdd sg13_lv_pmos w=3.6u l=0.13u
xmna y a vss vss sg13_lv_nmos w=1u l=0.13u
xmnb y b vss vss sg13_lv_nmos w=1u l=0.13u
xmnc y c vss vss sg13_lv_nmos w=1u l=0.13u
.ends clockgen_nor3

.subckt clockgen_nand2 a b y vdd vss
xmpa y a vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmpb y b vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmna y a mid vss sg13_lv_nmos w=1.2u l=0.13u              ; doubled for the series stack
xmnb mid b vss vss sg13_lv_nmos w=1.2u l=0.13u
.ends clockgen_nand2

* Delay cell. The poly resistor and MIM capacitor carry most of the delay, so it spreads over corners
* less than an inverter chain would.
.subckt clockgen_rc a y vdd vss length=20u side=2.6u
xmp x a vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xmn x a vss vss sg13_lv_nmos w=1u l=0.13u
xr x y vss rppd w=0.5u l={length}
xc y vss cap_cmim w={side} l={side}
.ends clockgen_rc

* Slow inverter chain. Long channels set the delay, and each stage's edge overlaps the next, so the
* solver never takes a long step into a sudden edge (an RC ramp into a gate did at ss_cold).
.subckt clockgen_slow a y vdd vss
xi1 a s1 vdd vss clockgen_inv wn=0.5u wp=1.2u l=1.1u
xi2 s1 s2 vdd vss clockgen_inv wn=0.5u wp=1.2u l=1.1u
xi3 s2 s3 vdd vss clockgen_inv wn=0.5u wp=1.2u l=1.1u
xi4 s3 s4 vdd vss clockgen_inv wn=0.5u wp=1.2u l=1.1u
xi5 s4 s5 vdd vss clockgen_inv wn=0.5u wp=1.2u l=1.1u
xi6 s5 s6 vdd vss clockgen_inv wn=0.5u wp=1.2u l=1.1u
xi7 s6 y vdd vss clockgen_inv wn=0.5u wp=1.2u l=1.1u
.ends clockgen_slow

* Line driver with its complement. The transmission gate stands in for the extra inverter of the
* complement path. A cross-coupled keeper between the two paths was tried and dropped because it
* stalls the operating point at ss -20 C.
.subckt clockgen_out ab y yb vdd vss
xtn ab vdd at vss sg13_lv_nmos w=0.6u l=0.13u
xtp ab vss at vdd sg13_lv_pmos w=1.2u l=0.13u
xia ab ac vdd vss clockgen_inv wn=0.6u wp=1.4u

* FIRST STAGES
xt1 at t1 vdd vss clockgen_inv wn=1u wp=2.4u
xc1 ac c1 vdd vss clockgen_inv wn=1u wp=2.4u

* SECOND STAGES
xt2p t2 t1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xt2n t2 t1 vss vss sg13_lv_nmos w=2.6u l=0.13u ng=1
xc2p c2 c1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xc2n c2 c1 vss vss sg13_lv_nmos w=2.6u l=0.13u ng=1

* OUTPUT STAGES
xt3p y t2 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8          ; 0.4 pF in under 150 ps
xt3n y t2 vss vss sg13_lv_nmos w=10.5u l=0.13u ng=4
xc3p yb c2 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8
xc3n yb c2 vss vss sg13_lv_nmos w=10.5u l=0.13u ng=4
.ends clockgen_out

.subckt clockgen clk mode p1 p1b p1e p1eb r1 r1b p2 p2b p2e p2eb r2 r2b vdd vss

* CLOCK INPUT
xin1 clk ckb vdd vss clockgen_inv wn=0.6u wp=1.4u
xin2 ckb ck vdd vss clockgen_inv wn=0.6u wp=1.4u

* NON-OVERLAP LATCH
* The latch senses the loaded phase lines themselves, so the gap holds whatever the line delay is.
xnor1 ckb p2 w2 n1 vdd vss clockgen_nor3
xnor2 ck p1 w1 n2 vdd vss clockgen_nor3

* WIDER GAP AT MODE = 0
* At 10 MS/s a phase also waits for a delayed copy of the other, a 4.6 ns gap at tt against 0.48 ns.
* The comparators fire when their sample phase ends and need their inputs until they decide, about
* 2.2 ns at tt at a quarter of the tail current, but the block ahead leaves hold when the next phase
* starts: the SHA's follower then falls to VCMD and turns the input pair off, and stage 1 decided 0
* for every sample. At MODE = 1 the copy is held low and the gap is the line delay alone.
xw1a p1 w1a vdd vss clockgen_slow
xw1b w1a mode w1 vdd vss clockgen_nor2
xw2a p2 w2a vdd vss clockgen_slow
xw2b w2a mode w2 vdd vss clockgen_nor2

* PHASE 1 TIMING
xd1a n1 d1a vdd vss clockgen_rc length=27u side=2.6u      ; 14 kOhm, 10 fF for the early lead
xd1b d1a d1 vdd vss clockgen_inv wn=1u wp=2.4u              ; wide to cut its share of the delay
xd1c n1 d1c vdd vss clockgen_rc length=37u side=5u        ; 19 kOhm, 38 fF for the reset width
xd1d d1c d1d vdd vss clockgen_inv wn=1u wp=2.4u
xd1e d1d dr1b vdd vss clockgen_inv
xe1 n1 vss e1b vdd vss clockgen_nor2             ; a NOR to match the phase path
xl1 n1 d1 l1b vdd vss clockgen_nor2
xr1 n1 dr1b rs1b vdd vss clockgen_nand2

* PHASE 2 TIMING
xd2a n2 d2a vdd vss clockgen_rc length=27u side=2.6u      ; 14 kOhm, 10 fF for the early lead
xd2b d2a d2 vdd vss clockgen_inv wn=1u wp=2.4u              ; wide to cut its share of the delay
xd2c n2 d2c vdd vss clockgen_rc length=37u side=5u        ; 19 kOhm, 38 fF for the reset width
xd2d d2c d2d vdd vss clockgen_inv wn=1u wp=2.4u
xd2e d2d dr2b vdd vss clockgen_inv
xe2 n2 vss e2b vdd vss clockgen_nor2             ; a NOR to match the phase path
xl2 n2 d2 l2b vdd vss clockgen_nor2
xr2 n2 dr2b rs2b vdd vss clockgen_nand2

* LINE DRIVERS
xo1 l1b p1 p1b vdd vss clockgen_out
xo1e e1b p1e p1eb vdd vss clockgen_out
xo1r rs1b r1 r1b vdd vss clockgen_out
xo2 l2b p2 p2b vdd vss clockgen_out
xo2e e2b p2e p2eb vdd vss clockgen_out
xo2r rs2b r2 r2b vdd vss clockgen_out
.ends clockgen
