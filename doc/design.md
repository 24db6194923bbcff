# level_shifter: design

## The block

`level_shifter` moves a logic signal from the VDDL domain (0.35 V to 1.2 V) up to the 1.2 V VDDH domain. It follows the amplifier-plus-latch level shifter of "Study on Low-Voltage CMOS Integrated Circuit Technology for IoT Edge Node Devices", sections 3.3.1 to 3.3.3, built from sg13_lv_nmos and sg13_lv_pmos only.

| Pin | Direction | Domain | Description |
|---|---|---|---|
| IN | input | VDDL | Logic input from the VDDL domain |
| OUT | output | VDDH | Level-shifted output, same polarity as IN |
| VDDL | supply | | Low supply, 0.35 V to 1.2 V |
| VDDH | supply | | High supply, 1.2 V |
| VSS | ground | | Common ground and substrate |

The device table with nets and roles is `teal_shift/topology.py`, and the sizes are `design/level_shifter.sizes.toml`, which the sizer writes (`make size`). Both the schematic (`teal-shift draw`) and the layout (`layout/level_shifter.py`) are built from these two files.

The schematic also takes the place of each device from the placement table in `teal_shift/topology.py`. The devices are drawn in groups, from the input inverter at the left through the rise and fall amplifiers, the latch and the enable inverters to the output inverter, with pMOS above nMOS. Inside a group the wires are routed from the nets, the supplies run on rails at its top and bottom, and a net that leaves the group is labelled. A new cell is drawn by the same code once its devices have rows in that table. The pictures `doc/schematics/level_shifter.svg` and `doc/schematics/cross_coupled.svg` are xschem's drawings of the two schematics.

![level_shifter schematic](schematics/level_shifter.svg)

## Operation

An inverter on VDDL (MNI, MPI) makes INB. Two pre-amplifiers turn the weak VDDL edges into full VDDH pulses VR and VF. In the rise amplifier the input device MN1 (gate IN) pulls current through the enable MN2 out of the mirror MP1/MP2, and MP2 charges VR. MN3 (gate INB) resets VR. The fall amplifier is the same with MN4, MN5, MP3/MP4 and MN6, driven from INB.

On a rising edge VR turns on MN8 and turns off MP8, so QB falls without a fight. MN6 discharges VF at the same time, which releases MN7 and turns on MP6, and Q rises through MP5 and MP6. The enables ENR and ENF are Q and QB inverted (MNR/MPR, MNF/MPF), so each amplifier only draws current while IN and OUT disagree. The keepers MN9 and MN10 hold the latch statically, so no latch node rests on the floating amplifier outputs. The output inverter MNO/MPO drives OUT from QB.

## Sized design

`teal-shift size` picks a finger width and a length for each group of devices that the rise and fall halves share, from the finger widths and lengths that the device cards cover. It starts from the first cut below, with the input pair at one 1.2 um finger and the resets at 1.2/1 um, and moves one group one step at a time. A move is kept where it lowers the worst energy per transition plus the drawn active area and still meets every constraint at every corner. The constraints carry the margin that the predictions need. The delay at VDDL 0.4 V with the mismatch derate must lie within two thirds of the 500 ns budget, and energy, static current and the conversion times at 0.35 V and 100 kHz and at 0.15 V and 1 kHz within the budget over 1.33. The held state with VDDL absent must hold with the same margin at every corner, -40 C and 85 C included (see below). Each of three layout rounds builds and extracts the layout of the design found and sizes again with that wiring. The whole report, with every margin and the moves of the last round, is `reports/sizing.md`, and every figure at every corner and VDDL point is `reports/predictions.csv`. This section quotes the run on commit 7bccb04, which started from the design before it (`make size START=design/level_shifter.sizes.toml`). On one core it evaluated 105 candidates in two layout rounds and took 257 s, and it kept the design that the run on the working tree before that commit had found.

| Devices | W/L (um) | Role |
|---|---|---|
| MN1, MN4 | 1.2/0.13 | input pair, one finger so that its eighth is drawn |
| MN2, MN5 | 0.15/0.13 | enables |
| MP1 to MP4 | 0.15/0.5 | mirrors, ratio 1 |
| MN3, MN6 | 0.6/1 | resets |
| MN11, MN12 | 1.2/1 | leakers, gate on VSS, which hold VR and VF low while VDDL is absent |
| MNI | 0.15/0.3 | input inverter pull-down |
| MPI | 1.2/0.3 | input inverter pull-up at VDDL |
| MP5 to MP8, MN7, MN8 | 0.15/0.13 | latch |
| MN9, MN10 | 0.15/0.13 | keepers |
| MNR, MPR, MNF, MPF | 0.15/0.13 | enable inverters |
| MNO, MPO | 0.15/0.13 | output inverter |

