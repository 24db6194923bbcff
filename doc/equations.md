# Equations

`teal_shift.equations` predicts the delay, the energy per transition, the static current and the minimum VDDL of a sizing of `level_shifter`, from the device cards (`doc/devices.md`) and the wiring of each net. The sizer uses it to choose sizes, and the report puts every prediction beside the ngspice run it is held against (`reports/predictions.md`, written by `make predictions`).

## Node capacitance

The capacitance of a net is the sum of three parts. The devices on the net add their intrinsic gate capacitance, overlaps and drain or source junctions from the card, each at the middle of the net's swing. The wiring adds its capacitance from the last extraction of the same layout (`signoff extract`), or, before a layout exists, an estimate from the wire lengths that the layout script writes beside the GDS. On the first cut the wiring is about 25 fF in all (signoff's figure `level_shifter.wiring_fF`), and it doubles the delay and the energy against the schematic (review finding B5), so predictions are only compared with the extracted block.

An overlap between two nets counts twice where the other net moves the opposite way at the same time, as Miller capacitance. IN and INB, QB and OUT are such pairs. Where two nets are integrated together, their coupling (overlaps and extracted wiring between them) enters the nodal capacitance matrix instead.

## Delay

The delay is taken from IN at VDDL/2 to OUT at VDDH/2 for each edge, as the transition bench measures it. The edge is followed stage by stage, and each stage is a small set of node equations C dV/dt = I, integrated in time with the card's all-region currents.

| Stage | Nodes | What drives them |
|---|---|---|
| Input edge | IN | The rated driver, one sg13g2_inv_1 on VDDL, into the block's input |
| Input inverter | INB | MNI and MPI, with IN from the stage before |
| Reset path | VF on a rise, VR on a fall | MN6 (MN3) discharges the other amplifier's output from where its own edge left it |
| Amplifier and latch | A1, XR, VR, Q, QB on a rise, A2, XF, VF, Q, QB on a fall | The input device pulls A and X down from their leakage bias, the diode mirrors the current, the mirror device charges its output against the reset device, and the latch flips |
| Output | OUT | MNO and MPO into one sg13g2_inv_1 and 10 fF of wire |

The amplifier follows equations 3.1 to 3.7 of "Study on Low-Voltage CMOS Integrated Circuit Technology for IoT Edge Node Devices", section 3.3.4. With a constant input current, no reset device and no latch, the stage reduces to equation 3.5: the mirror's output current lags the input current with the time constant Cp1/gmp1 of equation 3.2, and VR integrates it on Cp2. The stage adds what the thesis leaves out and what the review found to matter (finding R3). Cp1 and Cp2 hold the gate capacitance of the mirror and of MN8 and MP8. XR and A1 start from their leakage bias, about 1 V, and swing down on the input current before the mirror conducts. MN3 fights VR until INB has fallen.

The latch is integrated together with the amplifier. Near its threshold the falling latch node pulls the amplifier output back through their coupling (the overlaps of MN8 and MP8 and the wiring between VR and QB), so VR stalls while QB falls slowly against MP7 and MP8. Where the amplifier is slow this stall is a large part of the delay, and the current that flows through the latch meanwhile is most of the energy.

On a rise OUT follows QB as soon as MN8 wins. On a fall QB can only rise through MP8 once MN3 has reset VR, so the later of the amplifier path and the reset path sets the latch, as the architecture asks.

