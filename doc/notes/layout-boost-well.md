# bh_core layout: the boost n-well and its junction

The charge, boost and release PMOS of each half and their ntap1 share one
n-well on the top plate (top_p, top_n), ringed by ptap1 on vss. The well is the
bounding box of the PCells' own n-wells and the tap's, drawn by
layout/bh_core.py, which prints its size when it runs
(`$PYTHON_EXE layout/bh_core.py build/layout/bh_core.gds`).

| each half | value |
|---|---|
| size | 12.48 um by 2.62 um |
| area A | 32.70 um2 |
| perimeter P | 30.20 um |

Neither the PSP model nor Magic's extraction carries the well's junction to
the substrate. The kit's process specification (SG13G2 Process Specification,
Parasitic Capacitances) lists metal capacitances only, so the junction is
taken from the kit's ngspice diode models (libs.tech/ngspice/models/diodes.lib,
subcircuit ddnwpsub, the outer junction of the isolation box, model
doutcaparea_mod with xd = 0): cj = 70.13 aF/um2, mj = 0.3874, vj = 0.3357 V for
the area, and cjsw = 471.3 aF/um, mjsw = 0.2843, php = 0.6372 V for the
perimeter. That junction is an n-well over nBuLay, so for this well (nBuLay
only under the tap) it is an estimate.

C(V) = cj A / (1 + V/vj)^mj + cjsw P / (1 + V/php)^mjsw

| reverse bias V | area (fF) | perimeter (fF) | total (fF) |
|---|---|---|---|
| 0 | 2.29 | 14.23 | 16.53 |
| 1.2 | 1.27 | 10.53 | 11.81 |
| 2.4 | 1.02 | 9.13 | 10.15 |

The top plate sits between vdd and about twice vdd, so the junction is near
10 to 12 fF on each top plate. The perimeter term dominates because the well
is long and narrow. The figures follow the device sizes of the schematic at the
time of drawing, and the script prints the well again on every run.
