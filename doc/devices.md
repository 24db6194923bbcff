# Device cards

Every prediction of teal-shift stands on device cards for sg13_lv_nmos and sg13_lv_pmos. A card holds one process corner at one temperature: tt, ss and ff at 27 C, ss at -40 C and ff at 85 C. For each device type it holds the four channel lengths the sizer may use (0.13, 0.3, 0.5 and 1 um), each at the four finger widths it may draw (0.15, 0.3, 0.6 and 1.2 um). Each card also holds the two devices of the kit's sg13g2_inv_1, which drives IN on VDDL and loads OUT on VDDH at the rated conditions, so that the equations can take the driver's and the load's currents and capacitances from the same cards. The cards are `data/devices/CORNER.json`, such as `ss-40.json`. `make characterise` writes them under `build/devices`, CI rebuilds them on every run, and sign-off holds the rebuilt cards equal to the committed ones. `make views` copies them over the committed ones after a change.

## How the cards are made

`teal-shift characterise` runs one ngspice process per process corner, three at once. Each runs in its own folder under `build/characterise` with a copy of the kit's `.spiceinit`, `PDK=ihp-sg13g2`, one thread and `rndseed=1`. The deck holds one single-finger device of every type, length and finger width, 32 in all, and the inverter's two devices, with the nMOS devices on a gate sweep and the pMOS devices on its negative. Its control block sweeps Vgs from -0.3 V to 1.2 V in 10 mV steps at Vds of 50 mV and of 1.2 V, and at each temperature of the corner, by `alter` on the drain sources and `option temp`. The kit's corner library is therefore read once per process corner, which a test counts. PSP's own small-signal capacitances (cgg, cgdol and cjd) are saved in the same sweeps.

The sweep starts below 0 V because a long nMOS at ff and 85 C has its threshold between 40 mV and 85 mV, and its weak-inversion slope must be read below that.

## The current model

The card's drain current is the charge-based EKV form with DIBL, two strong-inversion terms and a floor:

| Quantity | Expression |
|---|---|
| Drain current | Id = (W/L) Ispec (qf² + qf − qr² − qr) / D + W Ifloor(Vds) |
| Forward charge qf | 2 qf + ln qf = (Vgs − VT0 + DIBL (Vds − VDDH)) / (n VT) |
| Reverse charge qr | the same with Vds subtracted from the numerator |
| EKV threshold | VT0 = Vth + n VT ln(Ispec / I0) |
| Strong-inversion terms | D = 1 + 2 VT (θ (qf + qr) + λ (qf − qr)) |

All voltages are magnitudes, so the same form serves the pMOS. Far below threshold qf is small and equal to exp of the right-hand side, so at Vds of VDDH the current tends to Id = I0 (W/L) exp((Vgs − Vth)/(n VT)), which is equation 3.1 of "Study on Low-Voltage CMOS Integrated Circuit Technology for IoT Edge Node Devices", section 3.3.4. I0 and Vth are the card's pair, and Ispec, θ and λ only shape moderate and strong inversion.

The terms are fitted in this order from the two sweeps of each device:

1. Vth is the gate voltage at which the current reaches 100 nA per square at Vds of 1.2 V. The same density serves every corner.
2. A straight line through ln Id is taken over the weak-inversion window, where the local slope factor stays within 10 % of its least value. Its slope gives n, and its value at Vth gives I0. The shift between the lines at the two Vds gives DIBL.
3. The floor at each Vds is what the drain carries at Vgs of 0 V above the channel's share. It is leakage that does not follow the gate, and it is the larger part of the off-current of the 0.13 um devices at ss and -40 C.
4. Ispec, θ and λ are fitted by the simplex method on ln Id from 0.1 V below Vth up to 1.2 V at both Vds, for a fixed 600 iterations.

We first tried the older interpolation ln²(1 + exp(x/2)) on the same sweeps. It kept the transition from weak to strong inversion too soft for the 0.13 um devices, which came out up to 1.41 times off at the check points of tt and ss below. The charge-based form holds them within 1.16.

