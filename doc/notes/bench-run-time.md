# Benches: simulation time

## Every transient ran twice

The first function run at typical took 19.5 minutes of CPU for 1.56 us. Its
log showed the transient twice. In batch mode ngspice runs the .control block,
whose `run` does the analysis, and then runs the deck's analyses again. Every
deck with a .control block now ends it with `quit`, which halved the time.

## The dynamic bench passed signoff's limit

The dynamic bench at typical (3.96 us of the whole macro, with the sequencer as
kit-cell transistors) was stopped by signoff after 30 minutes, with seven other
runs on the machine. The bench now sets `minutes = 90`, and the stress bench
`minutes = 60`. Most of the time goes into the 34 kit cells of the sequencer,
464 of the macro's 554 PSP instances, which are evaluated at every time point although they
are static once ready has risen. The chain benches, which leave them out, run
five to ten times faster per simulated microsecond.
