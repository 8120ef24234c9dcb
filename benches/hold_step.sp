bursthold hold_step: differential hold step over a dc staircase at the outputs
.param bottom_plate=0
.include hold_step.inc
.end
