bursthold function: wake-up, then 32 held samples of a full-scale coherent sine
.param bottom_plate=0
.include function.inc
.end
