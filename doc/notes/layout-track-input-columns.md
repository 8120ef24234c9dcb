# bh_core layout: track device cut off from the gate node

## What was found

The first drawn core did not match in `signoff extract signoff/core.toml
bh_core`. Mtrack_p and Mtrack_n had their gates and sources on nets of their
own. The script sent every pin of the track device down to the input channel,
where only its drain (the input) belongs, so the gate and source pins never
reached their trunks.

## Fix

Only the nets of the inputs (the switch's source and the dummy's source, which
include the track device's drain) go down to the input channel; all other pins
go up to the channel of trunks. The same command then wrote the extracted
netlist with a match.
