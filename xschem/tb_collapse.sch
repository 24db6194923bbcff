v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {collapse: VDDL falls from its level to 0 V in 1 us and stays off for 1 ms, one block held low and one held high} 0 -320 0 0 0.3 0.3 {}
C {level_shifter.sym} 300 0 0 0 {name=xlow}
C {lab_pin.sym} 220 0 0 0 {name=l1 sig_type=std_logic lab=IN_LOW}
C {lab_pin.sym} 220 20 0 0 {name=l2 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 220 40 0 0 {name=l3 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 220 60 0 0 {name=l4 sig_type=std_logic lab=0}
C {lab_pin.sym} 380 0 0 1 {name=l5 sig_type=std_logic lab=OUT_LOW}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 0 0 0 {name=xdriver_low VDD=VDDL VSS=0 prefix=sg13g2_ }
C {lab_pin.sym} 60 0 0 0 {name=l6 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 140 0 0 1 {name=l7 sig_type=std_logic lab=IN_LOW}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 0 0 0 {name=xload_low VDD=VDDH VSS=0 prefix=sg13g2_ }
C {lab_pin.sym} 460 0 0 0 {name=l8 sig_type=std_logic lab=OUT_LOW}
C {lab_pin.sym} 540 0 0 1 {name=l9 sig_type=std_logic lab=LOAD_LOW}
C {capa.sym} 600 40 0 0 {name=Cwire_low value=\{cwire\} m=1}
C {lab_pin.sym} 600 10 0 0 {name=l10 sig_type=std_logic lab=OUT_LOW}
C {lab_pin.sym} 600 70 0 0 {name=l11 sig_type=std_logic lab=0}
C {level_shifter.sym} 300 200 0 0 {name=xhigh}
C {lab_pin.sym} 220 200 0 0 {name=l21 sig_type=std_logic lab=IN_HIGH}
C {lab_pin.sym} 220 220 0 0 {name=l22 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 220 240 0 0 {name=l23 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 220 260 0 0 {name=l24 sig_type=std_logic lab=0}
C {lab_pin.sym} 380 200 0 1 {name=l25 sig_type=std_logic lab=OUT_HIGH}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 200 0 0 {name=xdriver_high VDD=VDDL VSS=0 prefix=sg13g2_ }
C {lab_pin.sym} 60 200 0 0 {name=l26 sig_type=std_logic lab=0}
C {lab_pin.sym} 140 200 0 1 {name=l27 sig_type=std_logic lab=IN_HIGH}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 200 0 0 {name=xload_high VDD=VDDH VSS=0 prefix=sg13g2_ }
C {lab_pin.sym} 460 200 0 0 {name=l28 sig_type=std_logic lab=OUT_HIGH}
C {lab_pin.sym} 540 200 0 1 {name=l29 sig_type=std_logic lab=LOAD_HIGH}
C {capa.sym} 600 240 0 0 {name=Cwire_high value=\{cwire\} m=1}
C {lab_pin.sym} 600 210 0 0 {name=l30 sig_type=std_logic lab=OUT_HIGH}
C {lab_pin.sym} 600 270 0 0 {name=l31 sig_type=std_logic lab=0}
C {vsource.sym} 0 400 0 0 {name=Vhigh value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 0 370 0 0 {name=l40 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 0 430 0 0 {name=l41 sig_type=std_logic lab=0}
C {vsource.sym} 120 400 0 0 {name=Vlow value="PWL(0 \{vddl\} 20u \{vddl\} 21u 0)" savecurrent=false}
C {lab_pin.sym} 120 370 0 0 {name=l42 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 120 430 0 0 {name=l43 sig_type=std_logic lab=0}
C {code_shown.sym} 0 -280 0 0 {name=MODELS only_toplevel=true
value=".lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice"}
C {code_shown.sym} 700 -280 0 0 {name=CONTROL only_toplevel=true
value="* defaults for a standalone run; signoff sets its own after these
* The blocks settle in their held states for 20 us before VDDL falls.
.param vdd=1.2 vddl=0.4 cwire=10f
.tran 1u 1.021m
* At ss and -40 C the default gmin of 1 pS drew about 1.7 pA out of A1 and 8 pA out of XR in this deck, currents
* that no device terminal carried and that fell with gmin. That is a hundred times the diode's own leakage,
* and the mirror copied it into VR. A gmin far below the fA that this bench resolves keeps the held state the
* block's own.
.option gmin=1e-15
* OUT over the millisecond with VDDL off
.meas tran low_max MAX v(OUT_LOW) FROM=21u TO=1.021m
.meas tran high_min MIN v(OUT_HIGH) FROM=21u TO=1.021m
.meas tran spurious PARAM='(low_max>0.5*vdd)||(high_min<0.5*vdd)'"}
