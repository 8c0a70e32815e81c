.subckt palpump_core vinp vinn clk mode iref vrp vcmd vrn vcmx vsh
+ cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 fdp fdn
+ dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 t0 t1 t2 vdd vss

* CLOCK AND BIAS
xclock clk mode p1 p1b p1e p1eb r1 r1b p2 p2b p2e p2eb r2 r2b vdd vss clockgen
xbias iref mode vbp vbc vdd vss bias

* CLOCK WIRING
* About 1 mm of line runs past the eleven blocks for each phase.
xwp1 p1 vss cparasitic c=100f
xwp1b p1b vss cparasitic c=100f
xwp1e p1e vss cparasitic c=100f
xwp1eb p1eb vss cparasitic c=100f
xwr1 r1 vss cparasitic c=100f
xwr1b r1b vss cparasitic c=100f
xwp2 p2 vss cparasitic c=100f
xwp2b p2b vss cparasitic c=100f
xwp2e p2e vss cparasitic c=100f
xwp2eb p2eb vss cparasitic c=100f
xwr2 r2 vss cparasitic c=100f
xwr2b r2b vss cparasitic c=100f

* FRONT END
xsha vinp vinn shap shan p1 p1b p1e p1eb p2 p2b vcmd vsh vbp vdd vss sha

* PIPELINE
* The SHA inverts, so its outputs cross into stage 1.
xstage1 shan shap o1p o1n dp1 dn1 p2 p2b p2e p2eb r2 r2b p1 p1b cal1 fdp fdn vrp vcmd vrn vcmx vbp vbc vdd vss stage
xstage2 o1p o1n o2p o2n dp2 dn2 p1 p1b p1e p1eb r1 r1b p2 p2b cal2 fdp fdn vrp vcmd vrn vcmx vbp vbc vdd vss stage
xstage3 o2p o2n o3p o3n dp3 dn3 p2 p2b p2e p2eb r2 r2b p1 p1b cal3 fdp fdn vrp vcmd vrn vcmx vbp vbc vdd vss stage
xstage4 o3p o3n o4p o4n dp4 dn4 p1 p1b p1e p1eb r1 r1b p2 p2b cal4 fdp fdn vrp vcmd vrn vcmx vbp vbc vdd vss stage
xstage5 o4p o4n o5p o5n dp5 dn5 p2 p2b p2e p2eb r2 r2b p1 p1b cal5 fdp fdn vrp vcmd vrn vcmx vbp vbc vdd vss stage
xstage6 o5p o5n o6p o6n dp6 dn6 p1 p1b p1e p1eb r1 r1b p2 p2b cal6 fdp fdn vrp vcmd vrn vcmx vbp vbc vdd vss stage
xstage7 o6p o6n o7p o7n dp7 dn7 p2 p2b p2e p2eb r2 r2b p1 p1b cal7 fdp fdn vrp vcmd vrn vcmx vbp vbc vdd vss stage
xstage8 o7p o7n o8p o8n dp8 dn8 p1 p1b p1e p1eb r1 r1b p2 p2b cal8 fdp fdn vrp vcmd vrn vcmx vbp vbc vdd vss stage
xstage9 o8p o8n o9p o9n dp9 dn9 p2 p2b p2e p2eb r2 r2b p1 p1b cal9 fdp fdn vrp vcmd vrn vcmx vbp vbc vdd vss stage

* BACK-END FLASH
xflash o9p o9n t0 t1 t2 p1b p1 p2 p2b vbc vdd vss flash2
.ends palpump_core
