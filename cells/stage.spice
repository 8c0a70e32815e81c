.subckt stage inp inn outp outn dp dn ps psb pse pseb rs rsb pa pab cal fdp fdn vrp vcmd vrn vcmx vbp vbc vdd vss

* HALVES
* The positive half samples inp on A and inn on B, the negative half the reverse,
* so the input is bridged across each series pair and its common mode cancels.
xhalfp inp inn outp force_minus force_zero force_plus sample_in sample_in_b sample_cal sample_cal_b
+ pse pseb rsb pa pab vrp vcmd vrn vcmx vbp vdd vss stage_half
xhalfn inn inp outn force_plus force_zero force_minus sample_in sample_in_b sample_cal sample_cal_b
+ pse pseb rsb pa pab vrp vcmd vrn vcmx vbp vdd vss stage_half

* COMPARATORS
* They fire when the sample phase ends, 0.3 ns after S1 and S2 have fixed the charge on X, so their
* kickback, which depends on the decision, reaches A only through Cp. They reset during their own
* sample phase and hold the decision through amplify.
xcomphi inp inn high_q high_qb psb ps vbc vdd vss comparator wp=1.1u wn=3.9u   ; +75 mV
xcomplo inp inn low_q low_qb psb ps vbc vdd vss comparator wp=3.9u wn=1.1u   ; -75 mV

* SAMPLE SWITCH CONTROL
* S3 and S4 close after the reset pulse and only with CAL low, so SCAL never fights the previous follower.
xinvcal cal cal_b vdd vss stage_inv
* Each rail of a switch pair comes from its own gate on the phase lines, one gate delay after P2
* ends. An inverter behind the NOR put the PMOS edge, on about 100 fF of drawn wire, at the start
* of amplify.
xnorin psb rs cal sample_in vdd vss stage_nor3
xnandin ps rsb cal_b sample_in_b vdd vss stage_nand3
xnorcal psb rs cal_b sample_cal vdd vss stage_nor3
xnandcal ps rsb cal sample_cal_b vdd vss stage_nand3

* DECISION AND CALIBRATION OVERRIDE
* CAL hands the DAC and the latch the forced code in place of the comparators.
xmuxpc fdp force_plus cal cal_b vdd vss stage_tg wn=0.5u wp=1u
xmuxpq high_q force_plus cal_b cal vdd vss stage_tg wn=0.5u wp=1u
xmuxmc fdn force_minus cal cal_b vdd vss stage_tg wn=0.5u wp=1u
xmuxmq low_qb force_minus cal_b cal vdd vss stage_tg wn=0.5u wp=1u

* DAC DECODE
* Before the comparator resolves both decisions read low, so B starts at VCMD and moves once.
xnorz force_plus force_minus force_zero vdd vss stage_nor2

* DECISION LATCH
* Transparent while the stage amplifies, held through the next sample phase while the comparators reset.
xlatchp force_plus dp dp_b pa pab vdd vss dlatch
xlatchn force_minus dn dn_b pa pab vdd vss dlatch
.ends stage

.subckt stage_half ina inb out sel_up sel_mid sel_dn gin gin_b gcal gcal_b pse pseb rsb pa pab vrp vcmd vrn vcmx vbp vdd vss

* CAPACITORS
* Top plates on A and Y, so the bottom plate's substrate load lands on X and on the driven node B.
xc1 a x cap_cmim w=13.5u l=13.5u                       ; 275 fF, so Cp and Cx weigh less: common-mode shift
xc2 y b cap_cmim w=13.5u l=13.5u                       ; 275 fF

* RESET SR
* Lifts A and B above every input, so the previous follower only has to pull down.
xsra a rsb vdd vdd sg13_lv_pmos w=4u l=0.2u              ; completes the lift within the 0.8 ns pulse at ss_cold
xsrb b rsb vdd vdd sg13_lv_pmos w=4u l=0.2u

* S1 S2 TO VCMX
* The NMOS sits on the half's boosted line, about 0.7 V above VCMX while sampling at ss_cold. The
* transmission gate alone had its NMOS off at VCMX = 0.8 V and 2.2 kOhm from its PMOS at ss_cold, in
* series with the reset and with the sampling of the input onto A. The PMOS stays, because the line
* rises about 0.5 ns into the reset pulse, and X would follow A's lift until then.
xs1n x g vcmx vss sg13_lv_nmos w=2u l=0.13u ng=2           ; the charge of C1 flows here while sampling
xs1p x pseb vcmx vdd sg13_lv_pmos w=3u l=0.13u ng=2        ; holds X at VCMX while the line rises
xs2n y g vcmx vss sg13_lv_nmos w=2u l=0.13u ng=2
xs2p y pseb vcmx vdd sg13_lv_pmos w=3u l=0.13u ng=2
xbst g pseb vcmx vdd vss stage_boost

* S3 S4 INPUT
xs3 a ina gin gin_b vdd vss stage_tg wn=1u wp=3u       ; A is on the gain path, so kept small
xs4 b inb gin gin_b vdd vss stage_tg wn=2u wp=4u

* SCAL
xscala a vcmx gcal gcal_b vdd vss stage_tg wn=0.5u wp=1u      ; settles A from VDD within the sample phase
xscalb b vcmx gcal gcal_b vdd vss stage_tg wn=1u wp=2u