The delay with the mismatch derate at ss binds, at 321.5 ns against 333 ns. Most of it is the fall, where INB rises through MPI at VDDL drive into the gates of MN4 and MN3 and then the reset MN3 discharges VR. The sizer shrank the latch, the keepers, the enable inverters and the output inverter to the narrowest finger, and moved MPI to 1.2/0.3 um, since a longer device is much stronger at low VDDL. The held state at ss and -40 C is the next constraint, with a derated ratio of 1.50 against 1.33.

The input pair is one 1.2/0.13 um finger. With the pair at W/8, the block is predicted to convert at ss and 0.35 V in 2333 ns, well inside the 5 us half-period, so the W/8 fault is not caught on `converts_0v35`. The other paths (the input edge, INB and the resets) still take most of the delay, and no design that the sizer evaluated caught the fault without a worse figure. That entry stays a listed miss in `signoff/pending`. At VDDL 0.15 V and 1 kHz the pair's current against the leakage sets the lowest VDDL, and there the W/8 pair is predicted to lose its edges at tt and ss, while the sized block converts in 207 us at ss against the 500 us half-period. The project's own row `converts_0v15_own` keeps that figure binding, and the second W/8 entry is held against it.

At ss and -40 C the sized block is predicted to lose its falling edge at 0.35 V, against the 5 us half-period. The search did not find a design that converts there and meets every binding row, so the cold crossing stays pending.

### Held state and the leakers

When VDDL collapses with OUT held low, IN and INB fall to 0 V and the rise amplifier stays enabled. Its mirror copies the leakage of MN1 into VR, and MP8, which is on, leaks its gate current into VR as well. Only the off-currents of the devices on VR carry it away. The equations solve that state at DC with VR at 0.2 V (`doc/equations.md`, Held state without VDDL). At ss and -40 C, where every nMOS leaks least, the sized block has these currents into and out of VR (`reports/sizing.md`).

| Current | Device | fA |
|---|---|---|
| Mirrored leakage of MN1 | MP2 | 72.1 |
| Gate current | MP8 | 92.7 |
| Reset | MN3, 0.6/1 um | 133.1 |
| Leaker | MN11, 1.2/1 um | 362.4 |

The old collapse rule compared the reset with the mirrored pair alone, and so missed the gate current of MP8, which is the larger inflow at -40 C. Without a leaker, a reset of one 1.2/1 um finger, the leakiest single finger at zero gate voltage, reaches a ratio of 2.20 there, and 1.06 with the mismatch derate of the mirror, the pair and the reset. A wider reset or one of several fingers would load INB, whose edge sets much of the fall delay (the next issue budgets the capacitance on IN and INB). The leaker has its gate on VSS, so it loads neither input, and it takes the hold. The reset is then sized for speed, and the sizer shrank it to 0.6/1 um. With both, the ratio at ss and -40 C is 3.01, and 1.50 derated. At 27 C the leaker costs little. It adds its drain junction to VR and steals a few tens of pA from the mirror during a rise that carries tens of nA at ss and 0.35 V.

The collapse bench is the judge, with the project's rows `collapse_cold` and `collapse_cold_mc` at ss and -40 C beside the specification's rows at 27 C. Its deck sets gmin to 1e-15 S. With the default of 1 pS, the collapse bench at ss and -40 C drew about 1.7 pA out of A1 and 8 pA out of XR, currents that no device terminal carried and that fell with gmin. The mirror copied that into VR, a hundred times the diode's own leakage, and 19 of 40 samples of the previous design flipped. With gmin cut, the same design held in all 40 samples (`signoff sim signoff/level_shifter.toml collapse --corner ss --at temp=-40 --samples 40` on the working tree of commit 540fa8f with the bench changed), and the equations' currents agree with a DC run of ngspice within 1.33 (`tests/test_hold.py`).

The rival `cross_coupled` is sized from the same cards for the lowest VDDL at which its pull-downs win at tt. That is pull-downs of 1.2/0.5 um against cross-coupled pull-ups of 0.15/1 um, which crosses at 383.6 mV. Its input and output inverters are the core's.

## The first cut

The first cut was sized with hand calculation from the drain currents in `reports/device_currents.md` (`make currents`), and then run on the schematic through the convert and collapse benches. It is kept in `tests/cases/first_cut.sizes.toml`, because the equations are held against ngspice on it.

