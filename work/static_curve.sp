bursthold static curve: held hold nodes and outputs over a dc staircase
.include $ROOT/spice/bursthold.spice
.param bottom_plate=0
.include $ROOT/benches/chain_fixture.inc

.param t0=150n tstep=100n nstep=17 vstep={0.8/(nstep-1)}

* 40 MHz clock, high is track
vclock clock_source 0 pulse(0 {vdd} 0 50p 50p 12.45n 25n)

* staircase from -0.4 to +0.4 V differential around 0.2 V, one step every 4 clocks
* each step ramps over 1 ns at the start of a track phase
bstair stair 0 v = -0.4 + vstep*max(0, min(nstep-1, floor((time-t0)/tstep) - 1 + min(1, ((time-t0)/tstep - floor((time-t0)/tstep))*tstep/1n)))
bsource_p source_p 0 v = 0.2 + 0.5*v(stair)
bsource_n source_n 0 v = 0.2 - 0.5*v(stair)

.tran 20p 1.85u

.control
set wr_singlescale
run

* held values at the end of the last hold of each step
let input = v(in_p) - v(in_n)
let output = v(out_p) - v(out_n)
let node = v(xdut.hp) - v(xdut.hn)
let k = 0
let inputs = vector(17)
let nodes = vector(17)
let outputs = vector(17)
while k < 17
  let t_track = 150e-9 + k*100e-9 + 87.3e-9
  let t_held = 150e-9 + k*100e-9 + 99.9e-9
  meas tran vin find input at=$&t_track
  meas tran held_node find node at=$&t_held
  meas tran held_out find output at=$&t_held
  let inputs[k] = vin
  let nodes[k] = held_node
  let outputs[k] = held_out
  let k = k + 1
end
setscale inputs
wrdata curve.txt nodes outputs
quit
.endc
.end
