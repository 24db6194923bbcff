# Device cards

Every prediction of teal-shift stands on device cards for sg13_lv_nmos and sg13_lv_pmos. A card holds one process corner at one temperature: tt, ss and ff at 27 C, ss at -40 C and ff at 85 C. For each device type it holds the four channel lengths the sizer may use (0.13, 0.3, 0.5 and 1 um), each at the four finger widths it may draw (0.15, 0.3, 0.6 and 1.2 um). Each card also holds the two devices of the kit's sg13g2_inv_1, which drives IN on VDDL and loads OUT on VDDH at the rated conditions, so that the equations can take the driver's and the load's currents and capacitances from the same cards. The cards are `data/devices/CORNER.json`, such as `ss-40.json`. `make characterise` writes them under `build/devices`, CI rebuilds them on every run, and sign-off holds the rebuilt cards equal to the committed ones. `make views` copies them over the committed ones after a change.

## How the cards are made

`teal-shift characterise` runs one ngspice process per process corner, three at once. Each runs in its own folder under `build/characterise` with a copy of the kit's `.spiceinit`, `PDK=ihp-sg13g2`, one thread and `rndseed=1`. The deck holds one single-finger device of every type, length and finger width, 32 in all, and the inverter's two devices, with the nMOS devices on a gate sweep and the pMOS devices on its negative. Its control block sweeps Vgs from -0.3 V to 1.2 V in 10 mV steps at each of the biases below, and at each temperature of the corner, by `alter` on the drain and body sources and `option temp`. The kit's corner library is therefore read once per process corner, which a test counts. PSP's own channel current ids, drain junction current ijd, gate currents igs and igd and small-signal capacitances (cgg, cgdol and cjd) are saved in the same sweeps.

| Vds (V) | Body bias (V) | Used for |
|---|---|---|
| 1.2 | 0 | Vth, n, I0, the strong-inversion terms, the floor |
| 0.05 | 0 | DIBL, n_low, the strong-inversion terms, the floor |
| 0.2, 0.65 | 0 | the DIBL knee, the floor |
| 1.2 | 0.6, 1.2 | the body term, the depletion term, junction leakage |
| 0.2 | 0.6 | the growth of DIBL with body bias |
| 0 | 0 | the gate current of an on device |

The body bias is the reverse bias of the body against the source, 0.6 V below it for the nMOS and above it for the pMOS. We took the middle drain voltages from the block. The devices on VDDL swing through 0 to 0.4 V, whose middle is 0.2 V, and the input devices MN1 and MN4 sit near 0.65 V while their amplifier runs. The enables MN2 and MN5 have their source at A1 or A2, between 0.65 V and 0.95 V, so the body sweeps reach 1.2 V and every bias of the block lies between fitted points.

The sweep starts below 0 V because a long nMOS at ff and 85 C has its threshold between 40 mV and 85 mV, and its weak-inversion slope must be read below that. The body-biased sweep below VDDH is at 0.2 V rather than 50 mV. At 50 mV, ss and -40 C the gate current of a pMOS flows against the channel once Vgs passes Vds, and with the body biased it outweighs the channel between Vgs of 0.07 and 0.16 V, so the drain current changes sign there.

## The current model

The card's drain current is the charge-based EKV form with DIBL, body effect, two strong-inversion terms and a floor. All voltages are magnitudes, so the same form serves the pMOS, and Vsb is the reverse bias of the body. `card.current(kind, length, finger, vgs, vds, fingers=1, vsb=0.0)` takes it as `vsb`, and a bias below 0 V or one that is not a number raises InputError.

| Quantity | Expression |
|---|---|
| Drain current | Id = (W/L) Ispec (qf² + qf − qr² − qr) / D + W Ifloor |
| Forward charge qf | 2 qf + ln qf = (X − n VT ln(Ispec / I0)) / (n VT) |
| Reverse charge qr | the same with n Vds subtracted from the numerator |
| Gate drive X | X0 = Vgs − Vth − (n / n(VDDH)) ΔDIBL − ΔVbody, then X = X0 + s · softmin(X0, 0) |
| Slope factor n | n(VDDH) + (n_low − n(VDDH)) S(Vds) |
| DIBL shift ΔDIBL | (dibl (VDDH − 50 mV) + dibl_body Vsb) S(Vds) |
| Drain shape S | (g(VDDH) − g(Vds)) / (g(VDDH) − g(50 mV)) with g(v) = v / (v + knee) |
| Body shift ΔVbody | body (√(surface + Vsb) − √surface) |
| Body stretch s | n / (n − depletion (1/√surface − 1/√(surface + Vsb))) − 1 |
| Strong-inversion terms | D = 1 + 2 VT (θ (qf + qr) + λ (qf − qr)) |

