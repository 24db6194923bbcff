* Behavioural stand-in for level_shifter, for tests of the benches only.
* S follows IN while VDDL is up, crossing its mid-level rise or fall seconds after IN crosses VDDL/2.
* With hold = 1 it keeps its level on Chold once VDDL is off, and without it S falls to 0.
* OUT is high_level or low_level times VDDH, from S (invert = 1 flips it, stuck = 1 holds it low, and so
* does a VDDL below min_vddl). From the time flip_at on, OUT is the other level.
* Each transition of S draws rise_cap times VDDH squared from VDDH and low_cap times VDDL squared from
* VDDL as S rises, and fall_cap times VDDH squared from VDDH as it falls. Each held state draws constant
* currents from VDDH and VDDL, named for the rail and the level of S.
.subckt level_shifter IN OUT VDDL VDDH VSS high_level=1 low_level=0 invert=0 stuck=0 hold=0 rise=1n fall=1n
+ min_vddl=0 flip_at=1 rise_cap=0 fall_cap=0 low_cap=0 high_when_low=0 low_when_low=0 high_when_high=0 low_when_high=0
* S moves at a constant rate towards its target, so it crosses 0.5 exactly rise or fall after IN crosses.
* A target on a node of its own made the bisection's runs stop on too small a step, so it is written out twice.
Bstate S VSS I = { (hold == 0 || v(VDDL) > 0.1)
+ ? -1p * tanh(((v(VDDL) > 0.1 && ((v(IN) > v(VDDL)/2) != invert)) - v(S)) / 0.01)
+   * ((v(VDDL) > 0.1 && ((v(IN) > v(VDDL)/2) != invert)) > v(S) ? 0.5 / rise : 0.5 / fall) : 0 }
Chold S VSS 1p
* OUT moves smoothly through mid-swing, since a jump within one time step blurs its crossing time.
Bup UP VSS V = { 0.5 * (1 + tanh((v(S) - 0.5) / 0.01)) }
Bflip FLIP VSS V = { 0.5 * (1 + tanh((time - flip_at) / 1n)) }
Bout OUT VSS V = { v(VDDH) * ((stuck || v(VDDL) < min_vddl) ? low_level
+   : low_level + (high_level - low_level) * (v(UP) + v(FLIP) * (1 - 2 * v(UP)))) }
* Switched capacitors, each charged through 10 kOhm and emptied to VSS through the same. The switches
* of one capacitor turn on at S of 0.6 and 0.4, so they never conduct together.
Bhigh HIGH VSS V = { 0.5 * (1 + tanh((v(S) - 0.6) / 0.01)) }
Blow LOW VSS V = { 0.5 * (1 + tanh((0.4 - v(S)) / 0.01)) }
Bcharge_rise VDDH RISE_CAP I = { v(HIGH) * (v(VDDH) - v(RISE_CAP)) / 10k }
Bempty_rise RISE_CAP VSS I = { v(LOW) * v(RISE_CAP) / 10k }
Crise RISE_CAP VSS {rise_cap + 1e-18}
Bcharge_fall VDDH FALL_CAP I = { v(LOW) * (v(VDDH) - v(FALL_CAP)) / 10k }
Bempty_fall FALL_CAP VSS I = { v(HIGH) * v(FALL_CAP) / 10k }
Cfall FALL_CAP VSS {fall_cap + 1e-18}
Bcharge_low VDDL LOW_CAP I = { v(HIGH) * (v(VDDL) - v(LOW_CAP)) / 10k }
Bempty_low LOW_CAP VSS I = { v(LOW) * v(LOW_CAP) / 10k }
Clow LOW_CAP VSS {low_cap + 1e-18}
* held-state currents
Bheld_high VDDH VSS I = { (1 - v(UP)) * high_when_low + v(UP) * high_when_high }
Bheld_low VDDL VSS I = { (1 - v(UP)) * low_when_low + v(UP) * low_when_high }
.ends
