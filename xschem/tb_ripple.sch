v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ripple: a 120 mV p-p square wave at 50 MHz on VDDH, one block held low and one held high from the operating point, with no input edge} 0 -320 0 0 0.3 0.3 {}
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
C {vsource.sym} 0 400 0 0 {name=Vhigh value="PULSE(\{vdd-0.06\} \{vdd+0.06\} 0 1n 1n 9n 20n)" savecurrent=false}
C {lab_pin.sym} 0 370 0 0 {name=l40 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 0 430 0 0 {name=l41 sig_type=std_logic lab=0}
C {vsource.sym} 120 400 0 0 {name=Vlow value=\{vddl\} savecurrent=false}
C {lab_pin.sym} 120 370 0 0 {name=l42 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 120 430 0 0 {name=l43 sig_type=std_logic lab=0}
C {vcvs.sym} 240 400 0 0 {name=Egap_high value=1}
C {lab_pin.sym} 240 370 0 0 {name=l44 sig_type=std_logic lab=GAP_HIGH}
C {lab_pin.sym} 240 430 0 0 {name=l45 sig_type=std_logic lab=0}
C {lab_pin.sym} 200 380 0 0 {name=l46 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 200 420 0 0 {name=l47 sig_type=std_logic lab=OUT_HIGH}
C {code_shown.sym} 0 -280 0 0 {name=MODELS only_toplevel=true
value=".lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice"}
C {code_shown.sym} 700 -280 0 0 {name=CONTROL only_toplevel=true
value="* defaults for a standalone run; signoff sets its own after these
* The specification lets an edge take 5 us to convert at 0.35 V, so the run has no input edge at all.
* A 5 ns step gave the same figures as 0.1 ns, and the source's corners are breakpoints. The run is kept to
* 2 us, so that one run takes well under a minute on one core.
.param vdd=1.2 vddl=0.35 cwire=10f
.tran 1n 2u 0 5n
* each block on its correct rail at the start
.meas tran low_start FIND v(OUT_LOW) AT=1n
.meas tran high_start FIND v(OUT_HIGH) AT=1n
* the settled tail, from 0.5 us
.meas tran low_max MAX v(OUT_LOW) FROM=0.5u TO=2u
.meas tran low_min MIN v(OUT_LOW) FROM=0.5u TO=2u
.meas tran high_min MIN v(OUT_HIGH) FROM=0.5u TO=2u
.meas tran gap_max MAX v(GAP_HIGH) FROM=0.5u TO=2u
.meas tran gap_min MIN v(GAP_HIGH) FROM=0.5u TO=2u
.meas tran spurious PARAM='(low_start>0.5*vdd)||(high_start<0.5*vdd)||(low_max>0.5*vdd)||(high_min<0.5*vdd)'
* distance of each OUT from its own rail, VSS for the low block and the moving VDDH for the high one
.meas tran rail_pct PARAM='100*max(max(low_max,-low_min),max(gap_max,-gap_min))/vdd'"}
