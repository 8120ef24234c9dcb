bursthold function_bottom: wake-up with bottom_plate high, then 32 held samples of a full-scale coherent sine
.param bottom_plate=1
.include function.inc
.end