Far below threshold at Vds of VDDH and without body bias qf is small and equal to exp of the right-hand side, so the current tends to Id = I0 (W/L) exp((Vgs − Vth)/(n VT)), which is equation 3.1 of "Study on Low-Voltage CMOS Integrated Circuit Technology for IoT Edge Node Devices", section 3.3.4. I0 and Vth are the card's pair, and Ispec, θ and λ only shape moderate and strong inversion.

The charge equation has a closed form. With p = 2q it reads p e^p = 2 e^x, so q is half the Lambert W function of 2 e^x, which is half the Wright omega function of x + ln 2. `cards.charge` takes it from `scipy.special.wrightomega`, which never forms 2 e^x. That matters because 2 e^x overflows past x = 709, and a stiff solver left to choose its own first step asks for nodes at tens of volts, where x reaches 1,200 and more (review finding B12). The closed form changed no digit of the cards.

### DIBL between the sweeps

The threshold falls with Vds, and for the short nMOS it falls faster at low Vds than at high Vds. A straight line through the two sweeps of 50 mV and 1.2 V put the 0.6/0.13 um nMOS at ss, Vgs 0.35 V and Vds 0.4 V to 0.65 V at 0.73 of ngspice. The shape S follows Vds/(Vds + knee) instead, scaled so that the chord between 50 mV and 1.2 V stays dibl (VDDH − 50 mV). Vth, n, I0 and dibl therefore keep their values and meaning, and a knee far above VDDH gives the straight line back. For example, the 1.2/0.13 um nMOS at tt has a knee of 0.93 V, and at 0.4 V its threshold sits 31.6 mV above its value at VDDH where the straight line puts it 42.9 mV above. The local slope of the shift is steepest at low Vds, and `cards.dibl_slope` gives it for the equations that treat DIBL as output conductance. At tt the 0.3/0.13 um nMOS moves by 74 mV/V near 0.17 V, against its chord of 44 mV/V. Where the chord is under 1 mV, as in every 1 um pMOS, the sweeps hold no shape to read. Their rise at 0.65 V even comes out below the one at 1.2 V, by up to 0.36 mV, so some other effect of the same size is at work. Such a card gets the neutral knee, the top of the search range of 50 mV to 1000 V, which makes the shift a straight line (section Reproducible fits).

The weak-inversion slope also moves a little with Vds. n is read at VDDH and n_low at 50 mV, and n moves between them with the same shape S. For the 0.74/0.13 um nMOS at ss the two are 1.280 and 1.302, and at Vgs of 0 V, 0.45 V below threshold, this difference alone is a factor of 1.25 in current. The DIBL shift is scaled by n/n(VDDH) so that at Vth it moves log current by ΔDIBL/(n(VDDH) VT), the way it was measured.

### Body effect

Reverse body bias raises the threshold. While we chose the form, a one-off run of the same deck at 0, 0.15, 0.3, 0.45, 0.6, 0.9 and 1.2 V of bias, at tt and ss and for the 0.15, 0.3 and 1.2 um fingers of every length, gave constant-current threshold shifts that the square-root form follows within 0.1 mV. A line through the shift at 0.6 V missed them by up to 3.3 mV at 0.3 V and 7.7 mV at 0.9 V. In the cards the surface term comes out between 0.35 V and 1.18 V. The constant-n form of EKV, a shift of (n − 1) Vsb, does not fit. A 0.13 um device owes most of its n to short-channel effects rather than to its depletion layer. For the 0.3/0.13 um nMOS at ss, (n − 1) Vsb with the card's n of 1.287 gives 186 mV at 0.65 V, where the body term fitted to ngspice gives 66 mV.

Below threshold, body bias also steepens the current, because the wider depletion layer lowers n. The depletion term gives that fall, and it comes from the slopes of the body-biased sweeps. Above threshold the inversion charge screens the depletion layer, and ngspice shifts the strong-inversion current by about the threshold shift alone. The card therefore keeps n for the charge and stretches only the negative part of the gate drive by the ratio of the slopes, smoothed over one VT. In a first version of this model the lower n applied everywhere, and it put the 0.15/0.13 um nMOS at tt, Vgs 1.2 V, Vds 0.4 V and 0.65 V of bias at 1.42 times ngspice. Body bias also lengthens the DIBL chord, by dibl_body per volt of bias, 17.6 mV/V for the 1.2/0.13 um nMOS at tt. Without that term the first version put the 0.15/0.13 um pMOS at ss, Vgs 0.35 V, Vds 50 mV and 0.65 V of bias at 1.45 times ngspice.