## Capacitances

The gate table holds PSP's intrinsic gate capacitance cgg per drawn area, at Vgs of 0, 0.2, 0.35, 0.4, 0.6, 0.8, 1.0 and 1.2 V and at both Vds, and the card interpolates between them. The overlap table holds the drain-side overlap cgdol per width at the same points. The junction terms are per device type. The drain of one finger is 0.34 um long, so a line through cjd against finger width at Vgs of 0 V gives a capacitance per area and per perimeter at each Vds. A multi-finger device shares its inner diffusions, so its area and perimeter come from the kit's formulas for that finger count, not from a multiple of one finger.

## The rated cell's devices

The kit draws sg13g2_inv_1 with devices that are not on our grid of finger widths. `characterise.rated_devices(kit_folder)` reads them from the cell's subcircuit in the kit's `sg13g2_stdcell.spice` and returns (kind, length, finger) triples in um, which the equations pass to `card.current` and the capacitance calls like any other size. With the kit on this machine they are

| Device | Model | Length (um) | Finger (um) | Fingers |
|---|---|---|---|---|
| XN0 | sg13_lv_nmos | 0.13 | 0.74 | 1 |
| XP0 | sg13_lv_pmos | 0.13 | 1.12 | 1 |

Each width is held for its own type only, so `card.entry("pmos", 0.13, 0.74)` raises InputError like any size off the grid. A cell netlist that is missing, lacks the cell or one of its two devices, or gives a width or length that is not a number raises InputError, and so does a device of more than one finger, since a card entry stands for one finger. The inverter's devices are fitted like the others, but the junction fit above takes the grid's widths only, so the inverter leaves the junction terms as they were.

Adding devices to the deck can still move the last digits of a grid entry. ngspice converges the whole deck together, so between the runs of commits 6140396 and 8777e62 the grid's sweeps at tt moved by up to 2e-7 of their value. The fit had driven the mobility or saturation term of eleven tt entries to noise below 1e-14, and those came out at other values of the same size. They move the card's currents by less than 1e-14 of their value, and ss and ff did not change at all. A diff of the cards after such a change is read with this in mind.

## Extracted values

The table is written by `teal-shift` from the committed cards (`characterise.report`), and a test holds it equal to them. Each row is the 1.2 um finger. I0 and Ispec are per square of W/L, and Off is the drain current at Vgs of 0 V and Vds of 1.2 V. Cgate is at Vgs of 1.2 V and Vds of 50 mV, and Overlap at Vgs of 0 V and Vds of 1.2 V.

| nmos | L (um) | Vth (mV) | n | I0 (nA) | DIBL (mV/V) | Ispec (nA) | Off (pA/um) | Cgate (fF/um2) | Overlap (fF/um) |
|---|---|---|---|---|---|---|---|---|---|
| tt27 | 0.13 | 375 | 1.406 | 105 | 54 | 579 | 27.8 | 5.43 | 0.53 |
| tt27 | 1 | 188 | 1.235 | 104 | 25 | 872 | 289 | 11.74 | 0.53 |
| ss27 | 0.13 | 441 | 1.277 | 108 | 49 | 519 | 1.6 | 5.25 | 0.52 |
| ss27 | 1 | 237 | 1.221 | 104 | 26 | 821 | 56.5 | 11.32 | 0.52 |
| ss-40 | 0.13 | 490 | 1.307 | 118 | 41 | 322 | 0.151 | 5.34 | 0.52 |
| ss-40 | 1 | 297 | 1.227 | 105 | 21 | 721 | 0.748 | 11.45 | 0.52 |
| ff27 | 0.13 | 315 | 1.448 | 104 | 54 | 659 | 180 | 5.66 | 0.53 |
| ff27 | 1 | 142 | 1.242 | 103 | 24 | 935 | 1253 | 12.19 | 0.53 |
| ff85 | 0.13 | 264 | 1.415 | 102 | 59 | 871 | 1843 | 5.59 | 0.53 |
| ff85 | 1 | 85 | 1.245 | 103 | 27 | 966 | 11383 | 12.08 | 0.53 |

