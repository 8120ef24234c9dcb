bursthold noise_bottom: estimate of the integrated differential output noise, sampled on the bottom plates
* ngspice has no periodic noise analysis, so the figure is an estimate from .noise runs, each integrated
* from 100 kHz to 20 GHz. The first sample is the charge across each hold capacitor when its bottom-plate
* switch opens. The second is taken on the hold node when the top switch opens after it, and the hold
* node keeps the share C_eff / (C_top + Ch) of it once the bottom plate is back on vss, where C_eff is
* C_top with Ch in series with the floating bottom plate. The share is measured by charge injection
* with the bottom plate floating and then grounded. The follower's own noise is added as in the first mode.
.param bottom_plate=1
.include noise.inc

* ph1e held low against its driver (1 mohm) for the states that the clocks pass through
* only between the two falls; 1 Tohm leaves it to the clock generator
vforce force 0 0
rforce force xdut.ph1e 1e12 noisy=0

* the floating bottom plate needs a dc path for the operating point; its pole is near 40 kHz
rkeep_bottom_p xdut.xcore.bottom_hp 0 100meg noisy=0
rkeep_bottom_n xdut.xcore.bottom_hn 0 100meg noisy=0

* unit charge injection into each hold node, in antiphase, for the share
iinject_p 0 xdut.hp dc 0 ac 1
iinject_n 0 xdut.hn dc 0 ac 1 180

.control
echo "noise estimate from .noise, integrated from 100 kHz to 20 GHz (no periodic noise analysis in ngspice)"

* track: the hold nodes must follow the input before the sampled part means anything
op
let track_error = abs(v(xdut.hp) - v(in_p)) + abs(v(xdut.hn) - v(in_n))
if track_error > 0.01
  echo "track operating point: hold nodes do not follow the input"
  quit 1
end
noise v(cap_p, cap_n) vsource_p dec 20 100k 20g
let first_total = onoise_total * 1e6
set first_uvrms = $&first_total

* follower gain at 1 MHz, from the hold nodes to the outputs
ac lin 1 1meg 1meg
let gain_vector = mag(v(out_p) - v(out_n)) / mag(v(xdut.hp) - v(xdut.hn))
set gain = $&gain_vector

* second sample: the top switch still on, the bottom plate floating
alter rforce = 1e-3
op
if v(xdut.ph1e) > 0.01
  echo "ph1e is not held low"
  quit 1
end
noise v(xdut.hp, xdut.hn) vsource_p dec 20 100k 20g
let island_total = onoise_total * 1e6
set island_uvrms = $&island_total

* hold with the bottom plate floating, then grounded: the hold node's response to the injected charge
alter vclock dc = 0
op
ac lin 1 10meg 10meg
let floating_vector = mag(v(xdut.hp) - v(xdut.hn))
set floating = $&floating_vector
alter rforce = 1e12
op
if v(xdut.ph1e) < 0.9 * v(vdd)
  echo "ph1e is not back high in hold"
  quit 1
end
ac lin 1 10meg 10meg
let grounded_vector = mag(v(xdut.hp) - v(xdut.hn))
set grounded = $&grounded_vector

* hold: the follower's noise at the outputs
op
let hold_error = abs(v(xdut.hp) - v(in_p)) + abs(v(xdut.hn) - v(in_n))
if hold_error > 0.05
  echo "hold operating point: hold nodes are not at the sampled level"
  quit 1
end
noise v(out_p, out_n) vsource_p dec 20 100k 20g
let hold_uvrms = onoise_total * 1e6

* values carried between plots as shell variables
let first_uvrms = $first_uvrms
let island_uvrms = $island_uvrms
let gain = $gain
let share = $grounded / $floating
let second_uvrms = share * island_uvrms
let noise_uvrms = sqrt((first_uvrms^2 + second_uvrms^2) * gain^2 + hold_uvrms^2)
print first_uvrms island_uvrms share second_uvrms gain hold_uvrms noise_uvrms
quit
.endc
.end
