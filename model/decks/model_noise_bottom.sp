bursthold model: the .noise runs of the noise_bottom bench, second mode, at the corner's own temperature
* ngspice has no periodic noise analysis, so the figure is an estimate from .noise runs, each integrated
* from 100 kHz to 20 GHz. The first sample is the charge across each hold capacitor when its bottom-plate
* switch opens. The second is the island noise on the hold node while the top switch is still on and the
* bottom plate floats, of which the hold node keeps C_eff / (C_top + Ch) once the bottom plate is back on
* vss. The model bench takes that share from the hold node's response to injected charge with the bottom
* plate floating and grounded, printed here as floating and grounded.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/bursthold.spice

* klu breaks .noise
.options sparse

* the first mode's deck needs 3 Gohm shunts and no first Newton iteration at -40 C; kept here for the same reason
.options rshunt=3e9 noopiter

* supply
vdd vdd 0 {vdd}

* clock held high for track, then low for hold, through 50 ohm
vclock clock_source 0 {vdd}
rclk clock_source clk 50

* bias on, running, second mode
vbias bias_on 0 {vdd}
vrun run 0 {vdd}
vmode mode 0 {vdd*@BOTTOM_PLATE@}

* mid-scale input through 50 ohm a side, differential for the gain
vsource_p source_p 0 dc 0.2 ac 0.5
vsource_n source_n 0 dc 0.2 ac 0.5 180
rin_p source_p in_p 50
rin_n source_n in_n 50

* chain and next stage
xdut vdd 0 in_p in_n clk run bias_on mode out_p out_n bh_analog
xload_p out_p 0 cap_cmim w=25.8u l=25.8u m=1
xload_n out_n 0 cap_cmim w=25.8u l=25.8u m=1
.include @ROOT@/benches/chain_loads.inc

* held level for the operating point
* A held node has no DC path, and leakage alone would float it up to 0.65 V and starve the current source.
* A noiseless 100 Mohm keeper from each input holds it at the sampled level, with its pole near 1 kHz, below the band.
rkeep_p in_p xdut.hp 100meg noisy=0
rkeep_n in_n xdut.hn 100meg noisy=0

* voltage across each hold capacitor
ecap_p cap_p 0 xdut.hp xdut.xcore.bottom_hp 1
ecap_n cap_n 0 xdut.hn xdut.xcore.bottom_hn 1

* ph1e held low against its driver (1 mohm) for the states between the two falls; 1 Tohm leaves it to the
* clock generator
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
if v(xdut.ph1e) < 0.9 * v(vdd)
  echo "ph1e is not high in track"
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
let floating = $floating
let grounded = $grounded
let gain = $gain
print first_uvrms island_uvrms floating grounded gain hold_uvrms
quit
.endc
.end