| Devices | W/L (um) | Reason |
|---|---|---|
| MN1, MN4 (input pair) | 0.6/0.13 | Low leakage for the collapse rule; at ss and 0.35 V they still give about 29 nA each |
| MN2, MN5 (enables) | 0.3/0.13 | Gate at VDDH, so small and short is enough |
| MP1 to MP4 (mirrors) | 0.15/0.5 | Ratio 1, long for less DIBL between the diode side and the output side |
| MN3, MN6 (resets) | 0.6/0.5 | Must out-leak the mirrored input pair when VDDL is off |
| MNI | 0.15/0.5 | The L 0.5 um nMOS is 28 times stronger than the L 0.13 um one at ss and 0.35 V |
| MPI | 1.2/0.13 | The pMOS at VDDL is the weak side of the input inverter, so it is widened |
| MP5 to MP8, MN7, MN8 (latch) | 0.3/0.13 | Full VDDH drive, sized for a quick latch |
| MN9, MN10 (keepers) | 0.15/0.13 | Only hold the latch between edges |
| MNR, MPR, MNF, MPF (enable inverters) | 0.15/0.13 | Light loads on Q and QB |
| MNO/MPO (output inverter) | 0.3/0.13 and 0.6/0.13 | The rated load of one sg13g2_inv_1 and 10 fF |

MPI and MPO were first drawn 1.0 and 0.45 um wide. They were moved to 1.2 and 0.6 um, finger widths that the device cards cover, so that the equations can evaluate every device of the block as drawn.

### The collapse rule decides the input pair and the resets

This rule sized the first cut. The sizer has since replaced it by the held state of the sized design above, which counts every current into VR and VF.

When VDDL collapses with OUT held low, ENR stays high and the off-current of MN1 is mirrored into VR. MN3, whose gate INB has fallen to 0 V, must sink more than that, or VR charges up and MN8 flips QB. MN3 holds VR near 0 V, so its current is taken at a Vds of 0.2 V, against MN1 at the full 1.2 V. We want a ratio of three or more at every corner and up to 85 C.

The rule has to be applied to currents and not to widths, because narrow devices leak much more per um. At ff and 27 C a 0.15/0.5 nMOS leaks 568 pA and a 0.6/0.5 one only 793 pA, so four times the width buys 1.4 times the current. Our first trial had a 0.15/0.5 input pair against a 0.6/0.5 reset for that reason, and would have failed.

The input pair was therefore moved to L 0.13 um, which leaks about ten times less than L 0.5 um at the same width. With MN1 at 0.6/0.13 and MN3 at 0.6/0.5 the ratios from `reports/device_currents.md` are as follows.

| Corner | MN3 at Vds 0.2 V (pA) | MN1 at Vds 1.2 V (pA) | Ratio |
|---|---|---|---|
| tt, 27 C | 63.2 | 13 | 4.9 |
| ss, 27 C | 8.23 | 0.569 | 14 |
| ff, 27 C | 380 | 94.2 | 4.0 |
| ss, -40 C | 0.0617 | 0.00308 | 20 |
| ff, 85 C | 3910 | 980 | 4.0 |

The same holds for MN6 against MN4. The mirror adds a little through the DIBL of MP2, which is why we keep a ratio of four rather than three, and the collapse bench is the judge.

### Speed

At ss and 0.35 V, MN1 gives about 0.6 um times 48 nA/um, or 29 nA. VR carries the gates of MN8 and MP8 and the drains of MP2 and MN3, about 3 fF, and must rise by about 0.6 V, which takes 3 fF times 0.6 V over 29 nA, or 62 ns. The start of the mirror from its leakage bias and the input edges from the rated driver come on top. The half-period at 100 kHz is 5 us, so the first cut converts with a wide margin. A weaker pair would make the W/8 fault of the input pair bite, and that is the sizer's job.

### Static current

In a held state every path from VDDH or VDDL to VSS holds an off device. Summing the off-currents of the first cut at ff and 27 C gives about 1.5 nA, led by MNI at VDDL and the output inverter's off pMOS, against the 10 nA row. Gate current adds to it wherever a device is on. At VDDL 1.2 V with IN low, MN3, MN4 and MPI pass most of the VDDL pin's 3.0 nA at ff through their oxide, since MPI holds INB at VDDL. The static bench measures it on the extracted block (see Results after extraction), and `make leakage` splits it by device and supply (`reports/leakage.md`).

## Benches

Each bench is an xschem testbench in `xschem/`, netlisted by `make build` into `build/benches/` and committed in `benches/`. The block sits between the rated driver, an sg13g2_inv_1 on VDDL, and the rated load, an sg13g2_inv_1 on VDDH with 10 fF of wire. Every figure comes from measurements over fixed windows, so a block that misbehaves still gives a number.

