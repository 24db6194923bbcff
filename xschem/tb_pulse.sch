v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pulse: a high pulse on IN at 5 us and, with IN high from 10 us, a low pulse at 15 us, each of the same width at the driver's input; each is watched for 5 us} 0 -360 0 0 0.3 0.3 {}
C {level_shifter.sym} 300 0 0 0 {name=xdut}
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
C {vsource.sym} 360 200 0 0 {name=Vdrive value="PWL(0 \{vddl\} 5u \{vddl\} \{5u+1n\} 0 \{5u+width\} 0 \{5u+width+1n\} \{vddl\} 10u \{vddl\} \{10u+1n\} 0 15u 0 \{15u+1n\} \{vddl\} \{15u+width\} \{vddl\} \{15u+width+1n\} 0)" savecurrent=false}
C {lab_pin.sym} 360 170 0 0 {name=l18 sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} 360 230 0 0 {name=l19 sig_type=std_logic lab=0}
C {code_shown.sym} 0 -320 0 0 {name=MODELS only_toplevel=true
value=".lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice"}
C {code_shown.sym} 600 -320 0 0 {name=CONTROL only_toplevel=true
value="* defaults for a standalone run; signoff sets its own after these
* The width is taken between the mid-swing points of the driver's input, whose edges are 1 ns long.
.param vdd=1.2 vddl=0.4 cwire=10f width=20n
.tran 2n 20u
* IN and OUT past mid-swing, as smooth steps whose integrals give the time spent past it
BIN_HIGH IN_HIGH 0 V=0.5*(1+tanh((v(IN)-vddl/2)/(vddl/200)))
BOUT_HIGH OUT_HIGH 0 V=0.5*(1+tanh((v(OUT)-vdd/2)/(vdd/200)))
* high pulse, with IN low around it
.meas tran high_in INTEG v(IN_HIGH) FROM=5u TO=10u
.meas tran high_out INTEG v(OUT_HIGH) FROM=5u TO=10u
.meas tran high_peak MAX v(OUT) FROM=5u TO=10u
.meas tran high_end FIND v(OUT) AT=\{10u-1n\}
.meas tran high_in_ns PARAM='1e9*high_in'
.meas tran high_out_ns PARAM='1e9*high_out'
.meas tran high_passed PARAM='high_peak>vdd/2'
.meas tran high_returned PARAM='high_end<vdd/2'
* low pulse, with IN high around it
.meas tran low_in INTEG v(IN_HIGH) FROM=15u TO=20u
.meas tran low_out INTEG v(OUT_HIGH) FROM=15u TO=20u
.meas tran low_dip MIN v(OUT) FROM=15u TO=20u
.meas tran low_end FIND v(OUT) AT=\{20u-1n\}
.meas tran low_in_ns PARAM='1e9*(5e-6-low_in)'
.meas tran low_out_ns PARAM='1e9*(5e-6-low_out)'
.meas tran low_passed PARAM='low_dip<vdd/2'
.meas tran low_returned PARAM='low_end>vdd/2'"}
