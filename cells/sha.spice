.subckt sha inp inn outp outn p1 p1b p1e p1eb p2 p2b vcmd vsh vbp vdd vss
xpos inp outp p1 p1b p1e p1eb p2 p2b vcmd vsh vbp vdd vss sha_half
xneg inn outn p1 p1b p1e p1eb p2 p2b vcmd vsh vbp vdd vss sha_half
.ends sha

.subckt sha_half in out p1 p1b p1e p1eb p2 p2b vcmd vsh vbp vdd vss
* INPUT SWITCH
xmin in p1 plate vss sg13_lv_nmos w=32u l=0.13u ng=8      ; both devices are weak near 0.6 V at ss_cold
xmip in p1b plate vdd sg13_lv_pmos w=64u l=0.13u ng=16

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
xmsf vss gate out out sg13_lv_pmos w=8u l=0.25u ng=2       ; well tied to the source
xmsw out p2b tail vdd sg13_lv_pmos w=16u l=0.13u ng=4      ; under 10 mV drop at the top of the swing
xmcs tail vbp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4       ; 30 uA at MODE = 1, 7.5 uA at MODE = 0
xcwo out vss cparasitic c=10f
.ends sha_half
