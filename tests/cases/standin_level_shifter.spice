* Behavioural stand-in for level_shifter, for tests of the benches only.
* S follows IN while VDDL is up; with hold = 1 it keeps its level on Chold once VDDL is off.
* OUT is high_level or low_level times VDDH, from S (invert = 1 flips it, stuck = 1 holds it low).
.subckt level_shifter IN OUT VDDL VDDH VSS high_level=1 low_level=0 invert=0 stuck=0 hold=0
Bstate S VSS I = { (hold == 0 || v(VDDL) > 0.1) ? 1e-3 * (v(S) - ((v(IN) > v(VDDL)/2) != invert)) : 0 }
Chold S VSS 1p
Bout OUT VSS V = { v(VDDH) * (stuck ? low_level : (v(S) > 0.5 ? high_level : low_level)) }
.ends