### Leakage floor

The floor is what the drain carries at Vgs of 0 V above PSP's own channel current ids, at each of the four drain voltages. Most of it is tunnelling through the gate-drain overlap, so the card reads it at the drain-to-gate voltage Vds − Vgs, linear in log between the sweeps. Reverse body bias adds junction leakage, which follows the drain-to-body voltage. Its table holds ijd at Vds of 50 mV, 0.2 V, 0.65 V and 1.2 V and at 1.2 V plus each body bias, and the card adds its rise from Vds to Vds + Vsb.

Earlier cards took the floor above the card's own channel. That difference holds the channel's error at Vgs of 0 V, a quarter of the channel for the 0.74/0.13 um nMOS at ss and 50 mV, and body bias does not scale it down with the channel. With 0.65 V of bias it put the 1.2/0.13 um nMOS at tt, Vgs 0 V and Vds 50 mV at 4.3 times ngspice. The slope n_low now carries that error in the channel itself.

### Gate current of an on device

A device that is on carries gate current between its source and drain and its gate, which is not part of its drain current. In each held state of the block six devices sit like this with VDDH across the oxide. With IN held low, MN3 and MN4 also sit with VDDL across theirs, since MPI holds INB at VDDL, and MPI has VDDL across its own. The static current has to count all of them, and at VDDL 1.2 V the three on VDDL carry most of the block's current.

The card holds it as `gate_current`, the sum of PSP's igs and igd per drawn gate area at each of the gate biases in `gate_bias`, 0.1 V to 1.2 V in steps of 0.1 V. It is read from a sweep of its own with source and drain together at 0 V, since at the 50 mV of the low-Vds sweep the drain side of the oxide sees 50 mV less. At a gate of 0.35 V, where the current grows about fourfold in 0.1 V, that halves the drain side's share. The gate current of that nMOS grows about tenfold from 0.2 V to 0.3 V and by 1.7 times from 1.1 V to 1.2 V, so `card.gate_current(kind, length, finger, vgs, fingers=1)` interpolates it in log between the biases, and below 0.1 V it falls in proportion to Vgs. For example, the 1.2/1 um nMOS at tt carries 507 pA/um2 at 1.2 V, so MN3 of the sized design passes 0.61 nA from INB with IN low at VDDL 1.2 V.

### Fitting order

The terms are fitted in this order from the sweeps of each device:

1. Vth is the gate voltage at which the current reaches 100 nA per square at Vds of 1.2 V. The same density serves every corner.
2. A straight line through ln Id is taken over the weak-inversion window, where the local slope factor at 1.2 V stays within 10 % of its least value. The line at 1.2 V gives n by its slope and I0 by its value at Vth, and the line at 50 mV gives n_low. The shift between the two lines at Vth, times n VT, gives DIBL.
3. The shifts of the lines at 0.2 V and 0.65 V give the knee, by least squares in volts on ln knee.
4. The constant-current thresholds at 0.6 V and 1.2 V of body bias give body and surface by least squares, the slopes there give the depletion term, and the shift between the body-biased lines at 1.2 V and 0.2 V gives dibl_body.
5. Ispec, θ and λ are fitted by least squares on ln Id every 50 mV from 0.1 V below Vth up to 1.2 V, at 50 mV and 1.2 V without body bias, with θ and λ kept from 0 up. The middle and body-biased sweeps are left out, so they don't pull on the strong-inversion terms.
6. The floors and the junction leakage are read at Vgs of 0 V.

Against the cards before the knee, Vth, n, I0 and dibl are unchanged at every entry. Ispec moved by up to 4 %, and θ and λ by more, because the fit at 50 mV now sees n_low.

We first tried the older interpolation ln²(1 + exp(x/2)) on the same sweeps. It kept the transition from weak to strong inversion too soft for the 0.13 um devices, which came out up to 1.41 times off at the check points of tt and ss below. The charge-based form holds them within 1.16.

### Reproducible fits

CI rebuilds the cards and sign-off holds them equal to the committed ones, so a fit must give the same five digits on any machine that has the pinned numpy and scipy. The first fits did not. They ran the simplex method for a fixed 600 iterations, with its centroid and its cost summed by Python's built-in `sum`, and Python 3.12 made that `sum` compensate its rounding. One rounding of difference then sent the simplex along another path, and under Python 3.13 every card came out with 21 to 27 values changed. Fitting the same sweeps under Python 3.13.0 with `sum` swapped for a plain loop gave the cards of Python 3.11.7 byte for byte, which shows the cause. Most changed values were terms fitted to noise, such as a mobility term of 3.2e-15 against 1.9e-15. A few were real fits that 600 iterations had not finished, such as the Ispec of the ff27 pMOS 1.2/0.13, written as 4.8753e-07 where the converged fit gives 4.8758e-07.