| pmos | L (um) | Vth (mV) | n | I0 (nA) | DIBL (mV/V) | Ispec (nA) | Off (pA/um) | Cgate (fF/um2) | Overlap (fF/um) |
|---|---|---|---|---|---|---|---|---|---|
| tt27 | 0.13 | 381 | 1.496 | 107 | 40 | 415 | 44.7 | 4.50 | 0.39 |
| tt27 | 1 | 350 | 1.238 | 126 | 1 | 262 | 3.22 | 11.30 | 0.39 |
| ss27 | 0.13 | 457 | 1.390 | 110 | 39 | 346 | 2.99 | 4.38 | 0.38 |
| ss27 | 1 | 399 | 1.230 | 128 | 1 | 248 | 0.816 | 11.01 | 0.38 |
| ss-40 | 0.13 | 503 | 1.428 | 110 | 38 | 256 | 0.182 | 4.47 | 0.38 |
| ss-40 | 1 | 437 | 1.213 | 138 | 0 | 185 | 0.162 | 11.14 | 0.38 |
| ff27 | 0.13 | 310 | 1.589 | 106 | 41 | 486 | 431 | 4.61 | 0.39 |
| ff27 | 1 | 299 | 1.250 | 122 | 1 | 284 | 14.6 | 11.59 | 0.39 |
| ff85 | 0.13 | 257 | 1.556 | 104 | 42 | 622 | 3811 | 4.54 | 0.39 |
| ff85 | 1 | 255 | 1.273 | 116 | 1 | 360 | 181 | 11.49 | 0.39 |

Narrow fingers and length matter as much as the corner. At ss and 0.35 V one 1.2/0.13 um finger carries 61.5 nA by the card, where eight 0.15/0.13 um fingers carry 27.0 nA. At ss and 0.35 V a 0.5 um nMOS carries 25 times the current of a 0.13 um one of the same width, and a 1 um one 24 times, because their thresholds are 170 mV and 200 mV lower.

## Checks

| Check | Test | Result |
|---|---|---|
| Card against ngspice at Vgs of 0, 0.35 and 1.2 V, both Vds, every length and finger width and the inverter's two devices, tt and ss at 27 C (an operating-point deck of its own, with the pMOS source at VDDH) | `tests/test_devices.py` | within 1.161 everywhere against a band of 1.33, the inverter's nMOS within 1.074 at tt and 1.061 at ss, its pMOS within 1.151 and 1.121 |
| The same with the simulated currents scaled by 1.34 and by 1/1.34 | same | fails, as it must |
| A kit instance of 1, 2, 4 and 8 fingers against fingers times the card, ss, Vgs 0.35 V and 0 V (review finding B7) | same | on-currents 61.5, 42.2, 27.3 and 27.0 nA against 63.5, 43.3, 27.8 and 27.2 nA, off-currents within 1 % |
| n against 1/(VT max gm/Id) from PSP's own gm, 1.2/1 um, tt | same, within 3 % | nMOS 1.235 against 1.223, pMOS 1.238 against 1.225 |
| VT0 against linear extrapolation at the gm maximum at Vds 50 mV, 1.2/1 um, tt | same, within 20 mV | nMOS 0.285 V against 0.291 V, pMOS 0.374 V against 0.364 V |
| Current density at the card's Vth, 1.2/0.13 um, tt | same, within 3 % | 100 nA per square |
| n and VT0 at Vds of 1.2 V against the published long-channel sEKV values, 1.2/1 um, tt | same, within 5 % and 25 mV | nMOS 1.235 and 0.256 V against 1.22 and 0.246 V, pMOS 1.238 and 0.374 V against 1.23 and 0.365 V |
| Gate capacitance per area at Vgs 1.2 V against εox/tox from the kit's toxo, 1.2/1 um, tt | same, between 0.6 and 0.95 | nMOS 11.74 against 15.41 fF/um² (0.76), pMOS 11.30 against 17.52 fF/um² (0.65) |
| Overlap per width at Vgs 1.2 V against εox LOV/TOXOV plus CFRW from the kit, 1.2/0.13 um, tt | same, within 10 % | nMOS 0.645 against 0.653 fF/um, pMOS 0.528 against 0.543 fF/um |
| Junction per area at 50 mV against the kit's CJORBOT at that bias, and per perimeter between its STI and gate-edge values | same, within 10 % | nMOS 0.989 against 0.956 fF/um², pMOS 0.850 against 0.844 fF/um², perimeters inside |
| Junction of a 0.45 um finger, a width not fitted, against PSP's cjd at Vds 1.2 V, tt | same, within 5 % | 0.143 fF for both |
| A made-up device drawn from the model and fitted back | same | currents within 2 %, n and DIBL within 2 % |
| The inverter's sizes from a copy of the kit's cell netlist with the nMOS at 0.5 um, and from copies without the cell, without the pMOS, with a garbled width, with two fingers and with a second pMOS | same | 0.5 um read and drawn in the deck, the others fail |
| Weak-inversion limit, DIBL and strong inversion of the model against hand calculation | `tests/test_cards.py` | within 0.3 % |
| The inverter's entries at every corner, each for its own type, with a current per width at Vgs 0.35 V between those of the grid's fingers either side | same | present, and between them at all five corners |

