.subckt flash2 inp inn t0 t1 t2 clk clkb en enb vbc vdd vss
* COMPARATORS
xcomp0 inp inn c0 c0b clk clkb vbc vdd vss comparator wp=4.2u wn=0.45u    ; -150 mV
xcomp1 inp inn c1 c1b clk clkb vbc vdd vss comparator wp=2u wn=2u
xcomp2 inp inn c2 c2b clk clkb vbc vdd vss comparator wp=0.45u wn=4.2u    ; +150 mV

* OUTPUT LATCHES
xlatch0 c0 t0 t0b en enb vdd vss dlatch
xlatch1 c1 t1 t1b en enb vdd vss dlatch
xlatch2 c2 t2 t2b en enb vdd vss dlatch
.ends flash2