| Bench | Stimulus | Figures |
|---|---|---|
| convert | two input periods | `wrong_edges`, the half-periods at whose end OUT is not within 10 % of its rail |
| transition | one settling period, then one measured period | `delay_ns` and `energy_fj`, each the larger of the rising and the falling edge |
| static | input low for 20 us, then high for 20 us | `current_na`, the larger of the two held states |
| collapse | VDDL off for 1 ms, one block held low and one high | `spurious`, 1 where a held OUT leaves its half of the swing |
| minimum | the convert bench again and again in one run | `vddl_min_mv`, the lowest VDDL at which no half-period is wrong |
| ripple | a 120 mV p-p square wave at 50 MHz on VDDH, one block held low and one high, no input edge | `spurious`, and `rail_pct`, the largest distance of a held OUT from its own rail in percent of 1.2 V |
| bounce | a 100 mV p-p square wave at 1 MHz on VDDL, input high for 15 us, then low for 15 us | `spurious` and `rail_pct` over the last 10 us of each state |
| powerup | VDDH ramped from 0 V in 1 us, one block held low and one high | `settle_ns`, from VDDH at 1.2 V until both OUTs are on their rails |
| pulse | a high pulse on IN at 5 us, then IN high and a low pulse at 15 us, each watched for 5 us | `high_passed` and `low_passed`, 1 where OUT crossed VDDH/2, with each pulse's width at IN and OUT's time past VDDH/2 |

In the transition bench, the driver has a VDDL source of its own, so VDDH and VDDL carry only the block and its load inverter. The delay runs from IN at VDDL/2 to OUT at VDDH/2. We take it from the integrals of two smooth mid-swing indicators over the half-period, which needs no crossing to trigger. An edge that OUT has not followed by the end of its half-period reads half a period more, so a lost edge shows as a delay of about 10 us rather than a missing figure. The energy is the charge drawn from VDDH and VDDL over each half-period times the supply.

The static bench feeds the driver and the load inverter from supplies of their own, and averages the block's VDDH and VDDL pin currents over the last 5 us of each state. The minimum bench bisects VDDL from 1.2 V down to 50 mV with `alterparam` and `reset`, to 5 mV, at the period that it is given. A block that does not convert even at 1.2 V reads 1205 mV. `make minimum` runs it at tt, ss and ff at 100 kHz and 1 kHz, since no row of the specification reads it.

The ripple bench has no input edge at all, because the specification lets an edge take 5 us to convert at 0.35 V, and a window that opened sooner would fail a good block (review finding B1). Both blocks hold their states from the operating point, and `spurious` also counts a block that starts on the wrong rail. The high block's distance is taken against the moving VDDH, through a controlled source that follows VDDH minus OUT. The tail from 0.5 us to 2 us is judged. The run is kept to 2 us because the ripple rows take 43 runs in each sign-off. At ss and VDDL 0.35 V a 0.1 ns step gives the same figures as the bench's 5 ns (`tests/test_ripple_bench.py`). The bounce bench judges each state from 5 us after the input edge. The power-up bench samples both OUTs with FIND ... AT at 0, 10, 20, 50, 100, 200, 500, 1000, 2000 and 5000 ns after VDDH is up, and `settle_ns` is the grid point after the last wrong sample, or 10 us where the last is still wrong. Its row, `powerup_settle`, is the project's own, at most 2000 ns at every corner with VDDL at 0.35 V and 1.2 V.

The pulse bench sets each pulse by its width at the driver's input, between the mid-swing points of 1 ns edges, and reads back its width at IN, since at low VDDL the rated driver stretches a high pulse. `high_returned` and `low_returned` are 1 where OUT is back on its rail 5 us after the pulse. No row reads the bench. `make model-timing` runs it for the behavioural model (see Behavioural model).

## Results after extraction

These figures come from `make signoff` on commit f4c0b70, the sized design with its leakers, on the extracted netlist with its resistors and capacitors. The extraction holds 33.3 fF of wiring. `doc/datasheet.md` lists every row with the run where its worst value occurred.