Every fit now runs in scipy. `least_squares` finds the minimum within the bounds of its terms, with an analytic Jacobian and xtol and gtol of 1e-15. Its test on the fall of the cost is switched off, since a cost that has stopped falling by 1e-15 of itself leaves the terms free by its square root. Even without that test it stops short, because it judges each step by the fall of the cost, and near the minimum that fall is lost in the cost's own rounding. Without what follows, scaling the sweeps by 1 + 1e-12 moved a fitted Ispec by 2.7e-8 of itself and a fitted θ by 1e-8, and the knee of the ff85 nMOS 1/0.3 stops 6e-10 of itself short of its minimum. The fit therefore goes on with scipy's root finder on the gradient J^T r, which falls to zero rather than to a rounding, and repeats it from its own result until no term moves by more than 1e-10 of itself (of 1 for a term under 1). A term that ends within that distance of its bound is put on it. The straight lines and the sums are numpy's.

A term that fits to noise is written as its neutral value.

| Term | Rule | Neutral value | Entries on the committed cards |
|---|---|---|---|
| knee | the DIBL chord, dibl (1.2 V − 50 mV), is under 1 mV | 1000 V, the top of its range, which makes DIBL a straight line | 20, every 1 um pMOS |
| dibl_body | the same | 0 | the same 20 |
| θ (mobility), λ (saturation) | the term moves ln Id by less than 1e-5 at every fitted point, or fits onto its bound at 0 | 0 | θ 11, λ 96 |

The knee is not written as zero, because a knee of zero fails the card's own check and divides by zero in the drain shape. The chords of the 1 um pMOS reach 0.94 mV at most, and the smallest chord kept is 1.35 mV, the 0.5/0.15 um pMOS at ss and -40 C. The same device at ff, with chords of 2.4 mV at 27 C and 2.9 mV at 85 C, fits its knee onto the 50 mV bottom of the range, and the card keeps it there as fitted. Every θ and λ at 0 was put there by its bound, and the smallest term kept moves ln Id by 1.0e-4, ten times the rule.

The card writes five significant digits, rounded half to even from the value's first nine. ngspice writes eight digits, so a floor or a table entry made from its figures can be an exact decimal tie such as 2.24975e-08, and the last binary operation decides which way the value leans from the tie. Nine digits keep every digit of the data and take that lean away.

The sweeps of one run of `make characterise` on commit c74020a, fitted under Python 3.11.7, 3.12.1 and 3.13.0 from pyenv and Debian's 3.13.5, each with numpy 2.4.6 and scipy 1.17.1, gave the committed cards byte for byte under all four. The other figures of this section come from the same sweeps, fitted on the same commit or, for the simplex, on its parent 1365e2f.

Against the simplex fits, Vth, n, I0, DIBL, body, surface and depletion are unchanged in all five digits at every entry. Ispec moved by at most 1.0e-4 of itself (the ff27 pMOS 1.2/0.13), a non-zero θ by at most 2.8e-4 and a non-zero λ by at most 0.32 %. Six floor and gate-table values that are exact decimal ties moved by one in the fifth digit. The largest factor of each card against its own sweeps did not change, and every check below gives the same figures as before.

## Capacitances

The gate table holds PSP's intrinsic gate capacitance cgg per drawn area, at Vgs of 0, 0.2, 0.35, 0.4, 0.6, 0.8, 1.0 and 1.2 V and at both Vds, and the card interpolates between them. The overlap table holds the drain-side overlap cgdol per width at the same points. The junction terms are per device type. The drain of one finger is 0.34 um long, so a line through cjd against finger width at Vgs of 0 V gives a capacitance per area and per perimeter at each Vds. A multi-finger device shares its inner diffusions, so its area and perimeter come from the kit's formulas for that finger count, not from a multiple of one finger.

## The rated cell's devices

The kit draws sg13g2_inv_1 with devices that are not on our grid of finger widths. `characterise.rated_devices(kit_folder)` reads them from the cell's subcircuit in the kit's `sg13g2_stdcell.spice` and returns (kind, length, finger) triples in um, which the equations pass to `card.current` and the capacitance calls like any other size. With the kit on this machine they are

