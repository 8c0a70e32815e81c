.subckt dlatch d q qb en enb vdd vss
* INPUT GATE
xinn d en x vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinp d enb x vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* OUTPUT INVERTERS
xqbn qb x vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1    ; 30 fF load
xqbp qb x vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xqn q qb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xqp q qb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1

* KEEPER
xkn q enb x vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xkp q en x vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends dlatch
