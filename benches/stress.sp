bursthold stress: wake-up, full scale, en falling in mid-track and mid-hold, power-down, wake-up again
.include ../spice/bursthold.spice
.include macro_fixture.inc

vclock clock_source 0 pulse(0 {vdd} 0 50p 50p 12.45n 25n)

* en rises at 20 ns, falls in mid-track (1006.25 ns), rises at 1100 ns, falls in mid-hold (1818.75 ns)
venable enable_source 0 pwl(0 0 20n 0 21n {vdd} 1006.25n {vdd} 1007.25n 0 1100n 0 1101n {vdd}
+ 1818.75n {vdd} 1819.75n 0)

vsource_p source_p 0 sin(0.2 0.2 19.0625meg 0 0 0)
vsource_n source_n 0 sin(0.2 -0.2 19.0625meg 0 0 0)

* a 100 ps step bound moves every figure by less than 2% against 20 ps (--at step_bound=20p)
.param step_bound=100p
.tran 20p 2.5u 0 {step_bound}

* every node a MOS terminal touches, and nothing else; regenerate with
* python3 -m measure.stress --save-for build/signoff/bursthold/spec/stress/typical/run.sp
.save v(clk) v(en) v(in_n) v(in_p) v(out_n) v(out_p) v(ready) v(vdd) v(xdut.bias_on) v(xdut.run)
+ v(xdut.xanalog.hn) v(xdut.xanalog.hp) v(xdut.xanalog.ph1) v(xdut.xanalog.ph1_b)
+ v(xdut.xanalog.ph2) v(xdut.xanalog.ph2_b) v(xdut.xanalog.vbp) v(xdut.xanalog.xbias.dmid)
+ v(xdut.xanalog.xbias.en_b) v(xdut.xanalog.xbias.en_bd) v(xdut.xanalog.xbias.en_d)
+ v(xdut.xanalog.xbias.en_dd) v(xdut.xanalog.xbias.nb) v(xdut.xanalog.xbias.nf)
+ v(xdut.xanalog.xbias.ns) v(xdut.xanalog.xbias.pb) v(xdut.xanalog.xbias.st)
+ v(xdut.xanalog.xbias.vx) v(xdut.xanalog.xclk.clkg) v(xdut.xanalog.xclk.clkg_b)
+ v(xdut.xanalog.xclk.cmid1) v(xdut.xanalog.xclk.cmid2) v(xdut.xanalog.xclk.cpre1)
+ v(xdut.xanalog.xclk.cpre2) v(xdut.xanalog.xclk.dly1_1) v(xdut.xanalog.xclk.dly2_1)
+ v(xdut.xanalog.xclk.gate_mid) v(xdut.xanalog.xclk.latch1_mid) v(xdut.xanalog.xclk.latch2_mid)
+ v(xdut.xanalog.xclk.mid1) v(xdut.xanalog.xclk.mid2) v(xdut.xanalog.xclk.ph1_fb)
+ v(xdut.xanalog.xclk.ph2_fb) v(xdut.xanalog.xclk.pre1) v(xdut.xanalog.xclk.pre2)
+ v(xdut.xanalog.xclk.x1) v(xdut.xanalog.xclk.x2) v(xdut.xanalog.xcore.bottom_n)
+ v(xdut.xanalog.xcore.bottom_p) v(xdut.xanalog.xcore.control_n) v(xdut.xanalog.xcore.control_p)
+ v(xdut.xanalog.xcore.gate_n) v(xdut.xanalog.xcore.gate_p) v(xdut.xanalog.xcore.pull_n)
+ v(xdut.xanalog.xcore.pull_p) v(xdut.xanalog.xcore.top_n) v(xdut.xanalog.xcore.top_p)
+ v(xdut.xanalog.xfollower_n.mid) v(xdut.xanalog.xfollower_p.mid) v(xdut.xseq.count_0)
+ v(xdut.xseq.count_1) v(xdut.xseq.count_2) v(xdut.xseq.count_3) v(xdut.xseq.count_4)
+ v(xdut.xseq.en_meta) v(xdut.xseq.n1) v(xdut.xseq.n10) v(xdut.xseq.n11) v(xdut.xseq.n12)
+ v(xdut.xseq.n13) v(xdut.xseq.n14) v(xdut.xseq.n15) v(xdut.xseq.n16) v(xdut.xseq.n17)
+ v(xdut.xseq.n18) v(xdut.xseq.n19) v(xdut.xseq.n2) v(xdut.xseq.n20) v(xdut.xseq.n21)
+ v(xdut.xseq.n22) v(xdut.xseq.n23) v(xdut.xseq.n24) v(xdut.xseq.n25) v(xdut.xseq.n26)
+ v(xdut.xseq.n27) v(xdut.xseq.n28) v(xdut.xseq.n29) v(xdut.xseq.n3) v(xdut.xseq.n30)
+ v(xdut.xseq.n31) v(xdut.xseq.n32) v(xdut.xseq.n4) v(xdut.xseq.n5) v(xdut.xseq.n6) v(xdut.xseq.n7)
+ v(xdut.xseq.n8) v(xdut.xseq.n9) v(xdut.xseq.state_1) v(xdut.xseq.x10.b) v(xdut.xseq.x10.net1)
+ v(xdut.xseq.x11.net1) v(xdut.xseq.x12.net2) v(xdut.xseq.x12.net4) v(xdut.xseq.x13.net1)
+ v(xdut.xseq.x14.b) v(xdut.xseq.x14.net1) v(xdut.xseq.x15.net1) v(xdut.xseq.x16.net1)
+ v(xdut.xseq.x16.net2) v(xdut.xseq.x17.net1) v(xdut.xseq.x18.net1) v(xdut.xseq.x19.net1)
+ v(xdut.xseq.x19.net2) v(xdut.xseq.x2.net1) v(xdut.xseq.x20.net1) v(xdut.xseq.x20.net2)
+ v(xdut.xseq.x21.net1) v(xdut.xseq.x22.net1) v(xdut.xseq.x23.net1) v(xdut.xseq.x23.net2)
+ v(xdut.xseq.x24.net1) v(xdut.xseq.x25.net1) v(xdut.xseq.x26.net1) v(xdut.xseq.x27.net1)
+ v(xdut.xseq.x28.net2) v(xdut.xseq.x28.net4) v(xdut.xseq.x29.net1) v(xdut.xseq.x3.net1)
+ v(xdut.xseq.x30.net1) v(xdut.xseq.x31.net1) v(xdut.xseq.x32.net1) v(xdut.xseq.x33.clkneg)
+ v(xdut.xseq.x33.clkpos) v(xdut.xseq.x33.db) v(xdut.xseq.x33.net1) v(xdut.xseq.x33.net10)
+ v(xdut.xseq.x33.net11) v(xdut.xseq.x33.net12) v(xdut.xseq.x33.net2) v(xdut.xseq.x33.net3)
+ v(xdut.xseq.x33.net4) v(xdut.xseq.x33.net5) v(xdut.xseq.x33.net6) v(xdut.xseq.x33.net7)
+ v(xdut.xseq.x33.net8) v(xdut.xseq.x33.net9) v(xdut.xseq.x34.clkneg) v(xdut.xseq.x34.clkpos)
+ v(xdut.xseq.x34.db) v(xdut.xseq.x34.net1) v(xdut.xseq.x34.net10) v(xdut.xseq.x34.net11)
+ v(xdut.xseq.x34.net12) v(xdut.xseq.x34.net2) v(xdut.xseq.x34.net3) v(xdut.xseq.x34.net4)
+ v(xdut.xseq.x34.net5) v(xdut.xseq.x34.net6) v(xdut.xseq.x34.net7) v(xdut.xseq.x34.net8)
+ v(xdut.xseq.x34.net9) v(xdut.xseq.x35.clkneg) v(xdut.xseq.x35.clkpos) v(xdut.xseq.x35.db)
+ v(xdut.xseq.x35.net1) v(xdut.xseq.x35.net10) v(xdut.xseq.x35.net11) v(xdut.xseq.x35.net12)
+ v(xdut.xseq.x35.net2) v(xdut.xseq.x35.net3) v(xdut.xseq.x35.net4) v(xdut.xseq.x35.net5)
+ v(xdut.xseq.x35.net6) v(xdut.xseq.x35.net7) v(xdut.xseq.x35.net8) v(xdut.xseq.x35.net9)
+ v(xdut.xseq.x36.clkneg) v(xdut.xseq.x36.clkpos) v(xdut.xseq.x36.db) v(xdut.xseq.x36.net1)
+ v(xdut.xseq.x36.net10) v(xdut.xseq.x36.net11) v(xdut.xseq.x36.net12) v(xdut.xseq.x36.net2)
+ v(xdut.xseq.x36.net3) v(xdut.xseq.x36.net4) v(xdut.xseq.x36.net5) v(xdut.xseq.x36.net6)
+ v(xdut.xseq.x36.net7) v(xdut.xseq.x36.net8) v(xdut.xseq.x36.net9) v(xdut.xseq.x37.clkneg)
+ v(xdut.xseq.x37.clkpos) v(xdut.xseq.x37.db) v(xdut.xseq.x37.net1) v(xdut.xseq.x37.net10)
+ v(xdut.xseq.x37.net11) v(xdut.xseq.x37.net12) v(xdut.xseq.x37.net2) v(xdut.xseq.x37.net3)
+ v(xdut.xseq.x37.net4) v(xdut.xseq.x37.net5) v(xdut.xseq.x37.net6) v(xdut.xseq.x37.net7)
+ v(xdut.xseq.x37.net8) v(xdut.xseq.x37.net9) v(xdut.xseq.x38.clkneg) v(xdut.xseq.x38.clkpos)
+ v(xdut.xseq.x38.db) v(xdut.xseq.x38.net1) v(xdut.xseq.x38.net10) v(xdut.xseq.x38.net11)
+ v(xdut.xseq.x38.net12) v(xdut.xseq.x38.net2) v(xdut.xseq.x38.net3) v(xdut.xseq.x38.net4)
+ v(xdut.xseq.x38.net5) v(xdut.xseq.x38.net6) v(xdut.xseq.x38.net7) v(xdut.xseq.x38.net8)
+ v(xdut.xseq.x38.net9) v(xdut.xseq.x39.clkneg) v(xdut.xseq.x39.clkpos) v(xdut.xseq.x39.db)
+ v(xdut.xseq.x39.net1) v(xdut.xseq.x39.net10) v(xdut.xseq.x39.net11) v(xdut.xseq.x39.net12)
+ v(xdut.xseq.x39.net2) v(xdut.xseq.x39.net3) v(xdut.xseq.x39.net4) v(xdut.xseq.x39.net5)
+ v(xdut.xseq.x39.net6) v(xdut.xseq.x39.net7) v(xdut.xseq.x39.net8) v(xdut.xseq.x39.net9)
+ v(xdut.xseq.x4.net1) v(xdut.xseq.x40.clkneg) v(xdut.xseq.x40.clkpos) v(xdut.xseq.x40.db)
+ v(xdut.xseq.x40.net1) v(xdut.xseq.x40.net10) v(xdut.xseq.x40.net11) v(xdut.xseq.x40.net12)
+ v(xdut.xseq.x40.net2) v(xdut.xseq.x40.net3) v(xdut.xseq.x40.net4) v(xdut.xseq.x40.net5)
+ v(xdut.xseq.x40.net6) v(xdut.xseq.x40.net7) v(xdut.xseq.x40.net8) v(xdut.xseq.x40.net9)
+ v(xdut.xseq.x41.clkneg) v(xdut.xseq.x41.clkpos) v(xdut.xseq.x41.db) v(xdut.xseq.x41.net1)
+ v(xdut.xseq.x41.net10) v(xdut.xseq.x41.net11) v(xdut.xseq.x41.net12) v(xdut.xseq.x41.net2)
+ v(xdut.xseq.x41.net3) v(xdut.xseq.x41.net4) v(xdut.xseq.x41.net5) v(xdut.xseq.x41.net6)
+ v(xdut.xseq.x41.net7) v(xdut.xseq.x41.net8) v(xdut.xseq.x41.net9) v(xdut.xseq.x42.clkneg)
+ v(xdut.xseq.x42.clkpos) v(xdut.xseq.x42.db) v(xdut.xseq.x42.net1) v(xdut.xseq.x42.net10)
+ v(xdut.xseq.x42.net11) v(xdut.xseq.x42.net12) v(xdut.xseq.x42.net2) v(xdut.xseq.x42.net3)
+ v(xdut.xseq.x42.net4) v(xdut.xseq.x42.net5) v(xdut.xseq.x42.net6) v(xdut.xseq.x42.net7)
+ v(xdut.xseq.x42.net8) v(xdut.xseq.x42.net9) v(xdut.xseq.x5.net1) v(xdut.xseq.x5.net2)
+ v(xdut.xseq.x6.net1) v(xdut.xseq.x6.net2) v(xdut.xseq.x7.b) v(xdut.xseq.x7.net1) v(xdut.xseq.x8.b)
+ v(xdut.xseq.x8.net1) v(xdut.xseq.x9.net2) v(xdut.xseq.x9.net4)

.control
set filetype=binary
run
write stress.raw
quit
.endc
.end
