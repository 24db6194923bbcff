"""The teal-shift command."""

import argparse
import os
import sys

from . import characterise, crossing, currents, datasheet, draw, equations, kit, leakage, model_timing, runs, sizer, sizes, times
from .errors import InputError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="teal-shift", description="Sizes and draws ultra-low-voltage level shifters on IHP SG13G2.")
    commands = parser.add_subparsers(dest="command", required=True)

    check = commands.add_parser("check", help="check the kit, the tools and the input files before a build")
    check.add_argument("spec", help="design specification, such as spec/level_shifter.toml")
    check.add_argument("sizes", help="sizes file, such as design/level_shifter.sizes.toml")
    check.add_argument("--tools", nargs="*", default=list(kit.TOOLS), help="commands that the build needs")

    drawing = commands.add_parser("draw", help="write the xschem schematic and symbol from a sizes file")
    drawing.add_argument("sizes")
    drawing.add_argument("--out", default="xschem")

    netlist = commands.add_parser("netlist", help="print an xschem netlist with a generator line in place of its absolute paths")
    netlist.add_argument("raw")
    netlist.add_argument("schematic")
    netlist.add_argument("--subckt", action="store_true", help="make the top level a subcircuit, for a block")

    picture = commands.add_parser("picture", help="print an SVG picture that xschem drew with a generator note on top")
    picture.add_argument("raw")
    picture.add_argument("schematic")

    characterise_parser = commands.add_parser("characterise", help="sweep the devices at every process corner and write their cards")
    characterise_parser.add_argument("--out", default="data/devices", help="folder of the cards")
    characterise_parser.add_argument("--folder", default="build/characterise", help="folder of the ngspice runs, one per process corner")
    characterise_parser.add_argument("--kit", default="ihp-sg13g2")
    characterise_parser.add_argument("--jobs", type=int, default=min(len(characterise.PROCESSES), os.cpu_count() or 1),
                                     help="process corners run at once, one per core unless given")

    currents_parser = commands.add_parser("currents", help="print the table of device currents from the runs of make currents")
    currents_parser.add_argument("folder")
    currents_parser.add_argument("points", nargs="+", help="corner:temperature, such as ss:-40")

    crossing_parser = commands.add_parser("crossing", help="run the crossing study on the core and the rival and print its report")
    crossing_parser.add_argument("netlist", help="the block's netlist, normally the extracted one")
    crossing_parser.add_argument("--rival", default="build/extracted/cross_coupled.spice", help="the rival's netlist")
    crossing_parser.add_argument("--benches", default="build/benches")
    crossing_parser.add_argument("--folder", default="build/crossing")
    crossing_parser.add_argument("--jobs", type=int, default=2)
    crossing_parser.add_argument("--config", default="signoff/level_shifter.toml", help="sign-off configuration, for its simulator options")

    leakage_parser = commands.add_parser("leakage", help="print the static current of the extracted block by device and supply")
    leakage_parser.add_argument("netlist", help="the block's extracted netlist")
    leakage_parser.add_argument("--sizes", default="design/level_shifter.sizes.toml", help="the sizes of the same layout")
    leakage_parser.add_argument("--bench", default="build/benches/static.spice")
    leakage_parser.add_argument("--spec", default="spec/level_shifter.toml")
    leakage_parser.add_argument("--cards", default="data/devices")
    leakage_parser.add_argument("--folder", default="build/leakage")
    leakage_parser.add_argument("--jobs", type=int, default=2)
    leakage_parser.add_argument("--config", default="signoff/level_shifter.toml", help="sign-off configuration, for its simulator options")

    predict_parser = commands.add_parser("predict", help="print the predicted figures of a sizing at every corner")
    predict_parser.add_argument("sizes")
    predict_parser.add_argument("--extracted", default="build/extracted/level_shifter.spice", help="the last extraction of the same layout")
    predict_parser.add_argument("--spec", default="spec/level_shifter.toml")
    predict_parser.add_argument("--cards", default="data/devices")
    predict_parser.add_argument("--corners", default="tt27,ss27,ff27,ss-40,ff85")
    predict_parser.add_argument("--vddl", type=float, default=0.4)

    size_parser = commands.add_parser("size", help="size level_shifter and the rival from a specification, with layout rounds")
    size_parser.add_argument("spec", help="design specification, such as spec/level_shifter.toml")
    size_parser.add_argument("--cards", default="data/devices")
    size_parser.add_argument("--design", default="design", help="folder of the sizes files")
    size_parser.add_argument("--reports", default="reports", help="folder of predictions.csv and sizing.md")
    size_parser.add_argument("--folder", default="build/size", help="folder of the layout rounds")
    size_parser.add_argument("--rounds", type=int, default=sizer.ROUNDS, help="layout rounds at most")
    size_parser.add_argument("--iterations", type=int, default=sizer.ITERATIONS, help="candidates evaluated at most")
    size_parser.add_argument("--start", help="a sizes file to start from, such as the last design, in place of the first cut")

    times_parser = commands.add_parser("times", help="print the run times of a sign-off from its folder")
    times_parser.add_argument("folder", help="signoff's folder, such as build/signoff/level_shifter")
    times_parser.add_argument("--run", required=True, help="words that name the run, for the report")
    times_parser.add_argument("--seconds", type=float, required=True, help="wall time of the whole run")
    times_parser.add_argument("--cores", type=int, required=True)
    times_parser.add_argument("--also", nargs=2, action="append", default=[], metavar=("FOLDER", "RUN"),
                              help="a signoff sim folder of benches timed apart from the sign-off, and words that name its run")

    datasheet_parser = commands.add_parser("datasheet", help="write the datasheet and its plots from a sign-off run and the reports")
    datasheet_parser.add_argument("--signoff", default="build/signoff/level_shifter", help="signoff's folder of the run")
    datasheet_parser.add_argument("--run", required=True, help="words that name the sign-off run, for the datasheet")
    datasheet_parser.add_argument("--config", default="signoff/level_shifter.toml", help="sign-off configuration, for the specification")
    datasheet_parser.add_argument("--reports", default="reports", help="folder of predictions.csv, datasheet_runs.csv and inverter_transfer.csv")
    datasheet_parser.add_argument("--out", default="doc", help="folder of datasheet.md, with its plots in datasheet/")

    runs_parser = commands.add_parser("runs", help="run the datasheet's design points through CACE, with batch ngspice where CACE fails")
    runs_parser.add_argument("--out", default="reports", help="folder of datasheet_runs.csv, inverter_transfer.csv and datasheet_runs.md")
    runs_parser.add_argument("--jobs", type=int, default=2, help="simulations at once")
    runs_parser.add_argument("--cace", default=str(runs.CACE), help="the cace command, by default the one beside this interpreter")
    runs_parser.add_argument("--netlist", default="build/extracted/level_shifter.spice", help="signoff's extraction of the block")
    runs_parser.add_argument("--benches", default="build/benches", help="the built bench decks, for the batch runs")
    runs_parser.add_argument("--config", default="signoff/level_shifter.toml", help="sign-off configuration, for its simulator options")

    timing_parser = commands.add_parser("model-timing", help="write the behavioural model's edge and pulse tables from the runs of "
                                        "make model-timing and print its report")
    timing_parser.add_argument("folder", help="folder of the runs, with edges/ and pulses/ from signoff sim")
    timing_parser.add_argument("--corners", required=True, help="corners of the runs, such as tt,ss,ff")
    timing_parser.add_argument("--vddls", required=True, help="VDDL of the runs in V, such as 0.35,1.2")
    timing_parser.add_argument("--samples", type=int, required=True, help="mismatch samples of each transition point")
    timing_parser.add_argument("--widths", required=True, help="pulse widths at the driver's input, such as 2n,1u")
    timing_parser.add_argument("--edges", default="tests/cases/model_edges.csv", help="table of every edge")
    timing_parser.add_argument("--pulses", default="tests/cases/model_pulses.csv", help="table of every pulse")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "check":
            kit.check(arguments.spec, arguments.sizes, arguments.tools)
        elif arguments.command == "draw":
            print(draw.draw(arguments.sizes, arguments.out))
        elif arguments.command == "characterise":
            for path, factor, where in characterise.characterise(arguments.out, arguments.folder, kit.kit_path(arguments.kit), arguments.jobs):
                print(f"{path}: within a factor of {factor:.3f} of its sweeps from Vgs 0 V up, worst at {where}")
        elif arguments.command == "currents":
            print(currents.report(arguments.folder, arguments.points), end="")
        elif arguments.command == "crossing":
            netlists = {crossing.CORE: arguments.netlist, crossing.RIVAL: arguments.rival}
            print(crossing.study(arguments.benches, netlists, arguments.folder, kit.kit_path("ihp-sg13g2"), arguments.config,
                                 runs.commit(), arguments.jobs), end="")
        elif arguments.command == "leakage":
            found = leakage.study(arguments.netlist, arguments.bench, arguments.sizes, arguments.cards, arguments.spec,
                                  arguments.config, arguments.folder, kit.kit_path("ihp-sg13g2"), arguments.jobs)
            print(leakage.report(found, runs.commit()), end="")
        elif arguments.command == "predict":
            spec = kit.read_spec(arguments.spec)
            sizes.load_for(arguments.sizes, spec["kit"], "specification")
            results, worst = equations.corners(arguments.sizes, arguments.cards, arguments.corners.split(","), arguments.extracted,
                                               kit.kit_path(spec["kit"]), spec, arguments.vddl,
                                               (0.1, float(spec["supply"]["vddl_max"])),
                                               lambda name: print(f"teal-shift predict: {name}", file=sys.stderr, flush=True))
            print(equations.table(results, worst), end="")
        elif arguments.command == "size":
            print(sizer.size(arguments.spec, arguments.cards, arguments.design, arguments.reports, arguments.folder,
                             arguments.rounds, arguments.iterations, start_path=arguments.start), end="")
        elif arguments.command == "times":
            print(times.report(arguments.folder, arguments.run, arguments.seconds, arguments.cores, arguments.also), end="")
        elif arguments.command == "datasheet":
            for path in datasheet.build(arguments.signoff, arguments.run, arguments.config, arguments.reports, arguments.out):
                print(path)
        elif arguments.command == "runs":
            for path in runs.run(arguments.out, arguments.jobs, arguments.cace, arguments.netlist, arguments.benches, arguments.config):
                print(path)
        elif arguments.command == "model-timing":
            widths = [kit.spice_number(width) * 1e9 for width in arguments.widths.split(",")]
            vddls = [float(vddl) for vddl in arguments.vddls.split(",")]
            print(model_timing.write(arguments.folder, arguments.corners.split(","), vddls, arguments.samples, widths,
                                     arguments.edges, arguments.pulses, runs.commit()), end="")
        elif arguments.command == "netlist":
            print(draw.netlist(arguments.raw, arguments.schematic, arguments.subckt), end="")
        elif arguments.command == "picture":
            print(draw.picture(arguments.raw, arguments.schematic), end="")
    except InputError as error:
        print(f"teal-shift: error: {error}", file=sys.stderr)
        return 2
    return 0
