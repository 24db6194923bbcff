v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rival_transition: the transition bench on the rival cross_coupled, one settling period, then one measured period; the driver has a supply of its own, so VDDH and VDDL carry only the block and its load} 0 -360 0 0 0.3 0.3 {}
C {cross_coupled.sym} 300 0 0 0 {name=xdut}
C {lab_pin.sym} 220 0 0 0 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 20 0 0 {name=l2 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 220 40 0 0 {name=l3 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 220 60 0 0 {name=l4 sig_type=std_logic lab=0}
C {lab_pin.sym} 380 0 0 1 {name=l5 sig_type=std_logic lab=OUT}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 0 0 0 {name=xdriver VDD=DRIVER VSS=0 prefix=sg13g2_ }
C {lab_pin.sym} 60 0 0 0 {name=l6 sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} 140 0 0 1 {name=l7 sig_type=std_logic lab=IN}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 0 0 0 {name=xload VDD=VDDH VSS=0 prefix=sg13g2_ }
C {lab_pin.sym} 460 0 0 0 {name=l8 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 540 0 0 1 {name=l9 sig_type=std_logic lab=LOAD_OUT}
C {capa.sym} 460 120 0 0 {name=Cwire value=\{cwire\} m=1}
C {lab_pin.sym} 460 90 0 0 {name=l10 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 460 150 0 0 {name=l11 sig_type=std_logic lab=0}
C {vsource.sym} 0 200 0 0 {name=Vhigh value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 0 170 0 0 {name=l12 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 0 230 0 0 {name=l13 sig_type=std_logic lab=0}
C {vsource.sym} 120 200 0 0 {name=Vlow value=\{vddl\} savecurrent=false}
C {lab_pin.sym} 120 170 0 0 {name=l14 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 120 230 0 0 {name=l15 sig_type=std_logic lab=0}
C {vsource.sym} 240 200 0 0 {name=Vdriver value=\{vddl\} savecurrent=false}
C {lab_pin.sym} 240 170 0 0 {name=l16 sig_type=std_logic lab=DRIVER}
C {lab_pin.sym} 240 230 0 0 {name=l17 sig_type=std_logic lab=0}
C {vsource.sym} 360 200 0 0 {name=Vdrive value="PULSE(\{vddl\} 0 \{period/10\} 1n 1n \{period/2-1n\} \{period\})" savecurrent=false}
C {lab_pin.sym} 360 170 0 0 {name=l18 sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} 360 230 0 0 {name=l19 sig_type=std_logic lab=0}
C {code_shown.sym} 0 -320 0 0 {name=MODELS only_toplevel=true
value=".lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice"}
C {code_shown.sym} 600 -320 0 0 {name=CONTROL only_toplevel=true
value="* defaults for a standalone run; signoff sets its own after these
* IN rises at 1.1 periods and falls at 1.6 periods, after one settling period.
.param vdd=1.2 vddl=0.4 period=10u cwire=10f
.tran \{period/2000\} \{period/10+2*period\}
* IN and OUT past mid-swing, as smooth steps whose integrals give the crossing times without a WHEN
BIN_HIGH IN_HIGH 0 V=0.5*(1+tanh((v(IN)-vddl/2)/(vddl/200)))
BOUT_HIGH OUT_HIGH 0 V=0.5*(1+tanh((v(OUT)-vdd/2)/(vdd/200)))
* An edge that OUT has not followed by the end of its half-period reads half a period later still.
.meas tran in_rise INTEG v(IN_HIGH) FROM=\{1.1*period\} TO=\{1.6*period\}
.meas tran out_rise INTEG v(OUT_HIGH) FROM=\{1.1*period\} TO=\{1.6*period\}
.meas tran end_rise FIND v(OUT) AT=\{1.6*period-1n\}
.meas tran delay_rise PARAM='in_rise-out_rise+(end_rise<vdd/2)*period/2'
.meas tran in_fall INTEG v(IN_HIGH) FROM=\{1.6*period\} TO=\{2.1*period\}
.meas tran out_fall INTEG v(OUT_HIGH) FROM=\{1.6*period\} TO=\{2.1*period\}
.meas tran end_fall FIND v(OUT) AT=\{2.1*period-1n\}
.meas tran delay_fall PARAM='out_fall-in_fall+(end_fall>vdd/2)*period/2'
.meas tran delay_ns PARAM='1e9*max(delay_rise,delay_fall)'
* energy drawn from VDDH and VDDL over each half-period
.meas tran high_rise INTEG i(Vhigh) FROM=\{1.1*period\} TO=\{1.6*period\}
.meas tran low_rise INTEG i(Vlow) FROM=\{1.1*period\} TO=\{1.6*period\}
.meas tran high_fall INTEG i(Vhigh) FROM=\{1.6*period\} TO=\{2.1*period\}
.meas tran low_fall INTEG i(Vlow) FROM=\{1.6*period\} TO=\{2.1*period\}
.meas tran energy_rise PARAM='-(high_rise*vdd+low_rise*vddl)'
.meas tran energy_fall PARAM='-(high_fall*vdd+low_fall*vddl)'
.meas tran energy_fj PARAM='1e15*max(energy_rise,energy_fall)'"}
