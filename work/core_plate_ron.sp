bh_core bottom-plate switch: on-resistance against the hold capacitor, and the floating plate's load
.param plate_w=40u plate_ng=16

* core in hold, each hold node driven alone
vdd vdd 0 {vdd}
vlow low 0 0
vin in 0 0.2
vph1e ph1e 0 {vdd}
vhold_p hp 0 dc 0.2 ac 1
vhold_n hn 0 dc 0.2 ac 0
xdut vdd 0 in in hp hn low vdd vdd low ph1e bh_core

* a lone switch against its drain voltage, and a lone hold capacitor
vdrain drain 0 0
xplate drain vdd 0 0 sg13_lv_nmos w={plate_w} l=0.13u ng={plate_ng}
vcap cap 0 dc 0 ac 1
xhold cap 0 cap_cmim w=36.5u l=36.5u

.control
op
dc vdrain 0 60m 1m
let ron = deriv(v(drain))/deriv(-i(vdrain))
meas dc device_ron_1mv_ohm find ron at=1m
meas dc device_ron_30mv_ohm find ron at=30m
meas dc device_ron_60mv_ohm find ron at=60m

* hp to vss through Chold and the switch: C at 1 MHz, R from the real part at 100 MHz
ac lin 1 1meg 1meg
let hold_node_pf = imag(-i(vhold_p))/(2*pi*1e6)*1e12
let hold_cap_pf = imag(-i(vcap))/(2*pi*1e6)*1e12
print hold_node_pf hold_cap_pf
ac lin 1 100meg 100meg
let hold_ron_ohm = real(-1/i(vhold_p))
let hold_ron_ch_ps = hold_ron_ohm*ac1.hold_cap_pf
let device_ron_ch_ps = dc1.device_ron_1mv_ohm*ac1.hold_cap_pf
let ron_share = device_ron_ch_ps/426.8
print hold_ron_ohm hold_ron_ch_ps device_ron_ch_ps ron_share

* switch open: hp sees the plate's own load in series with Chold
alter vph1e dc=0
ac lin 1 1meg 1meg
let open_pf = imag(-i(vhold_p))/(2*pi*1e6)*1e12
let top_pf = ac1.hold_node_pf - ac1.hold_cap_pf
let series_pf = open_pf - top_pf
let plate_load_ff = series_pf*ac1.hold_cap_pf/(ac1.hold_cap_pf - series_pf)*1e3
print plate_load_ff
quit
.endc
.end