| Row | Runs | Result | Specification |
|---|---|---|---|
| converts_0v35 | tt, ss, ff at VDDL 0.35 V | no wrong edge | 0 wrong edges |
| converts_0v35_mc | 40 mismatch samples at each of tt, ss, ff | no wrong edge | 0 wrong edges |
| converts_1v2 | tt, ss, ff at VDDL 1.2 V | no wrong edge | 0 wrong edges |
| delay_0v4 | tt, ss, ff at VDDL 0.4 V | 183.6 ns at ss | at most 500 ns |
| delay_0v4_mc | 40 mismatch samples at tt | 47.8 ns | at most 500 ns |
| energy_0v4 | tt, ss, ff at VDDL 0.4 V | 81.5 fJ at ff | at most 1000 fJ |
| energy_0v4_mc | 40 mismatch samples at tt | 80.7 fJ | at most 1000 fJ |
| static_current | tt, ss, ff at VDDL 0.35, 0.4 and 1.2 V | 2.54 nA at ff and 1.2 V | at most 10 nA |
| static_current_mc | 40 mismatch samples at tt, VDDL 0.4 V | 0.231 nA | at most 10 nA |
| ripple_spurious | tt, ss, ff at VDDL 0.35 V | no spurious output | 0 |
| ripple_spurious_mc | 40 mismatch samples at tt | no spurious output | 0 |
| ripple_rail_pct | tt, ss, ff at VDDL 0.35 V | 1.32 % at ss | at most 10 % |
| ripple_rail_pct_mc | 40 mismatch samples at tt | 1.21 % | at most 10 % |
| bounce_spurious | tt, ss, ff at VDDL 0.4 V | no spurious output | 0 |
| bounce_rail_pct | tt, ss, ff at VDDL 0.4 V | 0.0001 % at ff | at most 10 % |
| collapse_spurious | tt, ss, ff | no spurious output | 0 |
| collapse_spurious_mc | 40 mismatch samples at tt | no spurious output | 0 |
| area | bounding box | 134.7 um2 | at most 250 um2 |
| collapse_cold (project) | ss at -40 C | no spurious output | 0 |
| collapse_cold_mc (project) | 40 mismatch samples at ss and -40 C | no spurious output | 0 |
| converts_0v15_own (project) | tt, ss, ff at VDDL 0.15 V, 1 kHz | no wrong edge | 0 wrong edges |
| powerup_settle (project) | tt, ss, ff at VDDL 0.35 and 1.2 V | 0 ns, on the rails at the first sample | at most 2000 ns |
| converts_0v15 (stretch) | tt, ss, ff at VDDL 0.15 V, 1 kHz | no wrong edge | 0 wrong edges |
| energy_0v4_300fj (stretch) | tt, ss, ff at VDDL 0.4 V | 81.5 fJ at ff | at most 300 fJ |
| delay_0v3 (stretch) | tt, ss, ff at VDDL 0.3 V | 2610.6 ns at ss, missed | at most 100 ns |
| core_energy_0v4_tt (stretch) | tt at VDDL 0.4 V | 71.9 fJ | printed only |

The static current is highest at ff with VDDL at 1.2 V and the input low, where the gate current of MPI, MN3 and MN4 at VDDL adds to the leakage. The 0.3 V stretch delay is missed at ss and tt (331.1 ns). The sizer aims at the binding 500 ns at 0.4 V, and at 0.3 V the slow corner is near its minimum VDDL. The miss stands in `signoff/pending`. The held OUT stays within 1.4 % of its rail under the ripple, and bounce on VDDL moves it by well under a millivolt. At power-up both blocks are already on their rails at the first sample, when VDDH reaches 1.2 V.

The enable-short fault (`tests/faults/enr_short.patch`) joins ENR to VDDH in Metal1 across MPR. The enable MN2 then stays on, and with the input high MNR pulls against VDDH. The sign-off catches it on `static_current`, at 113 uA at ff and VDDL 1.2 V. The W/8 fault builds and signs off the block with the pair at one 0.15 um finger. `converts_0v35` still passes on it, so that entry is not caught, and `converts_0v15_own` fails at tt and ss, which catches the second entry (see Sized design).

### Predicted and simulated

`doc/datasheet.md` sets the predictions of `reports/predictions.csv` (`teal-shift size` on commit 7bccb04) beside the design points that `make datasheet-runs` simulated on commit f4c0b70, at every corner and at VDDL 0.35 V to 1.2 V. Over all its tables the ratio of predicted to simulated runs from 0.774 to 1.087. At VDDL 0.4 V the delay is now predicted at 0.84 to 0.91 of simulated and the energy at 0.86 to 0.88, where the design before the leakers read 1.02 to 1.05 and 0.89 to 0.95 (the datasheet of commit 6f83765 in the history of `doc/datasheet.md`). The shift is still inside the 1.33 band, and its cause was not found in this change. The static current stays within 1.033. The minimum VDDL at 100 kHz is predicted within 0.967 to 1.019 of simulated, 292.6 mV simulated at ss.

The benches integrate with gear at reltol 1e-6 and abstol 1e-15 (`[spice]` in `signoff/level_shifter.toml`). With ngspice's defaults a few mismatch runs in every hundred stopped on a step too small at INB or VR, and at reltol 1e-5 and abstol 1e-14 about 4 in 1000 still did, at VR as the latch flips on a falling edge. Draws of 1000 samples at tt, ss and ff ran every sample at the tighter tolerances, which `reports/mismatch_draws.md` records with the options that only moved the abort to other samples. The collapse bench alone sets gmin to 1e-15 S (see Held state and the leakers).

## Crossing study

