.subckt sha inp inn outp outn p1 p1b p1e p1eb p2 p2b vcmd vsh vbp vdd vss
xpos inp outp p1 p1b p1e p1eb p2 p2b vcmd vsh vbp vdd vss sha_half
xneg inn outn p1 p1b p1e p1eb p2 p2b vcmd vsh vbp vdd vss sha_half
.ends sha

.subckt sha_half in out p1 p1b p1e p1eb p2 p2b vcmd vsh vbp vdd vss
* INPUT SWITCH
* Bootstrapped, so its gate sits one boost voltage above the input while tracking.
xms in g plate vss sg13_lv_nmos w=16u l=0.13u ng=4         ; sized for the 19 MHz tone at ss_cold

* BOOST CAPACITOR
xcb top bot cap_cmim w=16.3u l=16.3u                       ; 400 fF against about 50 fF on the switch gate
xcwb bot vss cparasitic c=4f
xcws g vss cparasitic c=3f

* BOOST CHARGE
* The capacitor charges to VDD while the switch is off and starts from 0 V at power-up.
* The bottom plate is released late, so it stays on VSS while the gate charges at
* turn-on and stays on the input while the gate discharges at turn-off.
xmb0 bot pd vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xmct top g vdd well sg13_lv_pmos w=4u l=0.13u ng=1         ; off once the gate rises above VDD

* DELAYED RELEASE
* An always-on transmission gate and a small capacitor delay p1b by 0.1 to 0.2 ns.
* No inverter is used, because its Miller kick put pd 0.15 V outside the rails.
xmdn pd vdd p1b vss sg13_lv_nmos w=0.15u l=1u ng=1
xmdp pd vss p1b vdd sg13_lv_pmos w=0.15u l=1u ng=1
xcpd pd vss cap_cmim w=2u l=2u                             ; holds pd against the kick from the bottom plate

* GATE DRIVE
* Every path that discharges the switch gate ends on the bottom plate, never on VSS,
* so no device there holds the boosted gate against ground.
xmbi in g bot vss sg13_lv_nmos w=4u l=0.13u ng=1           ; bottom plate follows the input while tracking
xmtg g x top well sg13_lv_pmos w=4u l=0.13u ng=1
xmgd g x mid vss sg13_lv_nmos w=2u l=0.13u ng=1
xmgs mid p1b bot vss sg13_lv_nmos w=4u l=0.13u ng=1        ; lets go of the gate on the first edge of P1
xmgk mid g bot vss sg13_lv_nmos w=0.3u l=0.5u ng=1         ; pulls mid up behind the gate, so xmgd stays under VDD
* Dummy on mid. It takes back the channel charge of xmgs, which drove mid and the gate
* below VSS at turn-on.
xmmd mid p1 mid vss sg13_lv_nmos w=2u l=0.13u ng=1
* The gate is kicked down when x falls at turn-on, while the top plate is still at VDD.
* The rising p1 lifts it back, which cuts the dip from about 100 mV to 20 mV.
xccg g p1 cap_cmim w=1.5u l=1u

* PASS GATE CONTROL
* Node x is VDD while the switch is off and follows the bottom plate while it is on.
xmxp x p1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1          ; turns xmw2 off early at turn-off
xmxk x p1 bot vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmxq x p1b bot vdd sg13_lv_pmos w=2u l=0.13u ng=1          ; its opposite edge cancels the feedthrough of p1 into x
xmxn x g bot vss sg13_lv_nmos w=0.15u l=1u ng=1            ; keeper, weak so that xmxp wins at turn-off
* Dummy on the bottom plate. It takes back the charge that xmb0 and xmgs release
* at turn-on, which otherwise pulls the plate about 35 mV below VSS.
xmbd bot p1 bot vss sg13_lv_nmos w=4u l=0.13u ng=1

* WELL SELECTOR
* The well of xmct and xmtg sits at VDD while the switch is off and at the top
* plate while it is on.
xmw1 well g vdd well sg13_lv_pmos w=2u l=0.13u ng=1
xmw2 well x top well sg13_lv_pmos w=2u l=0.13u ng=1        ; the well keeps up with the top plate at turn-on
* The kit's MOS model has no well capacitance. Without a load the gate edges threw
* the well below VDD through xmct and xmw1.
xcwl well vss cap_cmim w=2.5u l=2.5u

* HOLD LEVEL SWITCH
xmhn vsh p2 plate vss sg13_lv_nmos w=4u l=0.13u ng=1
xmhp vsh p2b plate vdd sg13_lv_pmos w=8u l=0.13u ng=2      ; carries VSH, where the NMOS is weak at 1.14 V

* SAMPLING CAPACITOR
xcsh gate plate cap_cmim w=12.86u l=12.86u                 ; 250 fF, top plate on the follower gate
xcwp plate vss cparasitic c=5f
xcwg gate vss cparasitic c=2f

* GATE CLAMP
* Opens on the early phase and sets the sampling instant. It sits in series with
* the capacitor while tracking, so it is sized like the input switch.
xmcl vcmd p1e gate vss sg13_lv_nmos w=6u l=0.15u ng=2
* Half-size dummy takes back the clamp's channel charge. Without it the gate
* ends about 15 mV low and the clamp loses its 0.1 V of off margin at ff_hot.
xmdm gate p1eb gate vss sg13_lv_nmos w=3u l=0.15u ng=1

* FOLLOWER RESET
* Ties source and well to the gate while sampling, so the gate-source overlap
* holds no charge from the previous output.
xmrn out p1e gate vss sg13_lv_nmos w=1u l=0.2u ng=1
xmrp out p1eb gate vdd sg13_lv_pmos w=1u l=0.2u ng=1

* FOLLOWER
xmsf vss gate out out sg13_lv_pmos w=14.4u l=0.25u ng=4    ; the stage follower's, so stage 1 settles as the others; well on the source
* The follower runs from the sampling instant until P1E rises, past the end of P2, so stage 1's
* comparators decide on a driven input. Switched off with P2, its output sagged as they fired.
xmsw out p1e tail vdd sg13_lv_pmos w=28.8u l=0.13u ng=8    ; under 10 mV drop at the top of the swing
xmcs tail vbp vdd vdd sg13_lv_pmos w=72u l=0.5u ng=16      ; 54 uA at MODE = 1, 13.5 uA at MODE = 0
xcwo out vss cparasitic c=10f
.ends sha_half