The tolerances against the published sEKV values allow for what differs between the two. Across our four finger widths at L of 1 um the cards spread by 3 % in n and 14 mV in VT0, and the published values stand for a long device of a width we do not know, so we allow 5 % and 25 mV. All four values agree at Vds of 1.2 V, where the sEKV method reads them. At Vds of 50 mV the nMOS VT0 is 0.285 V, 39 mV above the published 0.246 V, so the two do not agree there. The long nMOS has a DIBL of 25 mV/V that the sEKV values leave out. The gate capacitance sits below εox/tox because the inversion-layer centroid and the gate depletion add to the oxide. The pMOS gate is doped more lightly in the kit (npo 1.3e26 against 4.6e26 per m³ for the nMOS), which fits its lower ratio.

Over the whole sweep from Vgs of 0 V up, `make characterise` prints the largest factor between each card and its own sweeps. The table gives what it printed on commit 8777e62, with the inverter's own largest factors taken from the sweeps of the same run. Devices are named W/L in um.

| Card | Largest factor | Where | Inverter nMOS | Inverter pMOS |
|---|---|---|---|---|
| tt27 | 1.301 | pMOS 1.2/0.13, Vgs 0.59 V, Vds 50 mV | 1.136 | 1.300 |
| ss27 | 1.280 | pMOS 1.2/0.13, Vgs 0.64 V, Vds 50 mV | 1.188 | 1.279 |
| ff27 | 1.319 | pMOS 1.2/0.13, Vgs 0.53 V, Vds 50 mV | 1.164 | 1.318 |
| ff85 | 1.267 | pMOS 1.2/0.13, Vgs 0.51 V, Vds 50 mV | 1.125 | 1.267 |
| ss-40 | 1.793 | pMOS 0.15/0.13, Vgs 50 mV, Vds 50 mV | 1.235 | 1.362 |

The pMOS of 1.2 and 1.12 um share one weak spot, the knee into strong inversion at a low Vds, between 0.5 and 0.67 V. At ss and -40 C the inverter's pMOS reaches 1.362 there, at Vgs 0.67 V. The card's largest factor at that corner is the 0.15/0.13 um pMOS at Vgs of 50 mV, where the leakage floor dips before the channel takes over, and the card sits near the floor that it holds at 0 V. Both points lie outside the checks of the specification's corners.

## Run time

`make characterise` took 39 s of wall time on commit 8777e62, on a machine of 8 cores shared with other jobs. Run just before it on the same machine, its parent commit 6140396 took 35 s. The three ngspice runs take under a second each, and the rest is the fit in Python, one card after another, now of 34 devices where it was 32.
