* Reference transition for the equation tests: the block between the rated driver and the rated load
* The driver has a supply of its own, so that VDDL and VDDH carry only the block and its load inverter.
.param vdd=1.2 vddl=0.4 period=10u cwire=10f
xdut IN OUT VDDL VDDH 0 level_shifter
xdriver IN DRIVE DRIVER 0 sg13g2_inv_1
xload LOAD_OUT OUT VDDH 0 sg13g2_inv_1
Cwire OUT 0 {cwire}
Vhigh VDDH 0 {vdd}
Vlow VDDL 0 {vddl}
Vdriver DRIVER 0 {vddl}
* one settling period, then IN rises at 1.1 periods and falls at 1.6 periods
Vdrive DRIVE 0 PULSE({vddl} 0 {period/10} 1n 1n {period/2-1n} {period})
.tran {period/2000} {period/10+2*period}
.meas tran in_rise WHEN v(IN)='vddl/2' RISE=2
.meas tran out_rise WHEN v(OUT)='vdd/2' RISE=2
.meas tran in_fall WHEN v(IN)='vddl/2' FALL=2
.meas tran out_fall WHEN v(OUT)='vdd/2' FALL=2
.meas tran delay_rise PARAM='out_rise-in_rise'
.meas tran delay_fall PARAM='out_fall-in_fall'
.meas tran high_rise INTEG i(Vhigh) FROM={1.1*period} TO={1.6*period}
.meas tran low_rise INTEG i(Vlow) FROM={1.1*period} TO={1.6*period}
.meas tran high_fall INTEG i(Vhigh) FROM={1.6*period} TO={2.1*period}
.meas tran low_fall INTEG i(Vlow) FROM={1.6*period} TO={2.1*period}
.meas tran energy_rise PARAM='-(high_rise*vdd+low_rise*vddl)'
.meas tran energy_fall PARAM='-(high_fall*vdd+low_fall*vddl)'
