bursthold hold_step_bottom: differential hold step over a dc staircase at the outputs, sampled on the bottom plates
.param bottom_plate=1
.include hold_step.inc
.end
