bursthold macro function: wake-up, then 32 held samples of a full-scale coherent sine, extracted whole
.param bottom_plate=0
.include macro_function.inc
.end
