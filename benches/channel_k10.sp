phonoramp channel at K = 10: wake, calibrate, then launch codes 0 1 32 50 63
.param k=10 kbit4=0 kbit3=1 kbit2=0 kbit1=1 kbit0=0
.param t_first=3142n spacing=500n
.include ../netlist/ctrl_cosim.spice
.include channel_core.inc
.include channel.inc
.end