The specification sets its rows at tt, ss and ff at 27 C and leaves the temperature range from -40 C to 85 C, the skewed corners and the spread of the passives to this study. `make crossing` runs each bench once on signoff's extraction at every point below, one ngspice run in a folder of its own under `build/crossing`, `JOBS` runs at a time. Each deck is a built bench with the corner, the temperature and the parameters swapped in and the extracted netlist included in place of the schematic's copy.

| Set | Corners | Benches | Conditions |
|---|---|---|---|
| Temperature | ss, sf and fs at -40 C, ff, sf and fs at 85 C | convert, transition, static, ripple, bounce, collapse | VDDL 0.35 V and 0.4 V |
| Temperature | the same | minimum | 100 kHz and 1 kHz |
| Passives | ss and ff at 27 C | every bench, as above | the extraction's R and C times 0.8 with 5 fF of wire, and times 1.2 with 20 fF |
| Rival | tt, ss and ff at 27 C | convert and rival_transition on `cross_coupled`, transition on the core | VDDL 0.35 V and 0.4 V |

For the passive corners the study writes a copy of the extracted netlist for each point with every resistor and capacitor scaled, so each end of R, C and the wire meets both ss and ff. The collapse bench holds VDDL at its parameter for 20 us before it falls, so its two VDDL points start the collapse from different levels, and both are run. The rival is extracted by signoff like the core (`make build/extracted/cross_coupled.spice`).

A figure is judged only where a row of the specification sets its limit, and elsewhere it is printed beside that row's limit as not judged. For example, the static current at -40 C and 85 C stands beside the 10 nA that the specification sets at 27 C only, and the delay at VDDL 0.35 V beside the 500 ns set at 0.4 V. The minimum VDDL is held against converts_0v35 at 100 kHz and the stretch row converts_0v15 at 1 kHz. A lost edge or state is listed wherever it happens, judged or not. A run that fails or prints no figure fails the whole study, so no cell of the table is ever blank.

The table is `reports/crossing.md`, from make crossing on commit b7b5935, whose 158 runs took 10.6 minutes five at a time. Every miss of a binding row is at ss and -40 C.

| Point | Bench | Figure | Limit | Row |
|---|---|---|---|---|
| ss, -40 C, VDDL 0.35 V | convert | 3 of 4 half-periods wrong | 0 | converts_0v35 |
| ss, -40 C, 100 kHz | minimum | 368.9 mV | 350 mV | converts_0v35 |
| ss, -40 C, VDDL 0.4 V | transition | delay 1078 ns | 500 ns | delay_0v4 |
| ss, -40 C, VDDL 0.35 V | transition | delay 6557 ns, an edge lost | not judged | |
| ss, -40 C, VDDL 0.35 V | bounce | spurious 1, OUT 100.2 % off its rail | not judged, set at 0.4 V | bounce_spurious |
| ss, -40 C, 1 kHz | minimum | 238.7 mV | 150 mV | converts_0v15 (stretch) |
| sf, -40 C, 1 kHz | minimum | 184.8 mV | 150 mV | converts_0v15 (stretch) |
| sf, 85 C, 1 kHz | minimum | 162.3 mV | 150 mV | converts_0v15 (stretch) |

At ss and -40 C the block is too slow rather than wrong. The rated driver, MPI and the input pair are all L 0.13 um devices, whose current at 0.35 V falls about twelve times from 27 C to -40 C at ss (`reports/device_currents.md`). So an edge takes longer than the 5 us half-period at 0.35 V, and the bounce bench, which judges OUT from 5 us after its edge, finds it still on the old rail. At 0.4 V every edge arrives, but the slower one takes 1078 ns against 141.1 ns at ss and 27 C. The cold conversion was expected by the review (finding R5), and the sizer found no design that converts there and meets every binding row (see Sized design). Each miss stands in `signoff/pending`.

Everything else holds. The collapse bench keeps both states at every point. Under ripple the held OUT stays within 0.9 % of its rail, and the energy at VDDL 0.4 V is at most 148.1 fJ, at ff and 85 C. The static current reaches 14.55 nA at ff and 85 C, which is above the 27 C limit but not judged, and 4.07 nA at fs and 85 C. The passive corners move the delay at ss and 0.4 V from 127.9 ns (R and C times 0.8, 5 fF) to 153.8 ns (times 1.2, 20 fF), and the minimum VDDL at ss and 100 kHz from 279.1 mV to 288.1 mV, and no figure misses at either end.

### The design with the leakers

The study also runs the collapse bench with 40 mismatch samples at each temperature corner, at VDDL 0.4 V with seeds 9001 to 9040, which no sign-off row uses. On commit f4c0b70 it stopped, since ngspice found no operating point for sample 19 at ss and -40 C. Every node read NaN there, with the bench's gmin and with the default alike, so `reports/crossing.md` is still the study of commit b7b5935. The other 397 runs finished, and their figures, read from their run folders, are these.

