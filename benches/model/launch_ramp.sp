model blocks in transient: LAUNCH to the ramp's release, and the ramp at one trim code
.param trim=128 t_launch=20n t_stop=320n

vdd vdd 0 {vdd}
iref 0 iref dc 10u
rref iref 0 10meg
ven bias_en 0 {vdd}
vpre pre 0 0
xbias vdd 0 iref bias_en pre istr icomp pdac pcas bias
xstring vdd 0 istr 0 0 0 0 0 0 vtap string_dac

* trim code through the bus buffers
vtrim7 trim7_c 0 {vdd*(floor(trim/128) - 2*floor(trim/256))}
vtrim6 trim6_c 0 {vdd*(floor(trim/64) - 2*floor(trim/128))}
vtrim5 trim5_c 0 {vdd*(floor(trim/32) - 2*floor(trim/64))}
vtrim4 trim4_c 0 {vdd*(floor(trim/16) - 2*floor(trim/32))}
vtrim3 trim3_c 0 {vdd*(floor(trim/8) - 2*floor(trim/16))}
vtrim2 trim2_c 0 {vdd*(floor(trim/4) - 2*floor(trim/8))}
vtrim1 trim1_c 0 {vdd*(floor(trim/2) - 2*floor(trim/4))}
vtrim0 trim0_c 0 {vdd*(trim - 2*floor(trim/2))}
xbuf_trim7 trim7 trim7_c vdd 0 sg13g2_buf_1
xbuf_trim6 trim6 trim6_c vdd 0 sg13g2_buf_1
xbuf_trim5 trim5 trim5_c vdd 0 sg13g2_buf_1
xbuf_trim4 trim4 trim4_c vdd 0 sg13g2_buf_1
xbuf_trim3 trim3 trim3_c vdd 0 sg13g2_buf_1
xbuf_trim2 trim2 trim2_c vdd 0 sg13g2_buf_1
xbuf_trim1 trim1 trim1_c vdd 0 sg13g2_buf_1
xbuf_trim0 trim0 trim0_c vdd 0 sg13g2_buf_1
xdac vdd 0 pdac pcas trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 ramp trim_dac

* launch latch and release, as in the channel
vlaunch launch_source 0 pulse(0 {vdd} {t_launch} 200p 200p 20n 1u)
rlaunch launch_source launch 50
vcal cal_q 0 0
xbuf_launch launch_b launch vdd 0 sg13g2_buf_1
xlaunch launch_q launch_qn launch_b vdd vdd vdd 0 sg13g2_dfrbp_1
xrelease release launch_q cal_q vdd 0 sg13g2_or2_1
xrelease_n release_n release vdd 0 sg13g2_inv_1
xhold5 held5 0 release_n vdd 0 sg13g2_dlhq_1
xhold4 held4 0 release_n vdd 0 sg13g2_dlhq_1
xhold3 held3 0 release_n vdd 0 sg13g2_dlhq_1
xhold2 held2 0 release_n vdd 0 sg13g2_dlhq_1
xhold1 held1 0 release_n vdd 0 sg13g2_dlhq_1
xhold0 held0 0 release_n vdd 0 sg13g2_dlhq_1

* ramp loaded by the comparator, whose other input sits above every tap
xramp vdd 0 release ramp ramp
vabove above 0 0.5
rabove above inn 1k
xcomp vdd 0 ramp inn icomp bias_en comp comparator
xgate comp_gated comp release vdd 0 sg13g2_and2_1

.option reltol=1e-4
.tran 0.1n {t_stop} 0 0.1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(launch) v(release) v(ramp)
run
wrdata launch_ramp.txt v(launch) v(release) v(ramp)
.endc
.end
