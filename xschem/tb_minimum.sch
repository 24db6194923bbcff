v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {minimum: the convert bench run again and again in one ngspice run, bisecting VDDL down to the lowest level at which every half-period ends on the correct rail} 0 -320 0 0 0.3 0.3 {}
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
.param vdd=1.2 vddl=0.35 period=10u cwire=10f
.tran \{period/2000\} \{period/10+2*period\}
* A control script can't read a parameter, so the period is also put on a node of its own.
Vperiod PERIOD 0 \{period\}
.control
* The bottom of the search is taken as not converting. The first run is at the top, and where that
* fails too the answer is one step past the top. In a control script < and > redirect output, so the
* comparisons are lt and gt.
let step = 0.005
let low = 0.05
let high = 1.2 + step
let trial = 1.2
let runs = 0
while high - low gt step
  alterparam vddl = $&trial
  reset
  run
  let runs = runs + 1
  let half = v(period)[0] / 2
  let vdd = v(vddh)[0]
  let first = half / 5 + half - 1e-9
  meas tran out1 FIND v(out) AT=$&first
  let first = first + half
  meas tran out2 FIND v(out) AT=$&first
  let first = first + half
  meas tran out3 FIND v(out) AT=$&first
  let first = first + half
  meas tran out4 FIND v(out) AT=$&first
  let wrong = (out1 lt 0.9 * vdd) + (out2 gt 0.1 * vdd) + (out3 lt 0.9 * vdd) + (out4 gt 0.1 * vdd)
  if wrong = 0
    let high = trial
  else
    let low = trial
  end
  let trial = (low + high) / 2
  destroy all
end
let vddl_min_mv = 1000 * high
echo minimum_runs = $&runs
echo vddl_min_mv = $&vddl_min_mv
* the elapsed time, among much else, for the run-time report
rusage everything
.endc"}