| Device | Model | Length (um) | Finger (um) | Fingers |
|---|---|---|---|---|
| XN0 | sg13_lv_nmos | 0.13 | 0.74 | 1 |
| XP0 | sg13_lv_pmos | 0.13 | 1.12 | 1 |

Each width is held for its own type only, so `card.entry("pmos", 0.13, 0.74)` raises InputError like any size off the grid. A cell netlist that is missing, lacks the cell or one of its two devices, or gives a width or length that is not a number raises InputError, and so does a device of more than one finger, since a card entry stands for one finger. The inverter's devices are fitted like the others, but the junction fit above takes the grid's widths only, so the inverter leaves the junction terms as they were.

Adding devices to the deck can still move the last digits of a grid entry. ngspice converges the whole deck together, so between the runs of commits 6140396 and 8777e62 the grid's sweeps at tt moved by up to 2e-7 of their value. A diff of the cards after such a change is read with this in mind.

## Extracted values

The tables are written by `teal-shift` from the committed cards (`characterise.report` and `characterise.report_bias`), and a test holds them equal to them. Each row is the 1.2 um finger. I0 and Ispec are per square of W/L, and Off is the drain current at Vgs of 0 V and Vds of 1.2 V. Cgate is at Vgs of 1.2 V and Vds of 50 mV, and Overlap at Vgs of 0 V and Vds of 1.2 V.

| nmos | L (um) | Vth (mV) | n | I0 (nA) | DIBL (mV/V) | Ispec (nA) | Off (pA/um) | Cgate (fF/um2) | Overlap (fF/um) |
|---|---|---|---|---|---|---|---|---|---|
| tt27 | 0.13 | 375 | 1.406 | 105 | 54 | 602 | 28 | 5.43 | 0.53 |
| tt27 | 1 | 188 | 1.235 | 104 | 25 | 884 | 290 | 11.74 | 0.53 |
| ss27 | 0.13 | 441 | 1.277 | 108 | 49 | 537 | 1.59 | 5.25 | 0.52 |
| ss27 | 1 | 237 | 1.221 | 104 | 26 | 834 | 56.8 | 11.32 | 0.52 |
| ss-40 | 0.13 | 490 | 1.307 | 118 | 41 | 329 | 0.151 | 5.34 | 0.52 |
| ss-40 | 1 | 297 | 1.227 | 105 | 21 | 728 | 0.758 | 11.45 | 0.52 |
| ff27 | 0.13 | 315 | 1.448 | 104 | 54 | 671 | 183 | 5.66 | 0.53 |
| ff27 | 1 | 142 | 1.242 | 103 | 24 | 939 | 1257 | 12.19 | 0.53 |
| ff85 | 0.13 | 264 | 1.415 | 102 | 59 | 906 | 1850 | 5.59 | 0.53 |
| ff85 | 1 | 85 | 1.245 | 103 | 27 | 973 | 11176 | 12.08 | 0.53 |

| pmos | L (um) | Vth (mV) | n | I0 (nA) | DIBL (mV/V) | Ispec (nA) | Off (pA/um) | Cgate (fF/um2) | Overlap (fF/um) |
|---|---|---|---|---|---|---|---|---|---|
| tt27 | 0.13 | 381 | 1.496 | 107 | 40 | 416 | 45 | 4.50 | 0.39 |
| tt27 | 1 | 350 | 1.238 | 126 | 1 | 262 | 3.27 | 11.30 | 0.39 |
| ss27 | 0.13 | 457 | 1.390 | 110 | 39 | 347 | 2.92 | 4.38 | 0.38 |
| ss27 | 1 | 399 | 1.230 | 128 | 1 | 248 | 0.818 | 11.01 | 0.38 |
| ss-40 | 0.13 | 503 | 1.428 | 110 | 38 | 256 | 0.18 | 4.47 | 0.38 |
| ss-40 | 1 | 437 | 1.213 | 138 | 0 | 185 | 0.162 | 11.14 | 0.38 |
| ff27 | 0.13 | 310 | 1.589 | 106 | 41 | 488 | 434 | 4.61 | 0.39 |
| ff27 | 1 | 299 | 1.250 | 122 | 1 | 284 | 15.2 | 11.59 | 0.39 |
| ff85 | 0.13 | 257 | 1.556 | 104 | 42 | 624 | 3823 | 4.54 | 0.39 |
| ff85 | 1 | 255 | 1.273 | 116 | 1 | 359 | 189 | 11.49 | 0.39 |

The second pair of tables gives the new terms. The shift at 0.4 V is ΔDIBL there, the threshold's height above its value at VDDH, next to what the straight line gives. The shift and the slope factor at 0.95 V of body bias are those at Vds of 1.2 V, at the enables' largest bias.

