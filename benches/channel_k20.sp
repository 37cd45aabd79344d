phonoramp channel at K = 20: wake, calibrate, then launch codes 0 1 32 50 63
.param k=20 kbit4=1 kbit3=0 kbit2=1 kbit1=0 kbit0=0
.param t_first=3942n spacing=600n
.include ../netlist/ctrl_cosim.spice
.include channel_core.inc
.include channel.inc
.end
