Design review findings
======================

The plan of the block went through one review before any design work, which hunted three kinds of failure: ordinary operation, limits and mode changes, and budgets. A second review read the plan and the specification for further cases. Rows B16, B17 and B20 come from the review of the temperature range after the first sized design. Rows F1 to F4 were found later, on a fresh machine, in the datasheet's design points, by turning the sizer's picks round on a copy and in the behavioural model. This table holds each finding, how the design answers it, and the test or run that covers it. A state of *planned* means that the covering test does not exist yet, and the item stands in ``signoff/pending`` or in a later issue.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Shrinking the input pair to W/8 slows only the amplifier part, so conversion at 0.35 V still fits in half a period and the fault is caught only by chance.
     - serious
     - The sizer keeps the pair in a form whose eighth can be drawn, holds the derated delay at ss and VDDL 0.4 V to two thirds of the budget, and predicts the W/8 conversion time of every candidate. Among the designs no worse than its optimum in any figure it prefers one that catches W/8 by 1.3 half-periods (B6). The fault targets the three-run row ``converts_0v35``.
     - ``tests/test_sizer.py``: the catch just either side of 1.3 half-periods, a catching design refused when any one figure is worse and taken when none is, in both orders, and the W/8 pair of the sized block laid out, extracted and held against ngspice at ss and 0.35 V. The ``[[fault]]`` ``input_pair_w8`` runs in every sign-off. The sized block is not caught (a conversion time of 2333 ns predicted against 6500 ns, with delays of 2022 and 1856 ns predicted and 2008 and 2038 ns simulated, ``reports/sizing.md`` and ``tests/test_sizer.py`` on commit f4c0b70), which stands in ``signoff/pending`` as a listed miss. The same fault is caught at 0.15 V and 1 kHz (B20).
   * - R2
     - With VDDL collapsed and the output held low, the mirrored leakage of MN1 charges VR past the threshold of MN8 and flips the output.
     - serious
     - The reset and a leaker with its gate on VSS (MN11 on VR, MN12 on VF) must carry away every current into the held output with VDDL absent, the mirrored leakage and the gate current of MP8 (MP6), by 1.33 with the mismatch derate, at every corner of the sizer from ss and -40 C to ff and 85 C (B17). The collapse bench judges it in rows at 27 C and at ss and -40 C, each nominal and with 40 samples.
     - The rows ``collapse_spurious``, ``collapse_spurious_mc``, ``collapse_cold`` and ``collapse_cold_mc`` of every sign-off run, and the rows of B17.
   * - R3
     - Device cards without gate capacitance, and a delay model without the large-signal start of XR and A1, make the amplifier look 1.5 to 5.6 times faster than it is.
     - serious
     - Cards carry gate capacitance per area at bias, and the delay model integrates the swing of XR and A1 from leakage bias.
     - The cards' half (``data/devices``, ``doc/devices.md``): gate capacitance per area at bias, held against the kit's oxide thickness in ``tests/test_devices.py``. The equations' half (``doc/equations.md``): the delay of both edges on the extracted first cut at ss and VDDL 0.4 V, and on the narrow-pair variant, within 1.33 of ngspice in ``tests/test_equations.py``, with the patches ``delay_doubled``, ``delay_halved``, ``amplifier_doubled`` and ``amplifier_halved``. XR and A1 start from where their diode has climbed back to in a period, not from their leakage bias, which the comparison showed to matter.
   * - R4
     - One subthreshold exponential, used above threshold and at zero gate voltage, is off by a factor of 2 to 2.6 in leakage and meaningless at 1.2 V.
     - serious
     - An all-region current model per card, with DIBL, whose weak-inversion limit is equation 3.1 of the thesis.
     - ``tests/test_devices.py``: every card of tt and ss at 27 C against ngspice at Vgs of 0, 0.35 V and 1.2 V and Vds of 50 mV and 1.2 V, at every length and finger width, within 1.33 (worst 1.16), with scaled currents that must fail. ``tests/test_cards.py`` holds the model's weak-inversion limit, DIBL and strong inversion against hand calculation.
   * - R5
     - The delay is set by the input edge, INB and the resets, which the sizer does not size, and at ss and -40 C conversion at 0.35 V does not fit in half a period.
     - serious
     - Input edge and reset path become model terms, MNI/MPI and MN3/MN6 sizer variables, VDDL-driven currents carry a mismatch derate, and the crossing study runs ss at -40 C.
     - The delay comparison in ``tests/test_equations.py`` takes the rated driver, MNI/MPI, both resets and the latch as stages of its own, and the mismatch derate is read from the kit's matching data (``tests/test_mismatch.py``, against a Monte Carlo of single devices). The crossing study (``reports/crossing.md``, ``make crossing`` on commit b7b5935) runs every bench at ss, sf and fs at -40 C and ff, sf and fs at 85 C. The sized block misses at ss and -40 C only, with three of four half-periods wrong at 0.35 V, a lowest converting VDDL of 368.9 mV at 100 kHz and a delay of 1078 ns at 0.4 V, which stand in ``signoff/pending`` for the sizer.
   * - R6
     - A factor-of-2 patch applied one way need not leave a band of 1.5, and voltage predictions barely move under it.
     - serious
     - Two patches per prediction (2 and 0.5), each kind held within 1.33, and voltages compared through the current or time they imply.
     - Two patches for each kind of prediction under ``tests/faults/`` (transfer, gain, delay, amplifier, energy, static current, minimum VDDL, mismatch, wiring, rival), each applied to a copy of the package by its test, and each comparison then fails. Every kind is held within 1.33 at its point (``reports/predictions.md``). The switching point and the minimum VDDL are compared through the current ratio and the conversion time they imply, and also within n VT ln 1.5 as voltages.
   * - R7
     - Faults that re-run the 120-run mismatch row, and a fixed transient step, break the CI budget.
     - serious
     - The MN8-open fault fails the three-run ``converts_1v2``, the W/8 fault the three-run ``converts_0v35``, and every transient step follows ``{period}``.
     - ``reports/signoff_times.md``, with the time of each bench run and of the whole sign-off. On two cores the sign-off took 383 s, its two faults 15 s of it, and the whole of ``.ci/run`` 7 min 15 s (commit 6e6d325).
   * - R8
     - Benches judged over the whole held state count the intended output edge, and crossing-based measurements fail to trigger on a good block.
     - serious
     - Figures come from MAX, MIN, FIND ... AT and parameter measures over fixed windows, and a held state is judged over its settled tail.
     - ``tests/test_convert_bench.py`` and ``tests/test_collapse_bench.py``, on a stand-in that holds and ones that miss by just past 10 % or half the swing. The transition bench takes its delay from integrals of smooth mid-swing indicators over each half-period, and an edge still unfollowed at its end reads half a period more, so a lost edge gives a number past the half-period and never a missing figure (``tests/test_transition_bench.py``, on stand-ins that stick, invert or take 6 us). The static bench averages over the last 5 us of each 20 us state, and the minimum bench bisects with FIND ... AT only. The ripple bench judges two blocks held from the operating point with no input edge, and the bounce bench each state from 5 us after its edge, with ``rail_pct`` against the instantaneous VDDH (``tests/test_ripple_bench.py`` and ``tests/test_bounce_bench.py``, on stand-ins on their rails, just either side of 10 % off them in either block, and turning once). The power-up bench samples OUT on a fixed grid (``tests/test_powerup_bench.py``).
   * - R9
     - Energy is judged at the leakiest corner, while contention makes ss the worst, and the cold crossing can miss 1 pJ.
     - minor at 27 C
     - Energy is evaluated at every corner through the worst-case helpers, and MN3/MN6 are sized for energy as well as delay.
     - The energy comparison of both edges at ss and VDDL 0.4 V in ``tests/test_equations.py``, with ``energy_doubled`` and ``energy_halved``, and ``teal-shift predict`` at every corner (``reports/predictions.md``). The latch's contention is most of the energy at ss, because the slow amplifier output keeps the pull-up on while the pull-down works. The transition bench measures the larger half-period energy at tt, ss and ff and on 40 mismatch samples in every sign-off, where ff, not ss, gives the most on the sized block (73.2 fJ against 62.7 fJ at ss, in the sign-off of ``.ci/run`` on commit 78cb311). The crossing study runs the transition bench at ss, sf and fs at -40 C, ff, sf and fs at 85 C and both ends of the passives, where the most energy at VDDL 0.4 V is 148.1 fJ at ff and 85 C and 89.0 fJ at ss and -40 C (``reports/crossing.md``, ``make crossing`` on commit b7b5935).
   * - B1
     - Bench review: the ripple window opened 1 us after an input edge, while the specification allows 5 us to convert at 0.35 V, so a block converting legally but slowly read ``spurious`` 1 and ``rail_pct`` about 100 %.
     - serious
     - The ripple bench holds one block low and one high from the operating point with no input edge, checks that each starts on its rail, and judges the tail from 0.5 us to 2 us. The bounce bench opens each window 5 us after its edge.
     - ``tests/test_ripple_bench.py``: a block that starts inverted, one that turns once in the tail, and outputs just either side of 10 % off the moving rail, in the low and in the high block. The ripple rows in every sign-off run.
   * - B2
     - Bench review: a 6 us ripple run at a 0.1 ns step cost about 105 s alone, and the 43 ripple runs of a sign-off would have put CI at 44 to 63 minutes on two cores.
     - serious
     - The step follows the ripple period, at most 5 ns, and the run is 2 us long, since it has no input edge to wait for.
     - ``tests/test_ripple_bench.py``: at ss and VDDL 0.35 V the bench's 5 ns step against 0.1 ns, ``rail_pct`` within 1 %. One run of 2 us took 36.8 s alone on one core at tt, on the bench of commit c43658c, and the times of every run are in ``reports/signoff_times.md``.
   * - B3
     - Bench review: energy reads low at loose tolerances. At ss and VDDL 0.4 V the first cut's rise energy read 64.2 fJ at ngspice's defaults against 81.8 fJ at tight tolerances, and at reltol 1e-4 the load inverter's share turned negative.
     - serious
     - The benches run at the sign-off's ``[spice]`` options, gear at reltol 1e-6 and abstol 1e-15, and the transition bench is held against a reference at tighter tolerances and a finer step.
     - ``tests/test_tolerances.py``: the transition bench on the extracted block at ss and VDDL 0.4 V, with delay and energy of both edges within 1 % of a run at reltol 1e-7, abstol 1e-16 and a 0.5 ns step. The same bench at ngspice's defaults misses that reference by more than 2 % in both energies, which the test asserts, so the comparison can fail. On commit 69312b7 the sized block read 62.84 and 42.67 fJ at the sign-off's options, 62.84 and 42.68 fJ in the reference, and 82.60 and 35.81 fJ at the defaults.
   * - C1
     - Second review: the collapse rule can hold on currents at Vds of 1.2 V while MN3, holding VR near 0 V, sinks far less through DIBL, so VR settles high at 85 C.
     - serious
     - The rule compares the reset at Vds of 0.2 V with the mirrored input current at full Vds. The first cut holds it by four times or more at tt, ss and ff from -40 C to 85 C (``reports/device_currents.md``), and the collapse bench was run at ff, sf and fs at 85 C.
     - The collapse rows at 27 C in CI, and the collapse bench of the crossing study at ss, sf and fs at -40 C, ff, sf and fs at 85 C and at ss and ff with the passives at both ends, from VDDL 0.35 V and 0.4 V, with no spurious output (``reports/crossing.md``, ``make crossing`` on commit b7b5935).
   * - B7
     - Second review: cards without a width term. At ss and 0.35 V one 1.2/0.13 um finger carries 63.5 nA and eight 0.15/0.13 um fingers 27.2 nA, and at ff and 85 C the eight leak 4.0 nA against 2.2 nA, so a card fitted at 0.6 um misjudges the collapse ratio of a narrow pair by more than two.
     - serious
     - Each length is characterised at finger widths of 0.15, 0.3, 0.6 and 1.2 um, every term of the card is per finger width, and a card refuses a finger width it was not fitted for.
     - ``tests/test_devices.py``: the card tests at every finger width, and kit instances of 1, 2, 4 and 8 fingers against the card at ss (61.5, 42.2, 27.3 and 27.0 nA against 63.5, 43.3, 27.8 and 27.2 nA). ``tests/test_cards.py`` refuses finger widths of 0.45 and 0.075 um.
   * - B4
     - Sizer review: W/8 of the first cut's 0.6 um pair is 0.075 um, below the kit's 0.15 um finger, so the fault can't be built, and at W/4 the block still converts at ss and 0.35 V in 1.69 us.
     - serious
     - The sizer keeps the input pair at one 1.2 um finger, so its eighth is one 0.15 um finger that the layout draws, and predicts the W/8 conversion time.
     - ``tests/test_sizer.py``: the eighth of the sized pair is a drawn finger of the cards, and the ``[[fault]]`` builds and signs off the W/8 block in every run. The lost catch is listed with its times (R1).
   * - B5
     - Bench review: the extracted first cut has 25 fF of wiring, and at ss and VDDL 0.4 V its delay and energy are about twice the schematic's, so equations held only against the schematic are off by the factor that must fail.
     - serious
     - Every node capacitance adds the net's wiring from the last extraction of the same layout (``teal_shift.equations.wiring``), or, before a layout exists, an estimate from the wire lengths that the layout script writes beside the GDS. The coupling between nets that are integrated together enters a capacitance matrix. Predictions are compared with the extracted block only.
     - ``tests/test_wiring.py``: the per-net sums against signoff's wiring figure, and the estimate against the extraction within 1.33 in total, with A1, A2, P5 and P7 as listed misses. ``tests/test_equations.py`` compares delay, energy, static current and minimum VDDL on the extracted first cut. The sizer predicts with the extraction of the layout of its own candidate, round by round, and ends on the extraction of its final layout (B10).
   * - B9
     - Sizer review: on the first cut the input pair's term is only part of the fall at ss and 0.35 V, so a factor of 2 in it alone stays inside the band, while it decides the W/8 verdict.
     - serious
     - A second delay comparison point, the first cut with the input pair at 0.15/0.13 (``tests/cases/narrow_pair.sizes.toml``), laid out and extracted by the test like the block, where the pair sets the delay. There the amplifier term alone gets patches of 2 and 0.5, on the input device's current.
     - ``tests/test_equations.py``: the narrow-pair delay within 1.33 for both edges, ``amplifier_doubled`` and ``amplifier_halved`` failing it, and the amplifier term growing by 1.5 to 2 times under ``amplifier_doubled``.
   * - B6
     - Sizer review: a target of half the delay budget with the derate, and a third for the input and reset paths, ruled out every sizing that catches W/8, and the 4:1 mirror that catches it raised energy at ss and 0.4 V from 63 fJ to 153 fJ and the fall delay from 161 ns to 253 ns.
     - serious
     - The target is two thirds of the budget with the derate, and the one-third rule is gone. The mirror's diode side is never wider than its output side. A catching design is taken only where it is no worse than the optimum in delay, energy, static current, conversion time and area.
     - ``tests/test_sizer.py``: the preference refused for each of the five figures made 1 % worse, every move keeping the diode side no wider than the output side, and the committed design meeting every constraint on the extraction that CI builds.
   * - B8
     - Sizer review: the drawable-width rule checked the total width, so a 1.2 um pair in 2, 4 or 8 fingers passed, and dividing w with ng kept gives fingers of 0.075 to 0.019 um.
     - serious
     - The pair is one finger of at least 1.2 um, whose patch divides w, or a finger count that is a multiple of 8, whose patch divides ng.
     - ``tests/test_sizer.py``: one finger of 1.2 um and 2.4 um, and 8 and 16 fingers, accepted; one finger of 1.19 um, 1.2 um in 2 and 4 fingers, and 7 and 9 fingers refused; the eighth of each form.
   * - B10
     - Sizer review: scaling the extracted capacitance of XR, XF, VR and VF by 0.7 lost the W/8 catch, so a wiring loop that ends on a changed size signs off wiring it never read.
     - serious
     - Each layout round builds and extracts the layout of the design found and sizes again with that wiring, within three rounds, and every run ends by predicting every figure and the W/8 verdict from the extraction of its final layout, with the moves of the last round in its report.
     - ``reports/sizing.md`` (``teal-shift size`` on commit 6f83765): the extraction of the final layout moved the worst derated delay by -0.11 %, the worst energy by +0.18 % and the W/8 conversion time by -0.02 % from the last round's prediction. ``tests/test_sizer.py`` runs a short sizing with its layout round while ngspice only records that it was called.
   * - B11
     - Speed review: the sizer's time budget did not follow from the speed targets. At 20 times ngspice, one corner's figures take 0.33 s, the derated delay as much again, and the minimum VDDL 1 to 1.7 s, so a candidate at five corners with the W/8 case takes 8 to 12 s, and 200 iterations take 28 to 41 minutes against 10 minutes for both topologies.
     - serious
     - ``make benchmark`` also times one candidate as the sizer evaluates it, which is the figures, the derated delay and the conversion time at VDDL 0.35 V at five corners, and the W/8 conversion time at ss, against a target of 6 s. The minimum VDDL is found only for the sizer's final design, since the binding row is conversion at 0.35 V, and the sizer's budget is 20 minutes on one core for both topologies.
     - ``make benchmark`` on commit 56a6232 timed one candidate in 1.68 s, the figures 24.6 times and the minimum VDDL 45.3 times faster than ngspice, on the first cut. On commit 6f83765, on the sized design, it timed one candidate in 3.91 s, the minimum VDDL 28.5 times faster and the figures only 12.7 times, which stands in ``signoff/pending`` (``reports/benchmark.md``). The sizer's own run, 572 s on one core, 540 s of it in the equations (commit 6f83765), is in the README.
   * - B12
     - Speed review: the charge's closed form overflows at a stiff solver's first probe. Left to choose, BDF steps 1 us ahead on a rising IN and asks the card for 47 V at tt and VDDL 0.4 V, and 11 to 16 kV at 1.2 V, where 2 e^x overflows past x = 709.
     - serious
     - The charge is half the Wright omega function of x + ln 2, which never forms e^x, and every stage starts with a step of 1 ps.
     - ``tests/test_cards.py``: the charge against the residual of 2q + ln q = x from x = -40 to 60 in steps of 0.5, and at 1,000 and 10^5 beside 2 e^x overflowing. ``tests/test_equations.py``: the integrator's first step is at most 1 ps. The cards rebuilt with the closed form came out byte for byte the same.
   * - B13
     - Speed review: the 2 % rule for new numerics was measured from figures that carry their own step error. The 4 mV step of the old integration moved the narrow pair's rise energy by 2.6 %, so an exact solver could fail a rule that an inexact one passes.
     - serious
     - The reference is the old backward-Euler integration with its step halved until no figure at a comparison point moves by more than 0.1 %, kept in ``reports/converged.md`` with the command and commit that made it. It converged at a step of 0.03125 mV. The new numerics stay within 2 % of it at every comparison point.
     - ``tests/test_equations.py``: every figure of delay and energy at the three comparison points, the conversion time at the simulated minimum VDDL and the minimum VDDL itself within 2 % of ``reports/converged.md``, with the moves in ``reports/predictions.md``. The static current changed its model after the reference was made (F2), so its figures at the same points are held within 2 % of their own integration at tolerances a hundred times tighter. The planted patches of 2 and 0.5 still fail their comparisons.
   * - B14
     - Speed review: a fit converged to scipy's default tolerances still leaves the fifth written digit of Ispec to the solver's path, and a test that only perturbs the sweeps keeps that path and can't see it.
     - serious
     - Every card fit runs in scipy's least squares with an analytic Jacobian and tolerances of 1e-15, then solves J^T r = 0 with scipy's root finder until no term moves by more than 1e-10 of itself, because least squares alone stops up to 1e-8 short where the fall of the cost is lost in its rounding. numpy and scipy are pinned in ``pyproject.toml``. The card writes five digits rounded half to even from nine, so an exact decimal tie in ngspice's figures is rounded one way only.
     - ``tests/test_card_fits.py``: all five cards rebuilt from their sweeps with every current scaled by 1 + 1e-12, and refitted from a second start, each giving the same file; the knee of the ff85 nMOS 1/0.3 with a gradient under 1e-16; a fit that does not settle fails. The same sweeps fitted under Python 3.11.7, 3.12.1, 3.13.0 and Debian's 3.13.5 give the same cards byte for byte (``doc/devices.md``, section Reproducible fits).
   * - B15
     - Speed review: 15 entries, all long pMOS with almost no DIBL, put the knee at the 50 mV bottom of its range, and a knee of zero written for a term fitted to noise fails the card's own check and divides by zero.
     - serious
     - A term that fits to noise is written as its neutral value. Where the DIBL chord is under 1 mV, the knee is the top of its range, 1000 V, which makes DIBL a straight line, and the growth of DIBL with body bias is 0. A mobility or saturation term that moves ln Id by less than 1e-5 at every fitted point, or fits onto its bound, is 0.
     - ``tests/test_card_fits.py``: a chord just under and just over 1 mV, and mobility and saturation terms at 0.8 and 1.25 times the rule, each neutral under the rule and kept as fitted over it. On the committed cards the 20 entries of the 1 um pMOS carry the neutral knee.
   * - B16
     - Review of the temperature range: narrow reset fingers leak less than one wide finger at ss and -40 C (0.08 times for two 0.15/1 um fingers against one 1.2/1 um), so a reset of narrow fingers breaks the hold there.
     - serious
     - The hold is sized from currents, not widths, and a leaker with its gate on VSS takes it where the reset can't (B17). The sizer keeps every group at one finger, and fingers come with the next issue.
     - ``tests/test_hold.py``: the reset's and the leaker's currents against a DC run of ngspice at ss and -40 C and at ff and 85 C within 1.33. The sized reset is 0.6/1 um and the leaker 1.2/1 um, one finger each (``reports/sizing.md``, ``make size`` on commit 7bccb04).
   * - B17
     - Review of the temperature range: the collapse rule compared the reset with the mirrored pair only. At ss and -40 C, 19 of 40 samples of the collapse bench flipped the held-low OUT on the extracted block of 13688ec, and the schematic flipped even with MN1 and MN4 removed.
     - serious
     - The equations solve each held state at DC with IN and INB at 0 V and the output at 0.2 V, with the mirrored leakage, the gate current of the cut-off device, the reset and the leaker, and derate the ratio for the mismatch of the mirror, the pair, the reset and the leaker (``doc/equations.md``, Held state without VDDL). The sizer holds the derated ratio at 1.33 at every corner. The leakers MN11 and MN12 are drawn, laid out and compared in LVS. Most of the flips came from the bench, whose default gmin of 1 pS drew about 8 pA out of XR at ss and -40 C, a hundred times the diode's own leakage, which the mirror copied into VR. The collapse deck now sets gmin to 1e-15 S (``doc/design.md``, Held state and the leakers).
     - ``tests/test_hold.py``: every current against ngspice at ss and -40 C and at ff and 85 C within 1.33, with ``hold_mirror_doubled`` and ``hold_mirror_halved`` leaving the band at 85 C, where the mirrored leakage is the largest inflow, and the derate by hand. ``tests/test_sizer.py`` and ``tests/test_sizer_picks.py``: the worse state picked from unequal values in both orders, a NaN state failing, and the hold at 0.99 and 1.01 of its limit at each corner, with planted swaps. The rows ``collapse_cold`` and ``collapse_cold_mc`` held in every sample in ``make signoff`` on commit f4c0b70, and so did a draw of 100 samples at ss and -40 C with seeds 20270001 to 20270100 (``signoff sim signoff/level_shifter.toml collapse --corner ss --at temp=-40 --samples 100 --seed 2027``, same commit). ``make crossing`` on commit f4c0b70 ran 40 samples at sf and fs at -40 C and at ff, sf and fs at 85 C, every one holding, and at ss and -40 C 39 held while ngspice found no operating point for sample 19, which stopped the study (``doc/design.md``, Crossing study, and ``signoff/pending``).
   * - B20
     - Review of the temperature range: the W/8 verdict at 0.15 V and 1 kHz moves with the design, and signoff's fault check judges nothing on a stretch row.
     - serious
     - The project's own row ``converts_0v15_own`` keeps the met stretch figure binding at tt, ss and ff, the sizer holds it with the 1.33 margin, and a second W/8 entry, ``input_pair_w8_0v15``, is held against it. The sizer predicts the W/8 conversion at 0.15 V at tt and ss from its final extraction and reports it. The entry on ``converts_0v35`` stays a listed miss.
     - ``make signoff`` on commit f4c0b70: ``input_pair_w8_0v15`` caught, with 2 of the 3 runs of ``converts_0v15_own`` failing. The sizer predicts lost edges at tt and ss for the W/8 pair and 207 us at ss for the sized block against the 500 us half-period (``reports/sizing.md``). ``tests/test_convert_bench.py``: the row just either side of its limit on the stand-in at 0.15 V and 1 kHz. ``tests/test_sizer.py``: the 0.15 V constraint at 0.99 and 1.01 of its limit at each corner.
   * - F1
     - Fresh machine: ``.ci/run`` on a clean clone of 13688ec with Debian's python3 (3.13.5) failed one test and stopped before the sign-off. CACE imports matplotlib's TkAgg backend as it starts, which needs tkinter, and Debian's python3 has none without python3-tk, so ``make datasheet-runs`` can't run either.
     - serious
     - ``.ci/run`` installs python3-tk with the other Debian packages. The Makefile's environment step checks that its interpreter imports tkinter, and where it can't, it stops before making ``build/venv`` with a message that names python3-tk. The README's Tools table names the package and why.
     - ``tests/test_environment.py``: an interpreter whose tkinter fails to import ends ``make environment`` with the message and no ``build/venv``. ``.ci/run`` on clean clones of commit 6f83765 with an empty HOME, under Debian's Python 3.13.5, where it installed python3-tk itself, and under pyenv's 3.11.7, each through to its last line with 1020 tests passed (README, Set-up).
   * - F2
     - Datasheet: the static-current prediction lay outside the specification's band of 1.5 at many of its 25 design points, at 0.11 to 0.40 of simulated at VDDL 1.2 V at every corner, 0.63 to 0.67 at ss and 27 C and 0.35 at ss, -40 C and 0.35 V, so the sizer's static constraint could not see what the model left out.
     - serious
     - The model now carries the gate current of MN3, MN4 and MPI at VDDL with IN low, from a gate current table in every card read from a sweep with source and drain together, the settling of both amplifiers and of P7 after the rising edge, and the charge that the moving nodes return to VDDH or draw from it through their capacitance (``doc/equations.md``, Static current). The sizer judges the static current at both ends of the VDDL range and at the rated 0.4 V. ``make leakage`` gives the static current of the extracted block by device and supply.
     - ``tests/test_equations.py``: the VDDL pin's current with IN low on the extracted first cut at tt and VDDL 1.2 V within 1.33 of ngspice, with ``gate_current_doubled`` and ``gate_current_halved`` leaving the band, and the static figures within 2 % of a tighter integration. ``tests/test_cards.py`` and ``tests/test_devices.py``: the card's gate current against hand calculation and against ngspice at 0.35 V, 0.8 V and 1.2 V, and a missing or garbled gate current fails. ``tests/test_leakage.py``: the breakdown's pins against the static bench. The datasheet's static table from the sign-off of ``.ci/run`` on commit 6f83765, where all 25 points lie between 0.804 and 1.091 of simulated (``doc/datasheet.md``). ``teal-shift size`` on the same commit kept the design as it was, with the static current at 4.14 nA at ff and VDDL 1.2 V against its limit of 7.52 nA (``reports/sizing.md``).
   * - F3
     - Sizer probe: on a copy of 13688ec, taking the better half of the collapse rule, the lower edge's energy, the lower held state's static current or the faster edge's delay each left every test passing, so a swapped pick would size the block on its best case. A NaN figure passed every constraint as well.
     - serious
     - Every pick of a worst is held by a test with unequal values in both orders and by a planted swap, the worst of several figures is NaN where any of them is, and every limit is judged as not within, so that a NaN fails it.
     - ``tests/test_sizer_picks.py``: every pick of a worst, least or greatest (the halves of the collapse rule, the edges, the held states and VDDL points of the static current, the corners of each constraint, the worst corner of each figure, the binding constraint of the report, the catch, the searches and the rival) with unequal values in both orders, a NaN in each figure, and 22 planted swaps under ``tests/faults/sizer_*.patch``, each applied to a copy and caught. ``tests/test_equations.py`` holds the later edge of the conversion time that the sizer and the minimum VDDL read, in both orders and with a lost edge.
   * - F4
     - Behavioural model: one inertial 500 ns delay settled OUT before the slowest edge and lost pulses that the block passes.
     - minor
     - OUT is unknown from the fastest edge to the slowest, with 3 sigma mismatch.
     - ``tests/test_verilog.py`` against ``make model-timing``.