| nmos | L (um) | Knee (V) | Shift at 0.4 V (mV) | Straight line (mV) | Chord growth (mV/V) | Body (V½) | Surface (V) | Shift at 0.95 V (mV) | n at 0.95 V |
|---|---|---|---|---|---|---|---|---|---|
| tt27 | 0.13 | 0.928 | 31.6 | 42.9 | 17.6 | 0.201 | 0.80 | 86 | 1.345 |
| tt27 | 1 | 1.33 | 15.9 | 19.9 | 11.4 | 0.233 | 0.78 | 100 | 1.179 |
| ss27 | 0.13 | 1.00 | 29.3 | 39.1 | 16.3 | 0.198 | 0.86 | 83 | 1.226 |
| ss27 | 1 | 1.34 | 16.4 | 20.5 | 11.3 | 0.238 | 0.83 | 101 | 1.167 |
| ss-40 | 0.13 | 0.955 | 24.5 | 33.1 | 12.6 | 0.201 | 0.97 | 81 | 1.264 |
| ss-40 | 1 | 1.32 | 13.4 | 16.9 | 8.6 | 0.241 | 0.94 | 97 | 1.181 |
| ff27 | 0.13 | 0.916 | 31.5 | 43.0 | 18.5 | 0.197 | 0.74 | 87 | 1.382 |
| ff27 | 1 | 1.32 | 15.2 | 19.0 | 11.5 | 0.227 | 0.75 | 99 | 1.185 |
| ff85 | 0.13 | 0.972 | 35.0 | 47.0 | 22.1 | 0.193 | 0.63 | 89 | 1.337 |
| ff85 | 1 | 1.33 | 17.2 | 21.5 | 14.0 | 0.225 | 0.64 | 104 | 1.177 |

| pmos | L (um) | Knee (V) | Shift at 0.4 V (mV) | Straight line (mV) | Chord growth (mV/V) | Body (V½) | Surface (V) | Shift at 0.95 V (mV) | n at 0.95 V |
|---|---|---|---|---|---|---|---|---|---|
| tt27 | 0.13 | 5.37 | 30.2 | 32.2 | 20.4 | 0.247 | 0.71 | 110 | 1.412 |
| tt27 | 1 | 1.00e+03 | 0.4 | 0.4 | 0.0 | 0.362 | 0.97 | 145 | 1.171 |
| ss27 | 0.13 | 9.07 | 30.1 | 31.3 | 21.3 | 0.243 | 0.79 | 105 | 1.321 |
| ss27 | 1 | 1.00e+03 | 0.4 | 0.4 | 0.0 | 0.370 | 1.01 | 146 | 1.164 |
| ss-40 | 0.13 | 13.4 | 30.0 | 30.7 | 21.4 | 0.249 | 0.92 | 101 | 1.368 |
| ss-40 | 1 | 1.00e+03 | 0.4 | 0.4 | 0.0 | 0.372 | 1.18 | 139 | 1.160 |
| ff27 | 0.13 | 3.89 | 30.4 | 33.0 | 19.6 | 0.248 | 0.65 | 114 | 1.493 |
| ff27 | 1 | 1.00e+03 | 0.6 | 0.6 | 0.0 | 0.354 | 0.92 | 145 | 1.179 |
| ff85 | 0.13 | 3.46 | 30.7 | 33.8 | 19.8 | 0.245 | 0.54 | 119 | 1.446 |
| ff85 | 1 | 1.00e+03 | 0.6 | 0.6 | 0.0 | 0.354 | 0.79 | 152 | 1.195 |

Narrow fingers and length matter as much as the corner. At ss and 0.35 V one 1.2/0.13 um finger carries 61.5 nA by the card, where eight 0.15/0.13 um fingers carry 27.0 nA. At ss and 0.35 V a 0.5 um nMOS carries 25 times the current of a 0.13 um one of the same width, and a 1 um one 24 times, because their thresholds are 170 mV and 200 mV lower.

## Checks

The comparisons with ngspice use an operating-point deck of their own, in which each device sits alone between its own gate, drain and body sources, and the pMOS devices have their source at VDDH. Every length and finger width and the inverter's two devices are compared at Vgs of 0, 0.35 and 1.2 V, at tt and ss and 27 C, against a band of 1.33. The results are those of `python -m pytest -q tests` on commit b8920c1, and those of the gate current of the same command on commit 5ff6569. The same command on the tree of commit c74020a, with the cards of the fits in scipy, gave the same figures, and the rows of `tests/test_card_fits.py` come from that run. No point is a listed miss. Devices are named W/L in um.

