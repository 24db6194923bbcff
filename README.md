# teal-shift

teal-shift sizes ultra-low-voltage level shifters on IHP SG13G2 and proves each sizing on a laid-out, signed-off block. The block `level_shifter` moves logic from a VDDL domain of 0.35 V to 1.2 V, fed by a harvester or a converter, up to a 1.2 V VDDH domain. It is built from the kit's 1.2 V devices sg13_lv_nmos and sg13_lv_pmos only, and follows the amplifier-plus-latch level shifter of "Study on Low-Voltage CMOS Integrated Circuit Technology for IoT Edge Node Devices", chapter 3.

The design is described in `doc/design.md`, and the equations that predict its figures in `doc/equations.md`. The specification is `signoff/level_shifter.limits.toml`, which is locked and never edited here.

## Set-up

On a fresh machine that has the tools of the table under Tools and the kit under `$PDK_ROOT`, `make` runs the main job and `make test` runs the tests, and nothing else is needed. The first make builds a Python environment in `build/venv` with the packages that `pyproject.toml` pins, which takes about 20 s with PyPI in reach. Every Python step then runs in it. A second make installs nothing, and a change of `pyproject.toml` builds the environment again.

Debian's python3 needs the package python3-venv for this, and make says so where it is missing. A package that can't be installed ends make with its name, and leaves no environment behind. If you bring an environment of your own, `make PYTHON=/path/to/python` runs that interpreter and builds none.

Runs on commit 4bcb955 showed this, each on a clean clone with an empty HOME, pinned to two cores with four runs side by side. `make` ended in SIGNOFF OPEN with Debian's Python 3.13.5, with pyenv's folders taken out of PATH (800 s), and with pyenv's Python 3.11.7 (774 s). A second `make` on the Debian clone installed nothing and ended the same way (673 s). On commit 6f83765 `.ci/run` passed both ways, each on a clean clone with an empty HOME, pinned to two cores with two runs side by side, with 1020 tests each. The run with Debian's Python installed python3-tk itself and took 1727 s, and the run with pyenv's took 1739 s.

## Use

| Command | What it does |
|---|---|
| `make` | The main job on the default specification `spec/level_shifter.toml`: checks the kit, the tools and the inputs, characterises the devices, draws the schematics of both cells from their sizes files, builds the netlists, the layouts of both cells and their LEF, checks their rings, wells and taps, and signs the block off |
| `make test` | Builds the same views, runs the layout check, the Verilog model's testbench, the tests with pytest and the sign-off, and then builds the datasheet from that sign-off under `build/doc` |
| `make verilog-test` | Runs the testbench of the behavioural model `verilog/level_shifter.v` in Icarus Verilog |
| `make layout-check` | Checks the guard ring, the well taps and the tap distance of both layouts (`layout/README.md`), which extraction can't see |
| `make size` | Runs the sizer on `spec/level_shifter.toml`: sizes the core and the rival `cross_coupled` from the device cards, builds and extracts the core's layout each round, and writes both sizes files, `reports/predictions.csv` and `reports/sizing.md`. `START=design/level_shifter.sizes.toml` starts its search from the committed design rather than the first cut |
| `make characterise` | Sweeps sg13_lv_nmos and sg13_lv_pmos in ngspice at every process corner and writes the device cards under `build/devices`, which `doc/devices.md` describes |
| `make views` | Copies the rebuilt device cards, netlists, benches, LEFs and schematic pictures over their committed copies after a change of design |
| `make currents` | Writes `reports/device_currents.md`, the device currents that the first cut was sized from |
| `make predictions` | Runs the equation tests, which hold each prediction against ngspice, predicts the first cut at every corner, and writes both tables to `reports/predictions.md` |
| `make benchmark` | Times the equations against ngspice at the same point, and one sizer candidate, on one core, and writes `reports/benchmark.md` |
| `make crossing` | Runs every bench once on the extracted block at the corners that CI leaves out (ss, sf and fs at -40 C, ff, sf and fs at 85 C), at ss and ff with the extraction's R, C and wire load at both ends, and the rival against the core at tt, ss and ff, and the collapse bench with 40 mismatch samples at each temperature corner, `JOBS` runs at a time, and writes `reports/crossing.md`. It takes about 12 minutes with `JOBS=4` |
| `make leakage` | Runs the static bench on the extracted block with a 0 V source on every transistor terminal at VDDH or VDDL, and writes `reports/leakage.md`, the static current by device and supply beside the equations' figure, at the points that `doc/equations.md` names. It takes about 2 minutes with `JOBS=4` |
| `make minimum` | Finds the lowest VDDL at which the extracted block converts, at tt, ss and ff and at 100 kHz and 1 kHz, with the `minimum` bench. It bisects to 5 mV inside one ngspice run. No row of the specification reads it, so the sign-off leaves it out |
| `make datasheet-runs` | Runs the sizer's 25 design points (tt, ss and ff at 27 C, ss at -40 C and ff at 85 C, each at five VDDL) and the input inverter's sweeps through CACE on the extracted block, with batch ngspice wherever CACE fails, and writes `reports/datasheet_runs.csv`, `reports/inverter_transfer.csv` and `reports/datasheet_runs.md`, which names each fall-back. It takes about 6 minutes on two cores |
| `make datasheet RUN="..."` | Writes `doc/datasheet.md` and its plots from the last sign-off run, which RUN names, and the committed reports |
| `make model-timing` | Runs the transition bench on the extracted block at tt, ss and ff over VDDL 0.35 V to 1.2 V with 40 mismatch samples, and the pulse bench over pulse widths of 2 ns to 1 us, and writes the behavioural model's edge window to `reports/model_timing.md` and every edge and pulse to `tests/cases`, where the model's tests read them |
| `make montecarlo SAMPLES=N SEED=S` | Runs a mismatch draw of N samples with seed S on the extracted block, outside CI, at `CORNERS` (tt,ss,ff unless given) on `JOBS` cores, and fails if a sample misses a row or gives no figure |

