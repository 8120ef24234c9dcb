bursthold bias_pdown: reference supply current in power-down, taken from a transient
* a failed operating point would become a transient one and leave the clamps undefined, so the supply ramps from zero

vdd vdd 0 pwl(0 0 10n {vdd})
ven en 0 0
xbias vdd 0 en vbp bh_bias
xload_vbp vbp 0 cap_cmim w=10u l=10u

.save i(vdd) v(vdd) v(vbp)
.tran 100p 300n

.control
run
meas tran supply avg i(vdd) from=200n to=300n
meas tran vbp_level avg v(vbp) from=200n to=300n
let idd_na = -supply * 1e9
let vbp_below_vdd_mv = (v(vdd)[length(v(vdd)) - 1] - vbp_level) * 1e3
print idd_na vbp_below_vdd_mv
quit
.endc
.end