| Check | Test | Result |
|---|---|---|
| Card against ngspice at Vds of 50 mV and 1.2 V | `tests/test_devices.py` | within 1.158 everywhere, the inverter's nMOS within 1.073 at tt and 1.066 at ss, its pMOS within 1.148 and 1.119 |
| The same at Vds of 0.2, 0.4 and 0.65 V | same | within 1.287 everywhere, worst the 0.15/0.13 nMOS at Vgs 1.2 V and Vds 0.4 V at ss |
| The same at all five Vds with 0.3 V and 0.65 V of body bias | same | within 1.294 everywhere, worst the 0.15/0.13 nMOS at Vgs 1.2 V, Vds 0.4 V and 0.65 V of bias at tt. The enables' size, the 0.3/0.13 nMOS, within 1.220 at tt and 1.236 at ss |
| Each of the three with the simulated currents scaled by 1.34 and by 1/1.34 | same | fails, as it must |
| The enable as the block biases it: 0.3/0.13 nMOS, gate at 1.2 V, body at 0 V, source at 0.65, 0.8 and 0.95 V, drain 80 mV above the source | same | at ss and a source of 0.65 V 69.9 nA against 70.5 nA, within 1.33 at all three sources at tt and ss |
| A kit instance of 1, 2, 4 and 8 fingers against fingers times the card, ss, Vgs 0.35 V and 0 V (review finding B7) | same | on-currents 61.5, 42.2, 27.3 and 27.0 nA against 63.5, 43.3, 27.8 and 27.2 nA, off-currents within 6 % |
| n against 1/(VT max gm/Id) from PSP's own gm, 1.2/1 um, tt | same, within 3 % | nMOS 1.235 against 1.223, pMOS 1.238 against 1.225 |
| VT0 against linear extrapolation at the gm maximum at Vds 50 mV, 1.2/1 um, tt | same, within 20 mV | nMOS 0.286 V against 0.291 V, pMOS 0.374 V against 0.364 V |
| Current density at the card's Vth, 1.2/0.13 um, tt | same, within 3 % | 100 nA per square |
| n and VT0 at Vds of 1.2 V against the published long-channel sEKV values, 1.2/1 um, tt | same, within 5 % and 25 mV | nMOS 1.235 and 0.256 V against 1.22 and 0.246 V, pMOS 1.238 and 0.374 V against 1.23 and 0.365 V |
| Gate capacitance per area at Vgs 1.2 V against εox/tox from the kit's toxo, 1.2/1 um, tt | same, between 0.6 and 0.95 | nMOS 11.74 against 15.41 fF/um² (0.76), pMOS 11.30 against 17.52 fF/um² (0.65) |
| Overlap per width at Vgs 1.2 V against εox LOV/TOXOV plus CFRW from the kit, 1.2/0.13 um, tt | same, within 10 % | nMOS 0.645 against 0.653 fF/um, pMOS 0.528 against 0.543 fF/um |
| Junction per area at 50 mV against the kit's CJORBOT at that bias, and per perimeter between its STI and gate-edge values | same, within 10 % | nMOS 0.989 against 0.956 fF/um², pMOS 0.850 against 0.844 fF/um², perimeters inside |
| Junction of a 0.45 um finger, a width not fitted, against PSP's cjd at Vds 1.2 V, tt | same, within 5 % | 0.143 fF for both |
| A made-up device drawn from the model in every sweep and fitted back | same | n, n_low, dibl and body within 2 %, knee, dibl_body, surface and depletion within 10 %, currents within 2 % without body bias and 5 % with it |
| Knee and body terms from exact shifts, a straight line, sweeps without body effect, and slopes that don't fall with body bias | same | knee and body terms within 1e-4, the straight line at the top of the knee's range, the other two fail |
| Every card rebuilt from its sweeps with each current scaled by 1 + 1e-12, and every entry refitted from the second start | `tests/test_card_fits.py` | the fitted terms move, the written file does not, at all five cards |
| A DIBL chord just under and just over 1 mV, and θ and λ at 0.8 and 1.25 times the noise rule, fitted back from currents drawn from the model | same | neutral under the rule, kept as fitted over it |
| A saturation term that would fit below 0 | same | 0, with θ fitted |
| The fits' analytic derivatives against scipy's finite differences | same | within 1e-5 |
| The knee of the ff85 nMOS 1/0.3 um from its own rises, where least squares alone stops short | same | gradient under 1e-16, the same knee within 1e-10 from the second start |
| A fit that does not settle in its count, and a rise that is not a number | same | fails |
| Exact decimal ties leaning either way in binary, values just past a tie in the ninth digit, and the range's ends | same | written half to even from nine digits |
| The inverter's sizes from a copy of the kit's cell netlist with the nMOS at 0.5 um, and from copies without the cell, without the pMOS, with a garbled width, with two fingers and with a second pMOS | same | 0.5 um read and drawn in the deck, the others fail |
| Weak-inversion limit, DIBL, knee, n_low, body effect in weak and strong inversion, growth of DIBL with body bias, strong inversion and the floor against hand calculation | `tests/test_cards.py` | within 0.3 % |
| A body bias below 0 V or not a number, and a card whose knee, n_low, dibl_body, body, surface, depletion, floor or junction list is missing, not a number, or not positive where it must be | same | fails |
| The inverter's entries at every corner, each for its own type, with a current per width at Vgs 0.35 V between those of the grid's fingers either side | same | present, and between them at all five corners |
| Gate current of an on device, Vgs 0.35 V, 0.8 V and 1.2 V with source, drain and body at 0 V, nMOS 0.15/0.13, 0.6/0.13 and 0.3/0.5, pMOS 0.3/0.13, 1.2/0.13 and 0.6/0.5, tt and ss | `tests/test_devices.py` | within 1.33 |
| Gate current between two biases, below the lowest, above VDDH and over eight fingers, against hand calculation, and MN3's at 0.75 V from the tt card's own figures | `tests/test_cards.py` | within 1e-12 |
| A card whose gate current is missing, not a number, below 0 or one short or long for its biases, or whose gate biases do not rise from above 0 V to VDDH | `tests/test_cards.py` | fails |