`.ci/run` installs the Debian packages that the build uses (make, patch, python3-venv, python3-tk and strace), checks that the tools below are on PATH, and calls `make test`, which installs the pinned Python packages, CACE 2.13.0 among them, from PyPI.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off: DRC, LVS, extraction, LEF, the specification's rows over corners and mismatch, and the planted faults |
| ngspice 45 | Benches and device sweeps, with the kit's `.spiceinit` copied beside each deck |
| xschem | Schematics and testbenches, netlisted in batch with the kit's xschemrc |
| KLayout | The layout script, with the kit's SG13_dev PCells |
| Magic, Netgen | Extraction and LVS, called by `signoff` |
| Icarus Verilog 13 (`iverilog`, `vvp`) | The behavioural model's testbench |
| Python 3.11 or later, with its venv and tkinter modules | The `teal_shift` package and its tests, in the environment that make builds. On Debian they come from the packages python3-venv and python3-tk |
| numpy 2.4.6, scipy 1.17.1, matplotlib 3.11.2 | The device card fits, the equations' integration and the datasheet plots, pinned in `pyproject.toml` so that the cards and plots rebuild byte for byte |
| CACE 2.13.0 | The datasheet's design points, pinned in `pyproject.toml` with the test packages. It imports matplotlib's TkAgg backend as it starts, so it needs tkinter even in the batch runs that make starts |
| pytest 9.2.0, the klayout module 0.30.8 | The tests, the LEF writer and the layout check, also pinned in `pyproject.toml` |
| strace | The test that counts how often the characterisation reads the kit's models |

The kit is ihp-sg13g2 under `$PDK_ROOT`. The Makefile sets `PDK=ihp-sg13g2` itself.

The project has been run with Python 3.11.7 and Debian's Python 3.13.5, each through the whole of `.ci/run`. The device cards have also been rebuilt from the same sweeps with Python 3.12.1 and 3.13.0, and came out byte for byte the same under all four (`doc/devices.md`, section Reproducible fits).

## Speed

The sizer evaluates the equations thousands of times, so they have to cost far less than the simulation they stand in for. `make benchmark` times them on one core in one process against ngspice at the same point, and one sizer candidate as well. This is its run on commit 6f83765 (`reports/benchmark.md`), on the committed design.

| Work | ngspice | Equations | Ratio | Target |
|---|---|---|---|---|
| Figures of the committed design at ss27 and VDDL 0.4 V | 4.22 s | 0.332 s | 12.7 | 20 or more |
| Minimum VDDL of the committed design at ss27, searched from 0.2 V to 0.35 V | 28.7 s | 1.01 s | 28.5 | 20 or more |
| One sizer candidate at five corners with the W/8 case | | 3.91 s | | at most 6 s |

The figures miss their target, and `signoff/pending` lists the miss. On commit 56a6232, when the committed design was still the first cut, they were 24.6 times faster than ngspice.

On commit 56a6232 and one core, `teal-shift predict design/level_shifter.sizes.toml` took 6.2 s for its five corners. It names each corner on standard error as it starts it.

The sizer (`make size`) is bounded by a count of 200 candidates over its layout rounds. Its run on commit 6f83765, pinned to one core, took 572 s in all, of which the equations took 540 s and its four layout builds and extractions the rest (`reports/sizing.md`). No circuit is simulated while sizing.

## Sign-off

Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. While `signoff/pending` holds rows, the run ends in `SIGNOFF OPEN` at best, and every row there names what is still open and why.

`.ci/run` has 60 minutes on a machine of two cores. On a clean clone of commit 6f83765, pinned to two cores, it took 1739 s, about 29 minutes, of which the tests took 467 s and the sign-off 1201 s. The ripple runs are the largest part of the sign-off, 1096 s of ngspice time. The sign-off's time by bench and check is in `reports/signoff_times.md`.
