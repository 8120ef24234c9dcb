bursthold noise: estimate of the integrated differential output noise
* ngspice has no periodic noise analysis, so the figure is an estimate from two .noise runs, each integrated
* from 100 kHz to 20 GHz: the sampled part across the hold capacitors in track, scaled by the follower's gain, and the
* follower's own noise at the outputs in hold
.param bottom_plate=0
.include noise.inc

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
let track_total = onoise_total * 1e6
set track_uvrms = $&track_total

* follower gain at 1 MHz, from the hold nodes to the outputs
ac lin 1 1meg 1meg
let gain_vector = mag(v(out_p) - v(out_n)) / mag(v(xdut.hp) - v(xdut.hn))
set gain = $&gain_vector

* hold: the follower's noise at the outputs
alter vclock dc = 0
op
let hold_error = abs(v(xdut.hp) - v(in_p)) + abs(v(xdut.hn) - v(in_n))
if hold_error > 0.05
  echo "hold operating point: hold nodes are not at the sampled level"
  quit 1
end
noise v(out_p, out_n) vsource_p dec 20 100k 20g
let hold_uvrms = onoise_total * 1e6

* values carried between plots as shell variables
let track_uvrms = $track_uvrms
let gain = $gain
let noise_uvrms = sqrt(track_uvrms^2 * gain^2 + hold_uvrms^2)
print track_uvrms gain hold_uvrms noise_uvrms
quit
.endc
.end
