* resistor of known noise in place of log_lowpass, for the noise bench
.subckt log_lowpass vdd vss ibias inp inn out
rbias ibias vss 100k
rinp inp vss 100k
rinn inn vss 100k
rout out vss 1meg
.ends log_lowpass
