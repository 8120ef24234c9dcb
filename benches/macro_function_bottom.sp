bursthold macro function_bottom: wake-up with bottom_plate high, then 32 held samples of a full-scale coherent sine, extracted whole
.param bottom_plate=1
.include macro_function.inc
.end
