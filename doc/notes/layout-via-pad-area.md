# bh_core layout: via stacks under the minimum metal area

## What was found

The kit's via_stack PCell with one via draws landing pads of 0.29 um by
0.21 um on each metal it passes through. Where nothing else is drawn on an
intermediate metal, such as Metal1 and Metal2 of a gate contact taken straight
to Metal3, or Metal4 of a stack from Metal3 to a capacitor plate, the pad alone
is under the minimum area (M1.d 0.09 um2, M2.d and M4.d 0.144 um2). The first
run of `signoff run signoff/core.toml --only drc,lvs,pex` on the drawn core
reported 20 M1.d, 24 M2.d and 24 M4.d errors.

## Fix

Every stack drawn by layout/bh_core.py adds a 0.29 um by 0.5 um pad (0.145 um2)
on each intermediate metal. The pads stand vertically, so the pin columns keep
their 0.6 um pitch. The device buses moved 0.2 um further from the diffusion
(1.3 um from its edge) to keep Metal2 space to the taller gate-contact pads.
The next run of the same command reported none of these errors.
