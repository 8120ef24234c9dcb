# bh_clkgen layout: finger count of the mid-stage PMOS

## What was found

The schematic gave the 5 um PMOS of the four mid stages (MPmid1, MPcmid1,
MPmid2, MPcmid2) three fingers. Three fingers of 1.667 um are off the 5 nm
layout grid, and the kit's pmos PCell drew them 1.665 um wide, so the drawn
device was 4.995 um. The PCell was probed with
`layout.create_cell("pmos", "SG13_dev", {"w": "5u", "l": "0.13u", "ng": "3"})`
in $PYTHON_EXE.

## Fix

The four devices have two fingers of 2.5 um in cells/bh_clkgen.sch, which
keeps W and L and says why in a text on the schematic. layout/bh_clkgen.py
refuses any finger that is off the 5 nm grid, so a later change to a size
stops the script instead of drawing a smaller device.
