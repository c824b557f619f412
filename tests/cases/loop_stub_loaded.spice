* the two-pole loop of loop_stub.spice with a gate capacitance on the stage, so
* that the second pole moves to 1/(2 pi 1k (79.577p + 100p)) = 886.3 kHz once
* the gate is loaded, as it is in the closed loop
.subckt stage d g s b
g1 d s g s 1m
cg g s 100p
.ends stage

.subckt log_lowpass vdd vss ibias inp inn out
rbias ibias vss 100k
rinp inp vss 100k
rinn inn vss 100k
rout out vss 1meg
xm7 s d5 vss vss stage
rs s vss 1meg
cs s vss 159.155p
g2 vss d5 s vss 1m
r5 d5 vss 1k
c5 d5 vss 79.577p
.ends log_lowpass