* S0 JOIN
xs0 x y pa pab vdd vss stage_tg wn=1u wp=0.3u          ; X and Y sit at 0.1 to 0.5 V, where the NMOS conducts

* S5 DAC
* The amplify device in series makes each branch an AND of the phase and the code.
xs5a b pa dac vss sg13_lv_nmos w=2u l=0.13u
xs5u dac sel_up vrp vss sg13_lv_nmos w=2u l=0.13u
xs5m dac sel_mid vcmd vss sg13_lv_nmos w=2u l=0.13u
xs5d dac sel_dn vrn vss sg13_lv_nmos w=2u l=0.13u

* S7 SOURCE TO GATE
* Ties the off follower's source and well to its gate, so its overlap charge forgets the last residue.
xs7 out a pse pseb vdd vss stage_tg wn=0.5u wp=0.5u

* FOLLOWER
xfol a out vbp pab vdd vss follower
.ends stage_half

.subckt stage_boost g en_b vcmx vdd vss
* Drives the gates of S1 and S2 from VSS to T0 + VDD * Cb / (Cb + about 40 fF) while EN_B is low,
* where T0 is VCMX or VDD less an NMOS threshold, whichever is lower. At the sampling instant the line
* reads 1.52 V at ss_cold and 1.64 V at tt; at ff_hot xmc leaks T into VCMX while the line is high,
* and it reads 1.31 V.
* BOTTOM PLATE DRIVER
xkn k en_b vss vss sg13_lv_nmos w=2u l=0.13u
xkp k en_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2         ; lifts Cb within about 0.3 ns at ss_cold
xcb t k cap_cmim w=12.86u l=12.86u                        ; 250 fF against about 40 fF on T and the line
* TOP PLATE CHARGE
* Off once T rises above VDD less a threshold, so T keeps its charge while the line is high.
xmc t vdd vcmx vss sg13_lv_nmos w=2u l=0.13u
* PASS TO THE LINE
* Its gate at VCMX keeps its source-gate voltage, T less VCMX, under VDD.
xmp g vcmx t w sg13_lv_pmos w=6u l=0.13u ng=2
* The bottom plate lifts the line to VDD less a threshold at once. T passes VCMX plus a threshold
* before xmp conducts, and without xmq led the line by 1.21 V at ss_hot; with it, by about VDD.
xmq vdd k g vss sg13_lv_nmos w=1u l=0.13u
* WELL SELECTOR
* The well of xmp follows T while the line is below it and the line while T falls below it at
* turn-off. On T alone, the line's diffusion was forward-biased by 0.46 V at turn-off; the well still
* floats about 70 mV below T while both are off, and lags T at start-up.
xw1 w g t w sg13_lv_pmos w=1u l=0.13u
xw2 w t g w sg13_lv_pmos w=1u l=0.13u
* LINE DISCHARGE
* Onto the bottom plate, which falls with it, so T and the line come down together.
* xmd1's gate at VDD keeps every terminal pair of xmd2 under VDD while the line is high.
xmd1 g vdd m vss sg13_lv_nmos w=2u l=0.13u
xmd2 m en_b k vss sg13_lv_nmos w=2u l=0.13u
.ends stage_boost

.subckt stage_tg a b en enb vdd vss wn=1u wp=1u
xn a en b vss sg13_lv_nmos w={wn} l=0.13u
xp a enb b vdd sg13_lv_pmos w={wp} l=0.13u
.ends stage_tg

.subckt stage_inv in out vdd vss wn=0.5u wp=1u
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u
xp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends stage_inv

.subckt stage_nor2 a b out vdd vss
xna out a vss vss sg13_lv_nmos w=1u l=0.13u
xnb out b vss vss sg13_lv_nmos w=1u l=0.13u
xpa mid a vdd vdd sg13_lv_pmos w=3u l=0.13u
xpb out b mid vdd sg13_lv_pmos w=3u l=0.13u
.ends stage_nor2

.subckt stage_nand3 a b c out vdd vss
xna mid1 a vss vss sg13_lv_nmos w=2u l=0.13u
xnb mid2 b mid1 vss sg13_lv_nmos w=2u l=0.13u
xnc out c mid2 vss sg13_lv_nmos w=2u l=0.13u
xpa out a vdd vdd sg13_lv_pmos w=4u l=0.13u             ; the rising edge opens the PMOS of S3 and S4
xpb out b vdd vdd sg13_lv_pmos w=4u l=0.13u
xpc out c vdd vdd sg13_lv_pmos w=4u l=0.13u
.ends stage_nand3

.subckt stage_nor3 a b c out vdd vss
* The falling edge opens S3 and S4, and must end before the amplify phase starts.
xna out a vss vss sg13_lv_nmos w=2u l=0.13u
xnb out b vss vss sg13_lv_nmos w=2u l=0.13u
xnc out c vss vss sg13_lv_nmos w=2u l=0.13u
xpa mid1 a vdd vdd sg13_lv_pmos w=4u l=0.13u
xpb mid2 b mid1 vdd sg13_lv_pmos w=4u l=0.13u
xpc out c mid2 vdd sg13_lv_pmos w=4u l=0.13u
.ends stage_nor3
