bursthold stress: wake-up, full scale, en falling in mid-track and mid-hold, power-down, wake-up again in the second mode
.include ../spice/bursthold.spice
.include macro_fixture.inc

vclock clock_source 0 pulse(0 {vdd} 0 50p 50p 12.45n 25n)

* en rises at 20 ns, falls in mid-track (1006.25 ns), rises at 1100 ns, falls in mid-hold (1818.75 ns)
venable enable_source 0 pwl(0 0 20n 0 21n {vdd} 1006.25n {vdd} 1007.25n 0 1100n 0 1101n {vdd}
+ 1818.75n {vdd} 1819.75n 0)

* the first wake-up samples on the top plates, the second on the bottom plates, with
* bottom_plate raised while en is low
vbottom bottom_source 0 pwl(0 0 1050n 0 1051n {vdd})

vsource_p source_p 0 sin(0.2 0.2 19.0625meg 0 0 0)
vsource_n source_n 0 sin(0.2 -0.2 19.0625meg 0 0 0)

* a 100 ps step bound moves every figure by less than 2% against 20 ps (--at step_bound=20p)
.param step_bound=100p
.tran 20p 2.5u 0 {step_bound}

* every node a MOS terminal touches, and nothing else; regenerate with
* python3 -m measure.stress --save-for build/signoff/bursthold/spec/stress/typical/run.sp
.save v(bottom_plate) v(clk) v(en) v(in_n) v(in_p) v(out_n) v(out_p) v(ready) v(vdd) v(xdut.bias_on)
+ v(xdut.mode) v(xdut.run) v(xdut.xanalog.hn) v(xdut.xanalog.hp) v(xdut.xanalog.ph1)
+ v(xdut.xanalog.ph1_b) v(xdut.xanalog.ph1e) v(xdut.xanalog.ph2) v(xdut.xanalog.ph2_b)
+ v(xdut.xanalog.vbp) v(xdut.xanalog.xbias.dmid) v(xdut.xanalog.xbias.en_b)
+ v(xdut.xanalog.xbias.en_bd) v(xdut.xanalog.xbias.en_d) v(xdut.xanalog.xbias.en_dd)
+ v(xdut.xanalog.xbias.nb) v(xdut.xanalog.xbias.nf) v(xdut.xanalog.xbias.ns)
+ v(xdut.xanalog.xbias.pb) v(xdut.xanalog.xbias.st) v(xdut.xanalog.xbias.vx)
+ v(xdut.xanalog.xclk.armed) v(xdut.xanalog.xclk.armed_b) v(xdut.xanalog.xclk.clkg)
+ v(xdut.xanalog.xclk.clkg_b) v(xdut.xanalog.xclk.cmid1) v(xdut.xanalog.xclk.cmid2)
+ v(xdut.xanalog.xclk.cpre1) v(xdut.xanalog.xclk.cpre2) v(xdut.xanalog.xclk.dly1_1)
+ v(xdut.xanalog.xclk.dly2_1) v(xdut.xanalog.xclk.drive_mid) v(xdut.xanalog.xclk.early)
+ v(xdut.xanalog.xclk.gate_mid) v(xdut.xanalog.xclk.latch1_mid) v(xdut.xanalog.xclk.latch2_mid)
+ v(xdut.xanalog.xclk.mid1) v(xdut.xanalog.xclk.mid2) v(xdut.xanalog.xclk.modegate_mid)
+ v(xdut.xanalog.xclk.ph1_fb) v(xdut.xanalog.xclk.ph2_fb) v(xdut.xanalog.xclk.pre1)
+ v(xdut.xanalog.xclk.pre2) v(xdut.xanalog.xclk.x1) v(xdut.xanalog.xclk.x2)
+ v(xdut.xanalog.xcore.bottom_hn) v(xdut.xanalog.xcore.bottom_hp) v(xdut.xanalog.xcore.bottom_n)
+ v(xdut.xanalog.xcore.bottom_p) v(xdut.xanalog.xcore.control_n) v(xdut.xanalog.xcore.control_p)
+ v(xdut.xanalog.xcore.gate_n) v(xdut.xanalog.xcore.gate_p) v(xdut.xanalog.xcore.pull_n)
+ v(xdut.xanalog.xcore.pull_p) v(xdut.xanalog.xcore.top_n) v(xdut.xanalog.xcore.top_p)
+ v(xdut.xanalog.xfollower_n.mid) v(xdut.xanalog.xfollower_p.mid) v(xdut.xseq.clknet_0_clk)
+ v(xdut.xseq.clknet_1_0_leaf_clk) v(xdut.xseq.clknet_1_1_leaf_clk) v(xdut.xseq.count_0)
+ v(xdut.xseq.count_1) v(xdut.xseq.count_2) v(xdut.xseq.count_3) v(xdut.xseq.count_4)
+ v(xdut.xseq.en_meta) v(xdut.xseq.n01) v(xdut.xseq.n02) v(xdut.xseq.n03) v(xdut.xseq.n04)
+ v(xdut.xseq.n05) v(xdut.xseq.n06) v(xdut.xseq.n07) v(xdut.xseq.n08) v(xdut.xseq.n09)
+ v(xdut.xseq.n10) v(xdut.xseq.n11) v(xdut.xseq.n12) v(xdut.xseq.n13) v(xdut.xseq.n14)
+ v(xdut.xseq.n15) v(xdut.xseq.n16) v(xdut.xseq.n17) v(xdut.xseq.n18) v(xdut.xseq.n19)
+ v(xdut.xseq.n20) v(xdut.xseq.n21) v(xdut.xseq.n22) v(xdut.xseq.n23) v(xdut.xseq.n24)
+ v(xdut.xseq.n25) v(xdut.xseq.n26) v(xdut.xseq.n27) v(xdut.xseq.n28) v(xdut.xseq.n29)
+ v(xdut.xseq.n30) v(xdut.xseq.n31) v(xdut.xseq.n32) v(xdut.xseq.n33) v(xdut.xseq.n34)
+ v(xdut.xseq.n35) v(xdut.xseq.n36) v(xdut.xseq.n37) v(xdut.xseq.n38) v(xdut.xseq.n39)
+ v(xdut.xseq.n40) v(xdut.xseq.n41) v(xdut.xseq.nc_clkload0_y) v(xdut.xseq.net) v(xdut.xseq.net1)
+ v(xdut.xseq.net10) v(xdut.xseq.net11) v(xdut.xseq.net2) v(xdut.xseq.net3) v(xdut.xseq.net4)
+ v(xdut.xseq.net5) v(xdut.xseq.net6) v(xdut.xseq.net7) v(xdut.xseq.net8) v(xdut.xseq.net9)
+ v(xdut.xseq.state_1) v(xdut.xseq.x43.b) v(xdut.xseq.x43.net1) v(xdut.xseq.x44.net1)
+ v(xdut.xseq.x45.net1) v(xdut.xseq.x45.net2) v(xdut.xseq.x46.net1) v(xdut.xseq.x47.net1)
+ v(xdut.xseq.x48.net1) v(xdut.xseq.x48.net2) v(xdut.xseq.x49.net1) v(xdut.xseq.x49.net2)
+ v(xdut.xseq.x50.net1) v(xdut.xseq.x51.b) v(xdut.xseq.x51.net1) v(xdut.xseq.x52.net1)
+ v(xdut.xseq.x52.net2) v(xdut.xseq.x53.net1) v(xdut.xseq.x54.net1) v(xdut.xseq.x55.net1)
+ v(xdut.xseq.x56.net2) v(xdut.xseq.x56.net3) v(xdut.xseq.x57.net1) v(xdut.xseq.x58.net1)
+ v(xdut.xseq.x59.net1) v(xdut.xseq.x60.net1) v(xdut.xseq.x60.net2) v(xdut.xseq.x61.net1)
+ v(xdut.xseq.x61.net2) v(xdut.xseq.x62.net1) v(xdut.xseq.x63.net1) v(xdut.xseq.x64.net1)
+ v(xdut.xseq.x65.net2) v(xdut.xseq.x65.net3) v(xdut.xseq.x66.net1) v(xdut.xseq.x68.net2)
+ v(xdut.xseq.x68.net4) v(xdut.xseq.x69.net1) v(xdut.xseq.x70.net1) v(xdut.xseq.x71.net2)
+ v(xdut.xseq.x71.net3) v(xdut.xseq.x72.net1) v(xdut.xseq.x73.b) v(xdut.xseq.x73.net1)
+ v(xdut.xseq.x74.net1) v(xdut.xseq.x75.net1) v(xdut.xseq.x76.net2) v(xdut.xseq.x76.net3)
+ v(xdut.xseq.x77.net1) v(xdut.xseq.x77.net2) v(xdut.xseq.x78.net1) v(xdut.xseq.x79.net2)
+ v(xdut.xseq.x79.net3) v(xdut.xseq.x81.net1) v(xdut.xseq.x81.net2) v(xdut.xseq.x82.net1)
+ v(xdut.xseq.x83.net1) v(xdut.xseq.x84.net1) v(xdut.xseq.x84.net2) v(xdut.xseq.xclkbuf_0_clk.net1)
+ v(xdut.xseq.xclkbuf_1_0_f_clk.net1) v(xdut.xseq.xclkbuf_1_1_f_clk.net1)
+ v(xdut.xseq.xcount_0_dffe_nn0p.clkneg) v(xdut.xseq.xcount_0_dffe_nn0p.clkpos)
+ v(xdut.xseq.xcount_0_dffe_nn0p.db) v(xdut.xseq.xcount_0_dffe_nn0p.net1)
+ v(xdut.xseq.xcount_0_dffe_nn0p.net10) v(xdut.xseq.xcount_0_dffe_nn0p.net11)
+ v(xdut.xseq.xcount_0_dffe_nn0p.net12) v(xdut.xseq.xcount_0_dffe_nn0p.net2)
+ v(xdut.xseq.xcount_0_dffe_nn0p.net3) v(xdut.xseq.xcount_0_dffe_nn0p.net4)
+ v(xdut.xseq.xcount_0_dffe_nn0p.net5) v(xdut.xseq.xcount_0_dffe_nn0p.net6)
+ v(xdut.xseq.xcount_0_dffe_nn0p.net7) v(xdut.xseq.xcount_0_dffe_nn0p.net8)
+ v(xdut.xseq.xcount_0_dffe_nn0p.net9) v(xdut.xseq.xcount_1_dffe_nn0p.clkneg)
+ v(xdut.xseq.xcount_1_dffe_nn0p.clkpos) v(xdut.xseq.xcount_1_dffe_nn0p.db)
+ v(xdut.xseq.xcount_1_dffe_nn0p.net1) v(xdut.xseq.xcount_1_dffe_nn0p.net10)
+ v(xdut.xseq.xcount_1_dffe_nn0p.net11) v(xdut.xseq.xcount_1_dffe_nn0p.net12)
+ v(xdut.xseq.xcount_1_dffe_nn0p.net2) v(xdut.xseq.xcount_1_dffe_nn0p.net3)
+ v(xdut.xseq.xcount_1_dffe_nn0p.net4) v(xdut.xseq.xcount_1_dffe_nn0p.net5)
+ v(xdut.xseq.xcount_1_dffe_nn0p.net6) v(xdut.xseq.xcount_1_dffe_nn0p.net7)
+ v(xdut.xseq.xcount_1_dffe_nn0p.net8) v(xdut.xseq.xcount_1_dffe_nn0p.net9)
+ v(xdut.xseq.xcount_2_dffe_nn0p.clkneg) v(xdut.xseq.xcount_2_dffe_nn0p.clkpos)
+ v(xdut.xseq.xcount_2_dffe_nn0p.db) v(xdut.xseq.xcount_2_dffe_nn0p.net1)
+ v(xdut.xseq.xcount_2_dffe_nn0p.net10) v(xdut.xseq.xcount_2_dffe_nn0p.net11)
+ v(xdut.xseq.xcount_2_dffe_nn0p.net12) v(xdut.xseq.xcount_2_dffe_nn0p.net2)
+ v(xdut.xseq.xcount_2_dffe_nn0p.net3) v(xdut.xseq.xcount_2_dffe_nn0p.net4)
+ v(xdut.xseq.xcount_2_dffe_nn0p.net5) v(xdut.xseq.xcount_2_dffe_nn0p.net6)
+ v(xdut.xseq.xcount_2_dffe_nn0p.net7) v(xdut.xseq.xcount_2_dffe_nn0p.net8)
+ v(xdut.xseq.xcount_2_dffe_nn0p.net9) v(xdut.xseq.xcount_3_dffe_nn0p.clkneg)
+ v(xdut.xseq.xcount_3_dffe_nn0p.clkpos) v(xdut.xseq.xcount_3_dffe_nn0p.db)
+ v(xdut.xseq.xcount_3_dffe_nn0p.net1) v(xdut.xseq.xcount_3_dffe_nn0p.net10)
+ v(xdut.xseq.xcount_3_dffe_nn0p.net11) v(xdut.xseq.xcount_3_dffe_nn0p.net12)
+ v(xdut.xseq.xcount_3_dffe_nn0p.net2) v(xdut.xseq.xcount_3_dffe_nn0p.net3)
+ v(xdut.xseq.xcount_3_dffe_nn0p.net4) v(xdut.xseq.xcount_3_dffe_nn0p.net5)
+ v(xdut.xseq.xcount_3_dffe_nn0p.net6) v(xdut.xseq.xcount_3_dffe_nn0p.net7)
+ v(xdut.xseq.xcount_3_dffe_nn0p.net8) v(xdut.xseq.xcount_3_dffe_nn0p.net9)
+ v(xdut.xseq.xcount_4_dffe_nn0p.clkneg) v(xdut.xseq.xcount_4_dffe_nn0p.clkpos)
+ v(xdut.xseq.xcount_4_dffe_nn0p.db) v(xdut.xseq.xcount_4_dffe_nn0p.net1)
+ v(xdut.xseq.xcount_4_dffe_nn0p.net10) v(xdut.xseq.xcount_4_dffe_nn0p.net11)
+ v(xdut.xseq.xcount_4_dffe_nn0p.net12) v(xdut.xseq.xcount_4_dffe_nn0p.net2)
+ v(xdut.xseq.xcount_4_dffe_nn0p.net3) v(xdut.xseq.xcount_4_dffe_nn0p.net4)
+ v(xdut.xseq.xcount_4_dffe_nn0p.net5) v(xdut.xseq.xcount_4_dffe_nn0p.net6)
+ v(xdut.xseq.xcount_4_dffe_nn0p.net7) v(xdut.xseq.xcount_4_dffe_nn0p.net8)
+ v(xdut.xseq.xcount_4_dffe_nn0p.net9) v(xdut.xseq.xen_meta_dff_nn0.clkneg)
+ v(xdut.xseq.xen_meta_dff_nn0.clkpos) v(xdut.xseq.xen_meta_dff_nn0.db)
+ v(xdut.xseq.xen_meta_dff_nn0.net1) v(xdut.xseq.xen_meta_dff_nn0.net10)
+ v(xdut.xseq.xen_meta_dff_nn0.net11) v(xdut.xseq.xen_meta_dff_nn0.net12)
+ v(xdut.xseq.xen_meta_dff_nn0.net2) v(xdut.xseq.xen_meta_dff_nn0.net3)
+ v(xdut.xseq.xen_meta_dff_nn0.net4) v(xdut.xseq.xen_meta_dff_nn0.net5)
+ v(xdut.xseq.xen_meta_dff_nn0.net6) v(xdut.xseq.xen_meta_dff_nn0.net7)
+ v(xdut.xseq.xen_meta_dff_nn0.net8) v(xdut.xseq.xen_meta_dff_nn0.net9)
+ v(xdut.xseq.xen_meta_dff_nn0_1.net1) v(xdut.xseq.xen_meta_dff_nn0_1.net2)
+ v(xdut.xseq.xen_meta_dff_nn0_1.net3) v(xdut.xseq.xmode_dffe_nn0p.clkneg)
+ v(xdut.xseq.xmode_dffe_nn0p.clkpos) v(xdut.xseq.xmode_dffe_nn0p.db)
+ v(xdut.xseq.xmode_dffe_nn0p.net1) v(xdut.xseq.xmode_dffe_nn0p.net10)
+ v(xdut.xseq.xmode_dffe_nn0p.net11) v(xdut.xseq.xmode_dffe_nn0p.net12)
+ v(xdut.xseq.xmode_dffe_nn0p.net2) v(xdut.xseq.xmode_dffe_nn0p.net3)
+ v(xdut.xseq.xmode_dffe_nn0p.net4) v(xdut.xseq.xmode_dffe_nn0p.net5)
+ v(xdut.xseq.xmode_dffe_nn0p.net6) v(xdut.xseq.xmode_dffe_nn0p.net7)
+ v(xdut.xseq.xmode_dffe_nn0p.net8) v(xdut.xseq.xmode_dffe_nn0p.net9)
+ v(xdut.xseq.xready_dffe_nn0p.clkneg) v(xdut.xseq.xready_dffe_nn0p.clkpos)
+ v(xdut.xseq.xready_dffe_nn0p.db) v(xdut.xseq.xready_dffe_nn0p.net1)
+ v(xdut.xseq.xready_dffe_nn0p.net10) v(xdut.xseq.xready_dffe_nn0p.net11)
+ v(xdut.xseq.xready_dffe_nn0p.net12) v(xdut.xseq.xready_dffe_nn0p.net2)
+ v(xdut.xseq.xready_dffe_nn0p.net3) v(xdut.xseq.xready_dffe_nn0p.net4)
+ v(xdut.xseq.xready_dffe_nn0p.net5) v(xdut.xseq.xready_dffe_nn0p.net6)
+ v(xdut.xseq.xready_dffe_nn0p.net7) v(xdut.xseq.xready_dffe_nn0p.net8)
+ v(xdut.xseq.xready_dffe_nn0p.net9) v(xdut.xseq.xstate_0_dff_nn0.clkneg)
+ v(xdut.xseq.xstate_0_dff_nn0.clkpos) v(xdut.xseq.xstate_0_dff_nn0.db)
+ v(xdut.xseq.xstate_0_dff_nn0.net1) v(xdut.xseq.xstate_0_dff_nn0.net10)
+ v(xdut.xseq.xstate_0_dff_nn0.net11) v(xdut.xseq.xstate_0_dff_nn0.net12)
+ v(xdut.xseq.xstate_0_dff_nn0.net2) v(xdut.xseq.xstate_0_dff_nn0.net3)
+ v(xdut.xseq.xstate_0_dff_nn0.net4) v(xdut.xseq.xstate_0_dff_nn0.net5)
+ v(xdut.xseq.xstate_0_dff_nn0.net6) v(xdut.xseq.xstate_0_dff_nn0.net7)
+ v(xdut.xseq.xstate_0_dff_nn0.net8) v(xdut.xseq.xstate_0_dff_nn0.net9)
+ v(xdut.xseq.xstate_1_dffe_nn0p.clkneg) v(xdut.xseq.xstate_1_dffe_nn0p.clkpos)
+ v(xdut.xseq.xstate_1_dffe_nn0p.db) v(xdut.xseq.xstate_1_dffe_nn0p.net1)
+ v(xdut.xseq.xstate_1_dffe_nn0p.net10) v(xdut.xseq.xstate_1_dffe_nn0p.net11)
+ v(xdut.xseq.xstate_1_dffe_nn0p.net12) v(xdut.xseq.xstate_1_dffe_nn0p.net2)
+ v(xdut.xseq.xstate_1_dffe_nn0p.net3) v(xdut.xseq.xstate_1_dffe_nn0p.net4)
+ v(xdut.xseq.xstate_1_dffe_nn0p.net5) v(xdut.xseq.xstate_1_dffe_nn0p.net6)
+ v(xdut.xseq.xstate_1_dffe_nn0p.net7) v(xdut.xseq.xstate_1_dffe_nn0p.net8)
+ v(xdut.xseq.xstate_1_dffe_nn0p.net9) v(xdut.xseq.xstate_2_dffe_nn0p.clkneg)
+ v(xdut.xseq.xstate_2_dffe_nn0p.clkpos) v(xdut.xseq.xstate_2_dffe_nn0p.db)
+ v(xdut.xseq.xstate_2_dffe_nn0p.net1) v(xdut.xseq.xstate_2_dffe_nn0p.net10)
+ v(xdut.xseq.xstate_2_dffe_nn0p.net11) v(xdut.xseq.xstate_2_dffe_nn0p.net12)
+ v(xdut.xseq.xstate_2_dffe_nn0p.net2) v(xdut.xseq.xstate_2_dffe_nn0p.net3)
+ v(xdut.xseq.xstate_2_dffe_nn0p.net4) v(xdut.xseq.xstate_2_dffe_nn0p.net5)
+ v(xdut.xseq.xstate_2_dffe_nn0p.net6) v(xdut.xseq.xstate_2_dffe_nn0p.net7)
+ v(xdut.xseq.xstate_2_dffe_nn0p.net8) v(xdut.xseq.xstate_2_dffe_nn0p.net9)

.control
set filetype=binary
run
write stress.raw
quit
.endc
.end
