model bench: bias line levels that start the clocked runs

vdd vdd 0 {vdd}
iref vdd iref 10u
vmode mode 0 {mode*vdd}
xbias iref mode vbp vbc vdd 0 bias

.control
set num_threads=1
op
let vbp_v = v(vbp)
let vbc_v = v(vbc)
print vbp_v vbc_v
.endc
.end
