bursthold model: the two .noise runs of the noise bench, at the corner's own temperature
* ngspice has no periodic noise analysis, so the figure is an estimate from two .noise runs, each integrated
* from 100 kHz to 20 GHz: the sampled part across the hold capacitors in track, scaled by the follower's gain, and the
* follower's own noise at the outputs in hold
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/bursthold.spice

* klu breaks .noise
.options sparse

* At -40 C the operating point at full supply ends in NaN with the configuration's 100 Gohm shunts.
* 3 Gohm shunts find it, on the design and with the boost capacitor fault, where 10 Gohm failed on the
* fault. They raise the total at typical from 143.07 to 143.40 uV. With the cells drawn, the hold
* operating point of the fault at slow still ended in NaN, so the first Newton iteration is skipped
* and gmin stepping starts at once; every corner, with and without the fault, then converges and the
* totals move by less than 1 ppm.
.options rshunt=3e9 noopiter

* supply
vdd vdd 0 {vdd}

* clock held high for track, then low for hold, through 50 ohm
vclock clock_source 0 {vdd}
rclk clock_source clk 50

* bias on and running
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

* voltage across each hold capacitor, whose charge is what the switch samples; the bottom-plate
* switch's own noise after the sample reaches the outputs in the hold run
ecap_p cap_p 0 xdut.hp xdut.xcore.bottom_hp 1
ecap_n cap_n 0 xdut.hn xdut.xcore.bottom_hn 1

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
