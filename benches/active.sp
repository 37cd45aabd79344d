phonoramp core current while calibrating and launching, controller as synthesised kit cells
.param k=10 kbit4=0 kbit3=1 kbit2=0 kbit1=1 kbit0=0
.param t_first=3142n spacing=500n
.include ../build/synth/phonoramp_ctrl.spice
.include channel_core.inc
.include channel.inc
.meas tran idd_average avg i(vdd) from={t_enable} to={t5 + 0.6*spacing}
.meas tran idd_ma param='-idd_average*1e3'
.end
