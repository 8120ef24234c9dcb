# bh_follower layout: the follower well's taps left open

## What was found

Each ntap1 of the follower's n-well is taken up to the output bus by a Metal1
strip. The strip first started 0.1 um below the tap's top edge, but the
ntap1 PCell ends its Metal1 0.17 um inside the diffusion, so a 0.07 um gap
was left between the two. The first run of
`signoff run work/draw_bh_follower.toml --only drc,lvs,pex` reported two M1.b
errors at the gaps, and LVS found the well as a net of its own, with MF's body
off the output.

## Fix

The strip now overlaps the tap's Metal1 by 0.33 um. The next run of the same
command passed DRC and LVS.
