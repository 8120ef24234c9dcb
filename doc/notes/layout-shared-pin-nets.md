# bh_core layout: two pins of one device on one net

## What was found

layout/bh_core.py draws every net from the schematic's netlist. It collected
the pins of each device in a table keyed by net, so a device with two of its
terminals on one net kept only the last pin. The schematic had no such device
until the dummy gates were tied to their own sources (the planted fault in
tests/faults/dummy_gate_on_source.patch). Built from that netlist with
`make cells layout`, the dummy's gate contact had no column to the input
channel, and `signoff run signoff/core.toml --only drc,lvs` reported two M3.d
errors (Metal3 area of the lone via pad) and a failed LVS.

## Fix

The pins of a device are now kept as a list, so every contact gets its own
column. The same command on the patched copy then passed DRC and matched LVS,
and the unpatched core is drawn as before (same DRC, LVS and area of
12964 um2).