| Point | Bench | Figure | Limit | Row |
|---|---|---|---|---|
| ss, -40 C, VDDL 0.35 V | convert | 2 of 4 half-periods wrong | 0 | converts_0v35 |
| ss, -40 C, 100 kHz | minimum | 377.9 mV | 350 mV | converts_0v35 |
| ss, -40 C, VDDL 0.4 V | transition | delay 1480 ns | 500 ns | delay_0v4 |
| ss, -40 C, 1 kHz | minimum | 243.2 mV | 150 mV | converts_0v15_own |
| sf, -40 C, 1 kHz | minimum | 189.3 mV | 150 mV | converts_0v15_own |
| sf, 85 C, 1 kHz | minimum | 157.8 mV | 150 mV | converts_0v15_own |
| ss, -40 C, 40 samples | collapse | 39 hold, sample 19 does not run | every sample holds | collapse_spurious_mc |
| sf and fs at -40 C, ff, sf and fs at 85 C, 40 samples each | collapse | every sample holds | every sample holds | collapse_spurious_mc |

The cold rows are left to the next issue, which budgets the input edge and widens the search to several fingers. Each miss stands in `signoff/pending`.

## Behavioural model

`verilog/level_shifter.v` stands in for the block in a digital simulation. Each supply pin is a logic level that is 1 while the supply is there. After an edge on IN, OUT is unknown for as long as the block may still be moving, so a digital simulation can neither read the new level too early nor miss a pulse that the block passes.

| Condition | OUT |
|---|---|
| VDDH and VDDL on, IN moves | unknown from 1 ns after the edge, and IN from 1600 ns after the last edge. A pulse on IN shows as unknown, or as the pulse where it is longer than 1600 ns |
| VDDH off | unknown at once |
| VDDH back with VDDL on | IN after 1600 ns, inside the 2 us of `powerup_settle` |
| VDDL off | holds its state, as in the collapse bench, and an edge still in flight is dropped |
| VDDH back while VDDL is off | unknown until VDDL is back, then IN after 1600 ns |
| IN unknown with VDDL on | unknown from 1 ns |

The two ends of the window, the parameters `FASTEST` and `SLOWEST`, come from `make model-timing` on commit b66e31b (`reports/model_timing.md`). It ran the transition bench on the extracted block at tt, ss and ff at 27 C with VDDL at 0.35, 0.4, 0.6, 0.8 and 1.2 V, each point nominal and with 40 mismatch samples. The fastest edge was a rise at ff and 1.2 V, 1.054 ns, and the slowest a fall at ss and 0.35 V, 1217 ns. Forty samples reach only about 2.2 sigma, so each end is taken out to the 3 sigma point of a log-normal fit to the samples of each edge, 1.044 ns and 1515 ns, and rounded outwards. A design that keeps VDDL in a narrower range can set a narrower window from the report's table. At VDDL 0.6 V and up, for example, every run and every 3 sigma point lies between 1.04 ns and 6.52 ns.

The window does not cover the cold corner. At ss and -40 C the block takes 1480 ns at 0.4 V and loses edges at 0.35 V, and both stand in `signoff/pending`.

The testbench `verilog/tb_level_shifter.v` drives the input sequences of the convert and collapse benches and checks OUT at the same times, 1 ns before the end of each half-period and through the 1 ms without VDDL. It adds checks for an edge in flight, VDDH off, a 100 ns pulse and an unknown input. `make verilog-test` runs it in Icarus Verilog, and `make test` calls it. Three planted faults fail it, a model that inverts, one that does not hold and one whose OUT stays on the old level until the window closes.

`tests/test_verilog.py` also holds the model against every run of `make model-timing`, whose edges and pulses it keeps in `tests/cases`. The model must move OUT by the fastest edge, settle no sooner than the slowest, and show every pulse that the extracted block passed. The block passed pulses of 2 ns at IN at every corner from VDDL 0.8 V up, and a high pulse of 29 ns at tt and 0.4 V. The model as it was before the window, one inertial delay of 500 ns, fails both checks (`tests/faults/verilog_rated_delay.patch`).

## Datasheet

`doc/datasheet.md` sets each figure that the sizer predicted beside a simulation of the extracted block at the same design point, at tt, ss and ff at 27 C, ss at -40 C and ff at 85 C, each at VDDL 0.35, 0.4, 0.6, 0.8 and 1.2 V. The simulations are run by CACE from `cace/level_shifter.yaml`, which drives copies of our xschem testbenches with the corner, the temperature and VDDL as CACE's placeholders, on signoff's extraction (`make datasheet-runs`). Where CACE fails on a point, that point is run in batch ngspice and `reports/datasheet_runs.md` names it with its error. In the run on commit 6f83765 every point came through CACE. The datasheet also lists every row of the specification with its worst figure from a sign-off run, and plots the input inverter's transfer curves and gain, delay and energy against VDDL, and predicted against simulated.

