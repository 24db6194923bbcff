v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {convert: two input periods at the rated toggle rate; OUT is sampled at the end of each half-period} 0 -320 0 0 0.3 0.3 {}
C {level_shifter.sym} 300 0 0 0 {name=xdut}
C {lab_pin.sym} 220 0 0 0 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 20 0 0 {name=l2 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 220 40 0 0 {name=l3 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 220 60 0 0 {name=l4 sig_type=std_logic lab=0}
C {lab_pin.sym} 380 0 0 1 {name=l5 sig_type=std_logic lab=OUT}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 0 0 0 {name=xdriver VDD=VDDL VSS=0 prefix=sg13g2_ }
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
C {vsource.sym} 240 200 0 0 {name=Vdrive value="PULSE(\{vddl\} 0 \{period/10\} 1n 1n \{period/2-1n\} \{period\})" savecurrent=false}
C {lab_pin.sym} 240 170 0 0 {name=l16 sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} 240 230 0 0 {name=l17 sig_type=std_logic lab=0}
C {code_shown.sym} 0 -280 0 0 {name=MODELS only_toplevel=true
value=".lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice"}
C {code_shown.sym} 600 -280 0 0 {name=CONTROL only_toplevel=true
value="* defaults for a standalone run; signoff sets its own after these
* The input starts toggling at period/10, once the operating point has settled.
.param vdd=1.2 vddl=0.35 period=10u cwire=10f
.tran \{period/2000\} \{period/10+2*period\}
* OUT at the end of each half-period: high after IN rises, low after it falls
.meas tran out1 FIND v(OUT) AT=\{period/10+0.5*period-1n\}
.meas tran out2 FIND v(OUT) AT=\{period/10+1.0*period-1n\}
.meas tran out3 FIND v(OUT) AT=\{period/10+1.5*period-1n\}
.meas tran out4 FIND v(OUT) AT=\{period/10+2.0*period-1n\}
.meas tran wrong_edges PARAM='(out1<0.9*vdd)+(out2>0.1*vdd)+(out3<0.9*vdd)+(out4>0.1*vdd)'"}
