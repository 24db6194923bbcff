v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {powerup: VDDH ramps from 0 V to its level in 1 us with VDDL present, one block held low and one held high} 0 -320 0 0 0.3 0.3 {}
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
C {vsource.sym} 0 400 0 0 {name=Vhigh value="PWL(0 0 100n 0 1.1u \{vdd\})" savecurrent=false}
C {lab_pin.sym} 0 370 0 0 {name=l40 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 0 430 0 0 {name=l41 sig_type=std_logic lab=0}
C {vsource.sym} 120 400 0 0 {name=Vlow value=\{vddl\} savecurrent=false}
C {lab_pin.sym} 120 370 0 0 {name=l42 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 120 430 0 0 {name=l43 sig_type=std_logic lab=0}
C {code_shown.sym} 0 -280 0 0 {name=MODELS only_toplevel=true
value=".lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice"}
C {code_shown.sym} 700 -280 0 0 {name=CONTROL only_toplevel=true
value="* defaults for a standalone run; signoff sets its own after these
* VDDH reaches its level at 1.1 us.
.param vdd=1.2 vddl=0.4 cwire=10f
.tran 5n 6.2u
* OUT of both blocks on a fixed grid after VDDH is up, 0 ns to 5 us
.meas tran low_0 FIND v(OUT_LOW) AT=1100n
.meas tran high_0 FIND v(OUT_HIGH) AT=1100n
.meas tran low_1 FIND v(OUT_LOW) AT=1110n
.meas tran high_1 FIND v(OUT_HIGH) AT=1110n
.meas tran low_2 FIND v(OUT_LOW) AT=1120n
.meas tran high_2 FIND v(OUT_HIGH) AT=1120n
.meas tran low_3 FIND v(OUT_LOW) AT=1150n
.meas tran high_3 FIND v(OUT_HIGH) AT=1150n
.meas tran low_4 FIND v(OUT_LOW) AT=1200n
.meas tran high_4 FIND v(OUT_HIGH) AT=1200n
.meas tran low_5 FIND v(OUT_LOW) AT=1300n
.meas tran high_5 FIND v(OUT_HIGH) AT=1300n
.meas tran low_6 FIND v(OUT_LOW) AT=1600n
.meas tran high_6 FIND v(OUT_HIGH) AT=1600n
.meas tran low_7 FIND v(OUT_LOW) AT=2100n
.meas tran high_7 FIND v(OUT_HIGH) AT=2100n
.meas tran low_8 FIND v(OUT_LOW) AT=3100n
.meas tran high_8 FIND v(OUT_HIGH) AT=3100n
.meas tran low_9 FIND v(OUT_LOW) AT=6100n
.meas tran high_9 FIND v(OUT_HIGH) AT=6100n
* The settling time is the grid point after the last sample on the wrong rail, and 10 us where the
* last sample is still wrong.
.meas tran settle_ns PARAM='max(max(max(max(max(max(max(max(max(((low_0>0.1*vdd)||(high_0<0.9*vdd))*10,((low_1>0.1*vdd)||(high_1<0.9*vdd))*20),((low_2>0.1*vdd)||(high_2<0.9*vdd))*50),((low_3>0.1*vdd)||(high_3<0.9*vdd))*100),((low_4>0.1*vdd)||(high_4<0.9*vdd))*200),((low_5>0.1*vdd)||(high_5<0.9*vdd))*500),((low_6>0.1*vdd)||(high_6<0.9*vdd))*1000),((low_7>0.1*vdd)||(high_7<0.9*vdd))*2000),((low_8>0.1*vdd)||(high_8<0.9*vdd))*5000),((low_9>0.1*vdd)||(high_9<0.9*vdd))*10000)'"}