Delay, energy, the static current and the minimum VDDL agree within the 1.33 band at every point where the block converts. The static current did not at commit 13688ec, at 0.11 to 0.40 of simulated at VDDL 1.2 V and down to 0.35 at ss, -40 C and 0.35 V. Its model now carries the gate current at VDDL and the settling after the edge (`doc/equations.md`, Static current), and its 25 points lie between 0.804 and 1.091 (datasheet from the sign-off of `.ci/run` on commit 6f83765). At ss and -40 C with VDDL 0.35 V the block loses edges, as the crossing study found, so that point gets no ratio.

## Layout

The nMOS devices sit in one row inside a closed p+ guard ring tied to VSS. The VDDH pMOS devices share one N-well tied to VDDH, and MPI has its own N-well tied to VDDL, because its body must be at VDDL. Pins and the inner nets ENR, ENF, Q, QB, VR and VF are labelled on metal in the top cell. The LEF in `lef/` is written from the layout and held equal to the rebuilt one at every sign-off. The floorplan and the router are described in `layout/README.md`.

Extraction gives resistors and capacitors only, so the substrate and the wells are held by our own check, `make layout-check`, which runs before every sign-off. It fails unless every nMOS active area lies inside a closed p+ ring on VSS, every N-well holds a tap on the supply of its pMOS sources, and no transistor lies further than 10 um from a tap that serves it. These are its figures from `.ci/run` on a clean clone of commit 9f29841.

| Cell | Ring or well | Supply | Holds | Farthest point from a tap |
|---|---|---|---|---|
| level_shifter | guard ring, 14.68 x 4.30 um | VSS | 8 nMOS areas, 14 transistors | 1.53 um |
| level_shifter | MPI's well | VDDL | 1 pMOS | 1.19 um |
| level_shifter | pMOS well | VDDH | 6 pMOS areas, 11 transistors | 0.93 um |
| cross_coupled | guard ring, 5.55 x 3.50 um | VSS | 3 nMOS areas, 4 transistors | 1.45 um |
| cross_coupled | MPI's well | VDDL | 1 pMOS | 1.19 um |
| cross_coupled | pMOS well | VDDH | 2 pMOS areas, 3 transistors | 0.93 um |

Every transistor lies within 1.6 um of its tap, far inside the 10 um. The guard-ring fault (`tests/faults/guard_ring_removed.patch`) leaves out the ring's p+ active, pSD and contacts, and the sign-off's fault run sees the layout check fail on it.

## The rival and the energy saving

The rival `cross_coupled` is laid out by the same script from `design/cross_coupled.sizes.toml`, with the same ring and wells, and is signed off for DRC, LVS and its LEF like the core. It is 8.72 um by 6.40 um, or 55.8 um2, against the core's 134.7 um2. The `rival_transition` bench is the transition bench with the rival in place of the core, and a test holds the two decks equal apart from the cell.

The specification compares the two at tt and VDDL 0.4 V only. These figures are of the design before the leakers. They come from `signoff sim` of the transition and rival_transition benches at VDDL 0.4 V on commit 9f29841, on the extracted netlists of both cells.

| Corner | Core delay (ns) | Rival delay (ns) | Core energy (fJ) | Rival energy (fJ) |
|---|---|---|---|---|
| tt | 29.0 | 21.7 | 62.8 | 98.7 |
| ss | 142.6 | 1386.2 | 62.7 | 5488.5 |
| ff | 9.5 | 6.8 | 73.2 | 67.0 |

The goal `energy_saving_pct` is 16.8 %, from 71.9 fJ for the core against 86.4 fJ for the rival at tt and VDDL 0.4 V (the datasheet's sign-off, `make signoff` on commit f4c0b70). At tt the rival is faster, since its 1.2/0.5 um pull-downs act on the latch directly, but each edge is a fight that the pull-downs win only 1.2 times over, and the contention current costs energy. At ss the slow nMOS at VDDL barely out-pull the pMOS, so in the table the fight lasts 1.4 us on the falling edge and costs 5.5 pJ, while the core's amplifiers keep that corner at 182.7 ns and 72.0 fJ. At ff the rival's fight is short and it draws a little less than the core. The crossing study of the design before the leakers (make crossing on commit b7b5935) compares the two at ss and ff as well, where at VDDL 0.4 V the core saves 98.9 % at ss (62.8 fJ against 5496 fJ) and draws 9.2 % more than the rival at ff (73.5 fJ against 67.3 fJ).
