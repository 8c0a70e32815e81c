.subckt bias iref mode vbp vbc vdd vss

* REFERENCE
xmr iref iref vss vss sg13_lv_nmos w=9u l=2u ng=9        ; 9 to 12 with the legs, trimmed for their higher drain voltage

* MODE INVERTER
xmip modeb mode vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmin modeb mode vss vss sg13_lv_nmos w=0.3u l=0.13u

* SWITCHED GATE LINE
xmtn iref mode gsw vss sg13_lv_nmos w=0.5u l=0.13u
xmtp iref modeb gsw vdd sg13_lv_pmos w=0.5u l=0.13u
xmtc gsw modeb vss vss sg13_lv_nmos w=0.5u l=0.13u      ; holds legs B and C off at MODE = 0

* BINARY LEGS
xmla vbp iref vss vss sg13_lv_nmos w=3u l=2u ng=3        ; 1 unit, always on
xmlb vbp gsw vss vss sg13_lv_nmos w=3u l=2u ng=3         ; 1 unit
xmlc vbp gsw vss vss sg13_lv_nmos w=6u l=2u ng=6         ; 2 units

* PMOS DIODE
xmpd vbp vbp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4      ; 15 uA at MODE = 1, at the current density of the follower sources

* NMOS DIODE
xmpc vbc vbp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4      ; copies the diode current
xmnd vbc vbc vss vss sg13_lv_nmos w=1.5u l=0.5u          ; 3/4 of the comparator tail

* DECOUPLING
xccp vbp vdd cap_cmim w=45u l=45u                         ; 3 pF
xccn vbc vss cap_cmim w=45u l=45u
xcwp vbp vss cparasitic c=200f                            ; estimated line to 20 followers
xcwn vbc vss cparasitic c=200f                            ; estimated line to 21 comparators
.ends bias
