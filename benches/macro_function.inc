.include macro_extracted.inc

vclock clock_source 0 pulse(0 {vdd} 0 50p 50p 12.45n 25n)
venable enable_source 0 pwl(0 0 20n 0 21n {vdd})
* the deck's sampling mode on bottom_plate before enable, as the pin may change only while en is low
vbottom bottom_source 0 pwl(0 0 5n 0 6n {vdd*bottom_plate})

* 7 cycles in 32 samples: 8.75 MHz
vsource_p source_p 0 sin(0.2 0.2 8.75meg 0 0 0)
vsource_n source_n 0 sin(0.2 -0.2 8.75meg 0 0 0)

.tran 250p 1.56u
.save v(out_p) v(out_n) v(ready) v(xdut.xanalog_ph1e)
.meas tran ready_time when v(ready)={vdd/2} rise=1
.meas tran ready_ns param='ready_time*1e9'

* ph1e's lowest level over the record: at vdd in the first mode, near vss in the second
.meas tran ph1e_low_v min v(xdut.xanalog_ph1e) from=0.7749u to=1.56u

.control
set wr_singlescale
set wr_vecnames
run
wrdata out.txt v(out_p)-v(out_n)

* held samples at the end of every hold from the first clock after enable
let output = v(out_p) - v(out_n)
let held = vector(62)
let k = 0
while k < 62
  let instant = 24.9e-9 + k*25e-9
  meas tran sample find output at=$&instant
  let held[k] = sample
  let k = k + 1
end

* the fitted sine is carried back to the first clock; the 32 fitted samples are the last ones,
* and hold whole cycles, so the least-squares weights are plain projections
let index = vector(62) - 30
let phase = 2*pi*7*index/32
let record = held[30,61]
let cosine = 2*mean(record*cos(phase[30,61]))
let sine = 2*mean(record*sin(phase[30,61]))
let offset = mean(record)
let distance = abs(held - cosine*cos(phase) - sine*sin(phase) - offset)

* wake-up: the first sample from which the output stays within 1 mV of its fitted sine
let last = -1
let k = 0
while k < 62
  if distance[k] > 1e-3
    let last = k
  end
  let k = k + 1
end
if last > 59
  echo "the held output is not on its fitted sine by the end of the record"
  quit 1
end
let settle_ns = (24.9e-9 + (last + 1)*25e-9 - 20e-9)*1e9

* the deck's own fit error, which must equal fit_err_mv from measure.samples
let sine_error_mv = 1e3*vecmax(distance[30,61])
print settle_ns sine_error_mv
quit
.endc