Each edge reports the time of INB at VDDL/2, of the amplifier output at VDDH/4 (below the latch threshold, so the amplifier's share), of the reset path at a tenth of VDDH, of QB at VDDH/2 and of OUT at VDDH/2.

### Mismatch derate

With the derate, every current that VDDL drives in the direction of the edge is multiplied by exp(-2.5 sigma_Vth / (n VT)). sigma_Vth is read from the kit's matching data as the threshold coefficient over the square root of the device's gate area. For the 0.6/0.13 input pair the nMOS coefficient of 3.9 mV um gives 14.0 mV, and at ss and 27 C, with n of 1.28 and VT of 25.9 mV, the derate is exp(-2.5 x 14.0 / (1.28 x 25.9)), or 0.35. The sizer holds the derated delay at ss and VDDL 0.4 V to two thirds of the budget.

## Energy

The energy per transition is what the block and its load inverter draw from VDDH and VDDL over the half period after an input edge. It is summed along the waves of the delay model.

| Term | Charge |
|---|---|
| Amplifier | Diode and mirror currents until the latch has flipped |
| Latch | The pull-up currents of both latch nodes over the same time, which hold the charge of the node that rises and the contention while the other is pulled down |
| Switched | The enable that rises, the diode back to its settled level, the other amplifier's tail up to its leakage bias, and OUT with its load on a rise |
| Through | Output inverter and load inverter while their inputs move |
| Leakage | The settled static current over the rest of the half period |
| VDDL | The input inverter's through current, and the charge of INB on a fall |

At ss the latch term is most of the energy, because the slow amplifier output keeps MP7 and MP8 (MP5 and MP6) on while MN8 (MN7) pulls down. This is review finding R9: energy is worst at ss, not at the leakiest corner, so it is evaluated at every corner.

## Static current

The static current is what the block draws from VDDH and VDDL in each held state, as the static bench measures it. The bench holds IN low from the operating point and reads the last 5 us of 20 us, then raises IN once and reads the same window of the high state. The low state has settled, and the high state has not.

In a settled state one amplifier is disabled and the other has its input device off. The enabled one's diode carries the input device's leakage, which its mirror copies into the output that its reset holds at 0 V. The disabled one's diode carries its enable's leakage, and its mirror's current meets the reset's on the floating output. The latch, the enable inverters and the output inverter each leak through their off device at VDDH, and MP5 and MP6 (MP7 and MP8) leak in series. The input inverter leaks through its off device at VDDL. Each device is taken at its own Vds, so DIBL enters through the card.

Gate current flows wherever a device is on, at the card's gate current for its Vgs (`doc/devices.md`). Six devices of the latch, the enable inverters and the output inverter have VDDH across their oxide in each state, and so does the rated load's nMOS while OUT is high. With IN low, MPI holds INB at VDDL for the gates of MN3 and MN4 and passes its own gate current to IN, and the VDDL pin carries all three. With IN high the gates at VDDL are on IN, and the driver carries their current, not the block. At VDDL 1.2 V these three devices carry most of the block's current. For example, MN3 of the sized design (1.2/1 um) passes 0.61 nA at tt by its card, 507 pA/um2 at 1.2 V, and the VDDL pin of the extracted block draws 0.71 nA with IN low (`reports/leakage.md`).

After the rising edge the high state is still settling 15 us later, and the bench sees it. The model integrates the nodes that move, each from where the edge left it, and averages the VDDH current over the bench's window. There are three groups.

| Group | Nodes | Start | What moves them |
|---|---|---|---|
| Newly enabled amplifier | A2, XF | A2 at 0 V, where MN4 held it, and XF at its level while disabled | The enable joins A2 to XF, and MP3 charges both up to the leakage bias while MP4 copies its current into VF |
| Newly disabled amplifier | XR, VR | Where the edge left them | MP1 climbs back towards VDDH, and MP2 goes on charging the floating VR against MN3 |
| Pull-up stack of QB | P7 | VDDH, where MP7 held it while Q was low | P7 falls through MP8 into QB as VR decays, against the leakage of MP7 |

A node that moves also draws or returns charge through its capacitance to the nets that VDDH holds still, which are VDDH itself, the N-well under every pMOS, and Q, ENF and OUT through the devices that are on. The model counts that capacitance from the cards (the intrinsic gate capacitance of a pMOS gated by the node, the junctions in the well, the overlaps to held terminals) and from the extracted wiring between the node and each held net. The VDDH current is then the conduction from VDDH less that displacement. It matters in both directions. At ss, -40 C and VDDL 0.6 V, XF and XR are still rising in the window, and charge comes back to VDDH. MPF alone returns 1.4 pA of the pin's 18.9 pA, as XF pulls ENF up through their coupling and MPF passes it back. At tt, P7 and VR fall, and P7's charge is drawn from VDDH through its junctions in the well while MP8 passes it into QB (`reports/leakage.md`).

The rising edge is the delay model's first edge from the settled low state, with the rise amplifier at its leakage bias and VF floating at its settled level. The window is counted from the edge's delay, when the enables switch, which matters at ss and -40 C, where a slow edge at 0.35 V leaves less time to settle.

### How the static model was found

`make leakage` runs the static bench on a copy of the extracted block with a 0 V source on every transistor terminal at VDDH or VDDL, at ss and ff at 27 C with VDDL 0.35 V and 1.2 V, at tt with 0.6 V and 1.2 V, and at ss and -40 C with 0.6 V. It reports what each device draws from each supply in each state, PSP's gate current of every device, and the equations' figure for each supply and state (`reports/leakage.md`). There every figure lies within 1.21 of its pin but one, the VDDL pin with IN high at ss and -40 C, under 0.01 pA, which the card's floor of MPI puts 7.7 times high, against a block current of 18.9 pA. The model of commit 13688ec left out three paths, which that breakdown and the datasheet's design points show.

| Path | Where it shows | Points of the datasheet | Before | Now |
|---|---|---|---|---|
| Gate current of MN3, MN4 and MPI at VDDL | VDDL pin, IN low | VDDL 1.2 V, every corner | 0.113 to 0.404 | 1.008 to 1.013 |
| Settling of the newly enabled amplifier, and displacement to VDDH | VDDH pin, IN high | ss27, 0.35 V to 0.8 V | 0.630 to 0.666 | 1.058 to 1.070 |
| The same | The same | ss-40, 0.35 V to 0.8 V | 0.352 to 0.693 | 0.804 to 1.091 |
| P7 falling through MP8 as the floating VR decays, and the gate current at VDDL | VDDH pin, IN high, and VDDL pin, IN low | tt27, 0.35 V to 0.8 V | 0.678 to 0.929 | 1.019 to 1.050 |

Each figure is predicted over simulated for the larger held state, as the datasheet's static table gives it. Before is `doc/datasheet.md` of commit 13688ec, and now is the datasheet built from the sign-off of `.ci/run` on a clean clone of commit 6f83765, with the prediction of `teal-shift size` and the simulation of `make datasheet-runs` on the same commit. The block is unchanged, and the simulated figures repeat those of commit 729e430. Over all 25 points the prediction now lies between 0.804 and 1.091 of simulated, inside the band of 1.33.

## Held state without VDDL

When VDDL collapses, IN and INB fall to 0 V and both resets lose their drive. One amplifier is still enabled, the rise amplifier while OUT is held low and the fall amplifier while it is held high, and its output must stay low, or it turns on MN8 (MN7) and flips the latch. The model solves that state at DC with IN and INB at 0 V and the output held at 0.2 V (`teal_shift/equations/hold.py`), and weighs what flows into the output against what flows out. Take OUT held low.

| Current | Direction | Device and bias |
|---|---|---|
| Mirrored | into VR | MP2 at the diode level of the rise amplifier's leakage bias, where MN1 at zero gate voltage, MN2 and MP1 carry one current, and at Vds of VDDH less 0.2 V |
| Gate | into VR | MP8, on with P7 and QB at VDDH, at the card's gate current for VDDH less 0.2 V |
| Reset | out of VR | MN3 at zero gate voltage and Vds 0.2 V |
| Leaker | out of VR | MN11, gate on VSS, at Vds 0.2 V |

With OUT held high the same holds for VF, with MP4, MP6, MN6 and MN12. The ratio of outflow to inflow is derated for mismatch. Each device's weak-inversion current spreads as exp(dVth / (n VT)), with the kit's threshold spread for its area and the card's slope factor. The mirrored current carries the spread of MP1, MP2 and the input device, the outflow that of the reset and the leaker, each weighted by its share, and the two are added in quadrature. The derated ratio is the ratio times exp(-2.5 sigma), the 2.5 standard deviations of the delay derate.

Two currents are left out. MN8 (MN7) leaks from its drain at VDDH into its gate on the output. The cards give no such term, and in ngspice it is 11 fA of the 185 fA into VR at ss and -40 C. INB is taken at 0 V, but with nothing driving it, it settles near 40 mV at ss and -40 C with OUT high, from the drain leakage of MN4 into its gate, and the fall amplifier's mirrored current then runs about 1.36 times higher. The margin of 1.33 that the sizer keeps on the derated ratio has to cover both (`doc/design.md`).

`tests/test_hold.py` holds every current against a DC run of ngspice at ss and -40 C and at ff and 85 C within 1.33, on the committed netlist.

## Minimum VDDL

The minimum VDDL is the lowest VDDL at which both edges convert within half a period, from the drive edge until OUT is within a tenth of VDDH of its new rail, as the convert bench judges them, and the input inverter's gain (equation 4.5 with DIBL) stays above one. It is found by regula falsi on the log of the conversion time, which falls almost linearly with VDDL in weak inversion, with a fixed number of steps.

## Integration

Each stage is integrated by scipy's LSODA through `solve_ivp`, to a relative tolerance of 1e-3 and an absolute one of 10 uV. The nodal capacitance matrix is inverted once per stage with numpy. Every stage starts with a step of 1 ps, because a stiff solver left to choose its own first step probes 1 us ahead, where the card is asked for nodes at tens of volts (review finding B12). A stage ends at an event function, the level that the stage table's node has to reach, or at the end of its period. INB also waits until IN has settled, so that the energy sums cover the whole input edge. The solver places an event to within rounding, and a node that ends a hair short of its level is put on it, since the next stage compares against that level.

The solver's dense output is sampled so that no node moves by more than 4 mV between two samples. Later stages read their gate waves from those samples by linear interpolation, and the energy sums run over them by the trapezoid rule. A stage that has not reached its event after 20,000 evaluations of its currents fails with a message that names it, and so does one whose currents are not finite.

The inversion charge of every card call has its closed form (`doc/devices.md`), and each device of the block keeps its card entry, so a call of the current costs a few microseconds. The idle bias of an amplifier and the settled levels of the static current are found by scipy's brentq.

## Inverter transfer and gain

Equation 4.3 of the thesis, solved for Vout by bisection, gives the transfer curve of an inverter in weak inversion, and equations 4.4 and 4.5 its gain and maximum gain. The two device types have different slope factors in the cards, so the thesis's eta is their harmonic mean, which leaves the equations unchanged when the two are equal. DIBL enters as the card's threshold shift with Vds, which adds the two DIBL coefficients over n to the gain's denominator. Without it, equation 4.5 gives the block's input inverter a gain of several hundred at ss and 0.35 V, an order of magnitude above ngspice's, which `tests/test_inverter_equations.py` holds.

## Rival

The rival `cross_coupled` flips only if its nMOS pull-down with the gate at VDDL out-pulls the cross-coupled pMOS at full gate drive. `teal_shift.equations.rival` gives the ratio of the two currents at VDDH/2 and the node voltage at which they balance, at every corner, and picks the weakest.

## Worst corner

`teal-shift predict` evaluates every figure at every card corner and names the worst, where a larger value is worse for every figure. `reports/predictions.md` holds that table for the first cut.

## How the predictions are held

Each kind of prediction is compared with ngspice at one point where the current's log-slope is straight, and held within a factor of 1.33, below the specification's 1.5, so that a factor of 2 either way leaves the band. Voltages are compared through the current or time they imply, and also within n VT ln 1.5 as voltages.

| Kind | Comparison point | Reference |
|---|---|---|
| Transfer curve, switching point | MNI/MPI and an inverter at the output inverter's sizes, ss, 27 C, VDD 0.35 V | DC sweep |
| Gain, maximum gain | Same | Slope of the DC sweep |
| Delay, energy | Extracted first cut, ss, 27 C, VDDL 0.4 V | Transient with the rated driver and load |
| Delay, second point | The first cut with the input pair at 0.15/0.13, laid out and extracted the same way, ss, 27 C, VDDL 0.4 V | Same |
| Static current | Extracted first cut, tt, 27 C, VDDL 0.4 V | Held low from the operating point, then high |
| Static current of the VDDL pin with IN low, most of it gate current | Extracted first cut, tt, 27 C, VDDL 1.2 V | The same bench |
| Minimum VDDL | Extracted first cut, ss, 27 C | Bisection with the convert bench |
| Mismatch derate | Single devices at tt and ss | Monte Carlo of the kit's mismatch models |
| Wiring estimate | First cut | Its extraction |
| Rival | nMOS 9.6/0.13 in 8 fingers against pMOS 0.15/1, tt | DC sweep of VDDL |

The second delay point exists because on the first cut the input pair's term is only about 28 % of the fall at ss and 0.35 V, so a factor of 2 in that term alone would move the prediction by 1.28 and stay inside the band (review finding B9). There the pair sets the delay, and the amplifier term alone gets its own patches.

The predictions are also held against their own equations integrated to convergence (review finding B13). Until commit 47a79a3 the stages were integrated by backward Euler at 4 mV a step. `reports/converged.md` keeps that integration with its step halved until no figure at a comparison point moved by more than 0.1 %, which took a step of 0.03125 mV, with the command and commit that made it. Against it the 4 mV step was off by up to 2.0 %, in the narrow pair's fall energy, and by 1.8 % in the first cut's static current after a rise at ss. The equation tests hold every figure at the comparison points within 2 % of the converged figures, and `make predictions` adds the moves to `reports/predictions.md`. The reference's static rows are of the static model of commit 47a79a3, before the settling after the edge and the gate current at VDDL, so they no longer stand for these equations. The static figures at the same three points are held instead against their own integration with tolerances a hundred times tighter and samples every 0.25 mV, within the same 2 %.

For each kind, two patches under `tests/faults/` scale the model by 2 and by 0.5. The tests apply each to a copy of the package, and the same comparison must then fail. A comparison that does not reach 1.33 stays in its test as a listed miss with the factor reached, and `reports/predictions.md` shows it.