Before the knee and the body term, the same comparisons at the middle Vds reached 1.432 (the 1.2/0.13 nMOS at tt, Vgs 0.35 V, Vds 0.65 V), with 8 points outside the band at tt and 6 at ss. With body bias the cards, which had no body term, were up to 31.5 times off, with 356 to 363 points outside per type and corner.

The tolerances against the published sEKV values allow for what differs between the two. Across our four finger widths at L of 1 um the cards spread by 3 % in n and 14 mV in VT0, and the published values stand for a long device of a width we do not know, so we allow 5 % and 25 mV. All four values agree at Vds of 1.2 V, where the sEKV method reads them. At Vds of 50 mV the nMOS VT0 is 0.286 V, 40 mV above the published 0.246 V, so the two do not agree there. The long nMOS has a DIBL of 25 mV/V that the sEKV values leave out. The gate capacitance sits below εox/tox because the inversion-layer centroid and the gate depletion add to the oxide. The pMOS gate is doped more lightly in the kit (npo 1.3e26 against 4.6e26 per m³ for the nMOS), which fits its lower ratio.

Over the whole sweep from Vgs of 0 V up, `make characterise` prints the largest factor between each card and its own sweeps, now over all seven sweeps. The table gives what it printed on commit b8920c1, with the inverter's own largest factors taken from the sweeps of the same run.

| Card | Largest factor | Where | Inverter nMOS | Inverter pMOS |
|---|---|---|---|---|
| tt27 | 1.294 | pMOS 1.2/0.13, Vgs 0.59 V, Vds 50 mV | 1.211 | 1.294 |
| ss27 | 1.274 | pMOS 1.2/0.13, Vgs 0.64 V, Vds 50 mV | 1.171 | 1.274 |
| ff27 | 1.311 | pMOS 1.2/0.13, Vgs 0.54 V, Vds 50 mV | 1.201 | 1.311 |
| ff85 | 1.270 | nMOS 0.15/0.13, Vgs 1.2 V, Vds 0.65 V | 1.226 | 1.258 |
| ss-40 | 1.761 | pMOS 0.15/0.13, Vgs 50 mV, Vds 50 mV | 1.245 | 1.356 |

The pMOS of 1.2 and 1.12 um share one weak spot, the knee into strong inversion at a low Vds, between 0.5 and 0.67 V. The card's largest factor at ss and -40 C is the 0.15/0.13 um pMOS at Vgs of 50 mV and Vds of 50 mV, where the gate current begins to flow against the channel. The same corner's body-biased sweep at 0.2 V reaches 1.485, with the card low at the 0.15 um fingers between Vgs of 0.05 and 0.13 V. These points lie outside the checks of the specification's corners. The middle and body-biased sweeps reach at most 1.29 at the other four cards.

## Run time

`make characterise` took 5.5 s of wall time on commit c74020a, on a machine of 8 cores. The three ngspice runs take about two seconds each side by side, and the five cards are fitted one after another in about 2.5 s. With the simplex fits it took 57 s on commit b8920c1.
