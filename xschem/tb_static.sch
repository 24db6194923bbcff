v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {static: input held low, then high, 20 us each; the driver and the load inverter have supplies of their own, so VDDH and VDDL carry the block alone} 0 -320 0 0 0.3 0.3 {}
C {level_shifter.sym} 300 0 0 0 {name=xdut}
C {lab_pin.sym} 220 0 0 0 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 20 0 0 {name=l2 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 220 40 0 0 {name=l3 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 220 60 0 0 {name=l4 sig_type=std_logic lab=0}
C {lab_pin.sym} 380 0 0 1 {name=l5 sig_type=std_logic lab=OUT}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 0 0 0 {name=xdriver VDD=DRIVER VSS=0 prefix=sg13g2_ }
C {lab_pin.sym} 60 0 0 0 {name=l6 sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} 140 0 0 1 {name=l7 sig_type=std_logic lab=IN}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 0 0 0 {name=xload VDD=LOADH VSS=0 prefix=sg13g2_ }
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
C {vsource.sym} 360 200 0 0 {name=Vload value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 360 170 0 0 {name=l18 sig_type=std_logic lab=LOADH}
C {lab_pin.sym} 360 230 0 0 {name=l19 sig_type=std_logic lab=0}
C {vsource.sym} 480 200 0 0 {name=Vdrive value="PWL(0 \{vddl\} 20u \{vddl\} 20.001u 0)" savecurrent=false}
C {lab_pin.sym} 480 170 0 0 {name=l20 sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} 480 230 0 0 {name=l21 sig_type=std_logic lab=0}
C {code_shown.sym} 0 -280 0 0 {name=MODELS only_toplevel=true
value=".lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice"}
C {code_shown.sym} 600 -280 0 0 {name=CONTROL only_toplevel=true
value="* defaults for a standalone run; signoff sets its own after these
.param vdd=1.2 vddl=0.4 cwire=10f
.tran 10n 40u
* the block's own pin currents over the last 5 us of each held state
.meas tran high_low AVG i(Vhigh) FROM=15u TO=20u
.meas tran low_low AVG i(Vlow) FROM=15u TO=20u
.meas tran high_high AVG i(Vhigh) FROM=35u TO=40u
.meas tran low_high AVG i(Vlow) FROM=35u TO=40u
.meas tran current_low PARAM='-(high_low+low_low)'
.meas tran current_high PARAM='-(high_high+low_high)'
.meas tran current_na PARAM='1e9*max(current_low,current_high)'"}
