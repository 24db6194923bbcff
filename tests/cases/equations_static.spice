* Reference held states for the equation tests: input low for 20 us, then high for 20 us
.param vdd=1.2 vddl=0.4
xdut IN OUT VDDL VDDH 0 level_shifter
xdriver IN DRIVE DRIVER 0 sg13g2_inv_1
xload LOAD_OUT OUT LOADH 0 sg13g2_inv_1
Cwire OUT 0 10f
Vhigh VDDH 0 {vdd}
Vload LOADH 0 {vdd}
Vlow VDDL 0 {vddl}
Vdriver DRIVER 0 {vddl}
Vdrive DRIVE 0 PULSE({vddl} 0 20u 1n 1n 40u 80u)
* The load inverter is on its own VDDH source, so Vhigh carries the block alone.
.tran 10n 40u
.meas tran high_low AVG i(Vhigh) FROM=15u TO=20u
.meas tran low_low AVG i(Vlow) FROM=15u TO=20u
.meas tran high_high AVG i(Vhigh) FROM=35u TO=40u
.meas tran low_high AVG i(Vlow) FROM=35u TO=40u
.meas tran current_low PARAM='-(high_low+low_low)'
.meas tran current_high PARAM='-(high_high+low_high)'
.meas tran vddl_low PARAM='-low_low'
.meas tran vddl_high PARAM='-low_high'
