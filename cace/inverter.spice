* DC transfer of the block's input inverter, IN swept from 0 to VDDL, for teal-shift runs where CACE fails
xdut IN OUT VDDL VDDH 0 level_shifter
xload LOAD_OUT OUT VDDH 0 sg13g2_inv_1
Cwire OUT 0 {cwire}
Vhigh VDDH 0 {vdd}
Vlow VDDL 0 {vddl}
Vin IN 0 0
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
* defaults for a standalone run; teal-shift runs sets its own after these
.param vdd=1.2 vddl=0.4 cwire=10f
.dc Vin 0 {vddl} {vddl/100}
.control
run
wrdata transfer.data v(xdut.inb)
.endc
.end
