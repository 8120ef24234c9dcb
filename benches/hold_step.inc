* hold step over a dc staircase, in the mode of the deck's bottom_plate
.include $ROOT/spice/bursthold.spice
.include chain_fixture.inc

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

* last clock of each step: tracked value 0.2 ns before the clock falls, held value at the end of the hold
* droop at the hold nodes, from 3 ns after the clock falls (ph2 up, so its kick through the switch overlap is left out) to the end of the hold
* settling residual: what each output and their difference still move over the last 4 ns of the hold
* common step: the rise of the outputs' common mode from track to the end of the hold, taken from the follower's headroom
let input = v(in_p) - v(in_n)
let output = v(out_p) - v(out_n)
let node = v(xdut.hp) - v(xdut.hn)
let k = 0
let droop_max = 0
let residual_max = 0
let residual_p_max = 0
let residual_n_max = 0
let common_step_max = -1
let inputs = vector(17)
let steps = vector(17)
while k < 17
  let t_track = 150e-9 + k*100e-9 + 87.3e-9
  let t_settled = 150e-9 + k*100e-9 + 90.5e-9
  let t_held = 150e-9 + k*100e-9 + 99.9e-9
  let t_late = 150e-9 + k*100e-9 + 95.9e-9
  meas tran vin find input at=$&t_track
  meas tran tracked find output at=$&t_track
  meas tran held find output at=$&t_held
  meas tran node_start find node at=$&t_settled
  meas tran node_end find node at=$&t_held
  meas tran late find output at=$&t_late
  meas tran late_p find v(out_p) at=$&t_late
  meas tran late_n find v(out_n) at=$&t_late
  meas tran held_p find v(out_p) at=$&t_held
  meas tran held_n find v(out_n) at=$&t_held
  meas tran tracked_p find v(out_p) at=$&t_track
  meas tran tracked_n find v(out_n) at=$&t_track
  let step = held - tracked
  let droop = abs(node_end - node_start)
  if droop > droop_max
    let droop_max = droop
  end
  let residual = abs(held - late)
  if residual > residual_max
    let residual_max = residual
  end
  if abs(held_p - late_p) > residual_p_max
    let residual_p_max = abs(held_p - late_p)
  end
  if abs(held_n - late_n) > residual_n_max
    let residual_n_max = abs(held_n - late_n)
  end
  let common_step = (held_p + held_n - tracked_p - tracked_n) / 2
  if common_step > common_step_max
    let common_step_max = common_step
  end
  let inputs[k] = vin
  let steps[k] = step
  let k = k + 1
end
let droop_mv = droop_max*1e3
echo droop_mv = $&droop_mv
let residual_uv = residual_max*1e6
let residual_p_uv = residual_p_max*1e6
let residual_n_uv = residual_n_max*1e6
let common_step_mv = common_step_max*1e3
echo residual_uv = $&residual_uv
echo residual_p_uv = $&residual_p_uv
echo residual_n_uv = $&residual_n_uv
echo common_step_mv = $&common_step_mv

* pairs of differential input and hold step, in volts
setscale inputs
wrdata steps.txt steps
quit
.endc
