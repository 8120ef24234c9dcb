# bh_bias layout: start-up time on the extracted cell

## What was found

The startup bench (`signoff sim work/draw_bh_bias.toml startup --corner
typical,slow,fast`, with `--schematic` for the schematic) reads a later start
on the extracted reference than on its schematic. The currents and the sense
level once running are the same to the printed digit.

| corner | start_ns, schematic | start_ns, extracted |
|---|---|---|
| typical | 173.5 | 197.7 |
| slow | 248.8 | 277.7 |
| fast | 127.0 | 146.4 |

## Cause

The schematic carried 5 fF of wire estimate on pb and nb. The drawn cell
routes every net through one channel of Metal4 trunks, and the extraction
gives 45.6 fF on nb (21.1 fF of it to vss), 27.5 fF on pb and 28.7 fF on vbp.
The loop's nodes charge from the start-up kick and then from currents of a few
uA, so the extra charge adds 19 to 29 ns.

## Resolution

None in this layout. The start-up row (400 ns) holds at every corner with
122 ns to spare at the slow corner. The start target of 200 ns at the slow
corner was already missed by the schematic. Moving the devices on nb (MS2,
MS4, MC3, MN3) next to the pair would shorten its trunk.
