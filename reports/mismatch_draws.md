# Mismatch draws on the extracted block

Every sign-off samples mismatch with the same 40 seeds. These larger draws, run outside CI with `make montecarlo` or `signoff sim`, show whether a sample can stop the simulator rather than the circuit. All ran on the extracted block of commit f7bba6c, whose sizes and layout are unchanged since.

## The abort

With the simulator options of commit f7bba6c (gear, maxord 2, reltol 1e-5, abstol 1e-14, trtol 1), a draw of 1000 samples at ss stopped in 4 of them.

    signoff sim signoff/level_shifter.toml convert --corner ss --samples 1000 --seed 424242

Samples 242420052, 242420756, 242420774 and 242420973 of `converts_0v35_mc` ended with "Timestep too small" about 1.05 us after a falling input edge. At that moment Q has fallen to about 0.7 V, QB starts to rise through MP7 and MP8, and VR sits within a millivolt of 0 V, held only by MN3 at a gate drive of VDDL. At that time point the step was cut from about 1.5 ns to 6.25e-21 s without a solution. The node named in the message, whose voltage failed Newton's convergence test, is the first node of the extracted block, VR at the drain of MP2. A deck that the run folder holds aborts the same way when it is run again, so the event is repeatable and not a matter of the machine.

The abort is sensitive to anything that changes the sequence of time points. Every change in the table below the first row let sample 242420052 finish, and the next four rows then aborted on other samples of the same draw. Some draws were stopped once they had shown an abort or had run long enough to compare.

| Options changed from those of commit f7bba6c | Samples run | Samples that aborted |
|---|---|---|
| none | 1000 | 242420052, 242420756, 242420774, 242420973 |
| pivrel=0.1 (stricter pivots in the sparse solver) | 1000 | 242420511, 242420606, 242420910 |
| vntol=1e-5 (ten times the absolute voltage tolerance) | 1000 | 242420112, 242420221 |
| gmin=1e-15 rshunt=1e15 | 685, then stopped | 242420229 |
| method=trap | 651, then stopped | 242420537, 242420641 |
| maxord=1 (backward Euler) | 847, then stopped | none |
| reltol=1e-6 abstol=1e-15 | 1000 | none |

Run on their own, the decks of the four samples also finished with pivrel=0.1, with vntol=1e-5, with rshunt=1e15 and with trap. Scaling every extracted resistor by 0.1 or by 100 let each run finish, and so did a 1 aF capacitor on MP2's drain (on those four and the three of the pivrel draw). Dropping the `.meas` lines from the deck of sample 242420052 did too. So a single sample that finishes after a change says nothing, and only a whole draw does. What fails inside the Newton iteration was not traced further, since ngspice prints no detail of its iterations and its source is not on this machine. The rshunt and gmin pair is also no fix in kind. The kit's PSP model sets its own gmin of 1e-15 S inside the device and does not read ngspice's, and a shunt of 1e20 ohm, which carries 0.012 aA at 1.2 V, rescued the same four samples as 1e15 ohm did.

The two options that ran every sample they reached are the tighter tolerances and backward Euler. In the same two draws side by side, a run took 8.7 s on average with backward Euler and 4.9 s with the tighter tolerances, so the tolerances were chosen.

## Draws with reltol 1e-6 and abstol 1e-15

The configuration now holds `method=gear maxord=2 reltol=1e-6 abstol=1e-15 trtol=1`. Every sample of every draw ran and met its row.

| Corner | Seed | Bench | Samples | Ran | Row met by all | Command |
|---|---|---|---|---|---|---|
| ss | 424242 | convert | 1000 | 1000 | `converts_0v35_mc` | `signoff sim signoff/level_shifter.toml convert --corner ss --samples 1000 --seed 424242` |
| tt | 515151 | convert | 1000 | 1000 | `converts_0v35_mc` | `make montecarlo SAMPLES=1000 SEED=515151 CORNERS=tt` |
| tt | 515151 | collapse | 1000 | 1000 | `collapse_spurious_mc` | the same run |
| ff | 616161 | convert | 1000 | 1000 | `converts_0v35_mc` | `make montecarlo SAMPLES=1000 SEED=616161 CORNERS=ff` |
| ff | 616161 | collapse | 1000 | 1000 | `collapse_spurious_mc` | the same run |
| ss | 737373 | convert | 1000 | 1000 | `converts_0v35_mc` | `make montecarlo SAMPLES=1000 SEED=737373 CORNERS=ss` |
| ss | 737373 | collapse | 1000 | 1000 | `collapse_spurious_mc` | the same run |

At the old options, and at the four other options that moved the abort, the aborts came at ss at 1.5 to 4 in 1000. Had the tighter tolerances left a rate of 3 in 1000, two clean draws of 1000 at ss would come about once in 400 times.

## Figures against a finer run

Tighter tolerances must not move the figures, and a fix that read the energy 20 % low (review finding B3) would be worse than the abort. `tests/test_tolerances.py` runs the convert bench at ss and VDDL 0.4 V on the extracted block with the sign-off's options, and again with a maximum step of 0.5 ns, and holds the second period's delays and energies within 1 %. The energy is that of the block, its load inverter and its driver, drawn from both supplies. The figures below come from those two decks and from the same deck at the old options and at ngspice's defaults, each run once.

| Figure | reltol 1e-6, abstol 1e-15 (sign-off) | The same with a 0.5 ns step | reltol 1e-5, abstol 1e-14 (old) | ngspice defaults |
|---|---|---|---|---|
| Rise delay, IN at VDDL/2 to OUT at VDDH/2 (ns) | 120.96 | 120.97 | 120.88 | 120.35 |
| Fall delay (ns) | 188.98 | 189.07 | 188.92 | 191.58 |
| Energy of the rising half-period (fJ) | 85.49 | 85.45 | 85.52 | 73.22 |
| Energy of the falling half-period (fJ) | 55.88 | 55.86 | 55.92 | 65.49 |

The sign-off's options stay within 0.05 % of the finer run, and the old ones within 0.1 %. The defaults read the energy 14 % low on the rise and 17 % high on the fall. The fall delay and the larger energy agree with the 190 ns and 84 fJ that the design review simulated on the same extracted block.

With seven single-thread runs side by side on eight cores, the convert deck at ss and VDDL 0.35 V took 4.5 s at the sign-off's options and 3.6 s at the old ones, and the 0.5 ns reference at 0.4 V took 35 s. Across the draws above, a convert run averaged 5.6 s at tt and 5.2 s at ff with eight runs on eight cores.
