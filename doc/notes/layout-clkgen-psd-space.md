# bh_clkgen layout: pSD space inside the nand gates

## What was found

Each two-input nand of bh_clkgen (the clock gate and both latch halves) places
its three PMOS side by side with 0.4 um of diffusion between them. The kit's
pmos PCell draws its own pSD 0.18 um beyond the diffusion, so neighbouring
implants stood 0.04 um apart. The first run of
`signoff run work/draw_bh_clkgen.toml --only drc,lvs,pex` on the layout from
`$PYTHON_EXE layout/bh_clkgen.py build/layout/bh_clkgen.gds` reported six
pSD.b errors (0.31 um), two in each nand. LVS matched in the same run.

## Fix

layout/bh_clkgen.py draws one pSD box over the three PMOS of each nand,
0.18 um beyond the outer diffusion edges and 0.3 um above and below the
tallest finger. The inverter stages were not affected, because their PMOS
stand at least 0.54 um of pSD apart. The next run of the same command passed
DRC with no error and matched LVS.
