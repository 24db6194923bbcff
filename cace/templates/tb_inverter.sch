v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inverter: IN swept from 0 to VDDL in VDDL/100 steps, INB of the extracted block read, OUT loaded as in the benches} 0 -320 0 0 0.3 0.3 {}
C {level_shifter.sym} 300 0 0 0 {name=xdut}
C {lab_pin.sym} 220 0 0 0 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 20 0 0 {name=l2 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 220 40 0 0 {name=l3 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 220 60 0 0 {name=l4 sig_type=std_logic lab=0}
C {lab_pin.sym} 380 0 0 1 {name=l5 sig_type=std_logic lab=OUT}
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
C {vsource.sym} 240 200 0 0 {name=Vin value=0 savecurrent=false}
C {lab_pin.sym} 240 170 0 0 {name=l16 sig_type=std_logic lab=IN}
C {lab_pin.sym} 240 230 0 0 {name=l17 sig_type=std_logic lab=0}
C {code_shown.sym} 0 -280 0 0 {name=MODELS only_toplevel=true
value=".lib cornerMOSlv.lib mos_CACE\{corner\}
.include sg13g2_stdcell.spice"}
C {code_shown.sym} 600 -280 0 0 {name=CONTROL only_toplevel=true
value=".temp CACE\{temperature\}
.param vdd=1.2 vddl=CACE\{vddl\} cwire=10f
.include CACE\{DUT_path\}
.dc Vin 0 \{vddl\} \{vddl/100\}
.control
run
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data v(xdut.inb)
.endc"}
