* two-pole loop of known gain in place of log_lowpass, for the loop-gain bench
.subckt stage d g s b
g1 d s g s 1m
.ends stage

.subckt log_lowpass vdd vss ibias inp inn out
rbias ibias vss 100k
rinp inp vss 100k
rinn inn vss 100k
rout out vss 1meg
* first pole, 1000 of gain at 1 kHz
xm7 s d5 vss vss stage
rs s vss 1meg
cs s vss 159.155p
* second pole at 2 MHz, unity gain, sign reversed to close a negative loop
g2 vss d5 s vss 1m
r5 d5 vss 1k
c5 d5 vss 79.577p
.ends log_lowpass
