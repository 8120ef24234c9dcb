# bh_core layout: input coupling onto the hold nodes

## Design

The differential hold-mode feedthrough follows C(in_p, hp) - C(in_n, hp) over
Ch, and its twin C(in_n, hn) - C(in_p, hn). Mirroring the halves matches
in_p to hp against in_n to hn only, so the balance within each half comes from
the switch pair. Each switch is interleaved finger by finger with the dummy
that shares its hold node, and every hold-node stripe lies between a switch
finger (from the switch's own input) and a dummy finger (from the other input).
The hold nodes run up to their capacitors on the channel of trunks, and the
inputs run down to the channel below the devices, so no input is routed beside
a hold node outside the pair.

## Measurement

benches/core_dynamic.sp holds a second instance of the extracted core in hold
(ph1 low, ph1_b and ph2 high, DC inputs at 0.2 V) with both hold nodes tied
to an AC ground through zero-volt sources. Two .ac runs at 1 MHz drive in_p and
then in_n, and each capacitance is the imaginary part of a tie current over
2 pi f. Each figure equals, to five digits, the coupling capacitor between the
same two nets in the extracted netlist, so the off switches add nothing
measurable in the PSP model and the balance is set by the wiring.

| figure | value |
|---|---|
| C(in_p, hp) | 0.920 fF |
| C(in_n, hp) | 0.829 fF |
| delta_cds_ff, C(in_p, hp) - C(in_n, hp) | 0.091 fF |
| C(in_n, hn) | 0.915 fF |
| C(in_p, hn) | 0.833 fF |
| delta_cds_hn_ff, C(in_n, hn) - C(in_p, hn) | 0.082 fF |

Against 2 pF, 0.091 fF is a feedthrough of about -87 dB, within the aim of
0.2 fF. The figures come from
`signoff sim signoff/core.toml core_dynamic --corner typical`. The slow and
fast runs read them within 0.0001 fF, because the extraction is geometric.

## Dynamic record

The same bench runs the extracted core with phases from bench sources whose
delays and ramps are those of bh_clkgen at the slow corner
(`signoff sim work/blocks.toml clkgen_edges --corner slow`, with the
extracted core as its load, ph1 falling in 88 ps from 90 to 10 %). Each hold
node drives bh_follower into 1 pF.

| corner | sfdr_dbc | hd3_dbc | switch Vgs at vin = 0.4 V |
|---|---|---|---|
| typical | 76.9 | -76.9 | 0.850 vdd |
| slow | 75.9 | -75.9 | 0.886 vdd |
| fast | 71.9 | -71.9 | 0.815 vdd |

Each row is from `signoff sim signoff/core.toml core_dynamic --corner NAME`
on the core as drawn at the time of writing (179.2 um by 77.3 um, 13860 um2).
