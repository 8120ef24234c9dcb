.include $ROOT/spice/bursthold.spice

* klu breaks .noise
.options sparse

* supply
vdd vdd 0 {vdd}

* clock held high for track, then low for hold, through 50 ohm
vclock clock_source 0 {vdd}
rclk clock_source clk 50

* bias on and running
vbias bias_on 0 {vdd}
vrun run 0 {vdd}
vmode mode 0 {vdd*bottom_plate}

* mid-scale input through 50 ohm a side, differential for the gain
vsource_p source_p 0 dc 0.2 ac 0.5
vsource_n source_n 0 dc 0.2 ac 0.5 180
rin_p source_p in_p 50
rin_n source_n in_n 50

* chain and next stage
xdut vdd 0 in_p in_n clk run bias_on mode out_p out_n bh_analog
xload_p out_p 0 cap_cmim w=25.8u l=25.8u m=1
xload_n out_n 0 cap_cmim w=25.8u l=25.8u m=1
.include chain_loads.inc

* held level for the operating point
* A held node has no DC path, and leakage alone would float it up to 0.65 V and starve the current source.
* A noiseless 100 Mohm keeper from each input holds it at the sampled level, with its pole near 1 kHz, below the band.
rkeep_p in_p xdut.hp 100meg noisy=0
rkeep_n in_n xdut.hn 100meg noisy=0

* voltage across each hold capacitor, whose charge is what the switch samples; the bottom-plate
* switch's own noise after the sample reaches the outputs in the hold run
ecap_p cap_p 0 xdut.hp xdut.xcore.bottom_hp 1
ecap_n cap_n 0 xdut.hn xdut.xcore.bottom_hn 1
