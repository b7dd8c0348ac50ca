# Smoke bench thresholds

The first runs of the smoke bench failed in every measure. The crossing level was computed in the control block from the parameter dvdd, and the period from the parameter tclk, but parameters are not vectors there, so the expressions could not be evaluated.

The bench now saves the DVDD node and takes the level as half of v(dvdd) at the first point, and the period in the cycle count is written as 50n.

As built: [sequencer](sequencer.md).
