.subckt comparator inp inn q qb clk clkb vbc vdd vss wp=1.1u wn=3.9u
* TAIL
xtail mid vbc vss vss sg13_lv_nmos w=6u l=0.5u ng=3    ; three reference units, 60 uA at full current
xclock src clk mid vss sg13_lv_nmos w=2u l=0.13u ng=1

* INPUT PAIR
* The unequal widths set the threshold, and the pair is sized for moderate inversion so that
* the threshold moves less when the tail drops to a quarter at MODE = 0.
xinp dip inp src vss sg13_lv_nmos w={wp} l=0.13u ng=1
xinn din inn src vss sg13_lv_nmos w={wn} l=0.13u ng=1
xrstp dip clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xrstn din clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* LATCH
xlatch top clkb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlpp outp outn top vdd sg13_lv_pmos w=1u l=0.13u ng=1
xlpn outn outp top vdd sg13_lv_pmos w=1u l=0.13u ng=1
xlnp outp outn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xlnn outn outp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xholdp outp dip vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1    ; holds outp low until dip falls, small to keep dip light
xholdn outn din vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* OUTPUT BUFFERS
xbp1n bufp outp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbp1p bufp outp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xbn1n bufn outn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbn1p bufn outn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xbp2n q bufp vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xbp2p q bufp vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1    ; 20 fF load
xbn2n qb bufn vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xbn2p qb bufn vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
.ends comparator
