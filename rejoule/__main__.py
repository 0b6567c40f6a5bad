import argparse
import os
import sys
import time
from pathlib import Path

from .cells import characterise, constraints, costs, tristate
from .cells.cell import CharacteriseError, axes, load_cell
from .checks import (bench, chain, constraint_probe, steps, three_state_path, unseen_constraints, unseen_energy,
                     unseen_leakage)
from .devices import fits, flow, playback, sweeps
from .liberty import kit, writer
from .spice import run
from .spice.measure import MeasureError
from .studies import creep, kit_constraints, probe


def write_cells(datas, build):
    """Write each cell's record and Liberty group; a cell that cannot be written is left out and
    printed with its reasons. Returns True where the writer refused a cell."""
    failed = False
    for data in datas:
        folder = Path(build) / "cells" / data.corner
        folder.mkdir(parents=True, exist_ok=True)
        data.save(folder / f"{data.cell}.json")
        target = folder / f"{data.cell}.lib"
        for miss in data.misses:
            print(f"miss: {data.cell} at {data.corner}: {miss['item']}: {miss['reason']}", file=sys.stderr)
        reasons = characterise.left_out(data)
        if reasons:
            print(f"miss: {data.cell} at {data.corner} is left out: {'; '.join(reasons)}", file=sys.stderr)
            target.unlink(missing_ok=True)
            continue
        try:
            text = writer.cell_group(data)
        except writer.WriteError as error:
            print(f"error: {error}", file=sys.stderr)
            target.unlink(missing_ok=True)
            failed = True
            continue
        writer.write_atomic(target, text)
    return failed


def _cells(args):
    started = time.monotonic()
    own_start = os.times()
    build = Path(args.build)
    corners = [kit.corner(name) for name in args.corners]
    cells = [load_cell(name, corner) for corner in corners for name in args.cells]
    for cell in cells:
        cell.fine_steps = args.fine_steps
    datas, tallies = characterise.characterise(cells, args.jobs, build)

    failed = write_cells(datas, build)

    own = os.times()
    python = (own.user - own_start.user) + (own.system - own_start.system)
    python += sum(t.worker_cpu for t in tallies)
    ngspice = sum(t.ngspice_cpu for t in tallies)
    points = sum(t.points for t in tallies)
    simulated = sum(t.simulated_points for t in tallies)
    share = f"{100 * python / ngspice:.1f}% of ngspice cpu" if ngspice else "nothing simulated"
    print(f"points {points}, simulated {simulated}, ngspice cpu {ngspice:.1f} s, "
          f"wall {time.monotonic() - started:.1f} s, python cpu {python:.1f} s ({share})")
    return 1 if failed else 0


def _merge(args):
    build = Path(args.build)
    status = 0
    for name in args.corners:
        corner = kit.corner(name)
        slews, loads = axes(corner.delay_axes)
        texts = []
        for cell in args.cells:
            path = build / "cells" / name / f"{cell}.lib"
            if path.exists():
                texts.append(path.read_text())
                continue
            # a cell left out by a failed measurement is a listed miss; any other gap fails the merge
            record = path.with_suffix(".json")
            reasons = characterise.left_out(characterise.CellData.load(record)) if record.exists() else []
            if reasons:
                why = "; ".join(reasons)
            else:
                why = "its cell file was not written" if record.exists() else "it was not characterised"
                status = 1
            print(f"miss: {cell} at {name} is left out of the library: {why}", file=sys.stderr)
        # a cell with index points of its own needs templates of its table size
        own, constraint_axes = [], []
        for cell in args.cells:
            record = build / "cells" / name / f"{cell}.json"
            if record.exists() and (build / "cells" / name / f"{cell}.lib").exists():
                data = characterise.CellData.load(record)
                own.append((data.slews, data.loads))
                constraint_axes += [(c["index_1"], c["index_2"]) for c in data.constraints]
        target = build / "lib" / f"{writer.library_name(name)}.lib"
        writer.write_atomic(target, writer.merge(writer.header(corner, slews, loads, own, constraint_axes), texts))
        print(f"wrote {target} with {len(texts)} of {len(args.cells)} cells, "
              f"{len(args.cells) - len(texts)} left out")
    return status


def _probe(args):
    cells, rounds, tallies = probe.probe(args.corner, args.cells, args.jobs, Path(args.build), written=args.written)
    command = ("python -m rejoule probe --written --corner " + args.corner + " --cells " + " ".join(args.cells)
               if args.written else "make probe")
    text = probe.report(args.corner, cells, rounds, tallies, command)
    Path(args.report).write_text(text)
    print(text.split("## Result")[-1].strip())
    return 0


def _creep(args):
    rows, tallies = creep.creep(args.corner, args.cells, args.jobs, Path(args.build))
    build = "" if args.build == "build" else f" --build {args.build}"
    command = (f"python -m rejoule{build} creep --corner {args.corner} --cells {' '.join(args.cells)} "
               f"--jobs {args.jobs} --report {args.report}")
    text = creep.report(args.corner, rows, tallies, command)
    Path(args.report).write_text(text)
    print(creep.verdict(rows))
    print(text[text.index("| cell |"):].strip())
    return 1 if any(row.failure for found in rows.values() for row in found) else 0


def _constraint_probe(args):
    rows, totals, tallies = constraint_probe.probe(args.corner, args.cells, Path(args.library), args.jobs,
                                                   Path(args.build))
    command = (f"python -m rejoule constraint-probe --corner {args.corner} --cells {' '.join(args.cells)} "
               f"--library {args.library} --jobs {args.jobs} --report {args.report}")
    text = constraint_probe.report(args.corner, rows, totals, tallies, command)
    Path(args.report).write_text(text)
    print(text[text.index("| table |"):].strip())
    return 0


def _kit_constraints(args):
    rows = kit_constraints.compare(Path(args.library), kit.corner(args.corner), args.cells)
    print(kit_constraints.table(rows))
    return 0


def _held(args):
    data = characterise.CellData.load(Path(args.build) / "cells" / args.corner / f"{args.cell}.json")
    command = f"python -m rejoule held-leakage --corner {args.corner} --cell {args.cell} --report {args.report}"
    text = tristate.held_report(data, flow.provenance(command))
    Path(args.report).write_text(text)
    print(text[text.index("| state |"):].strip())
    return 0


def _costs(args):
    command = f"python -m rejoule --build {args.build} costs --cells {' '.join(args.cells)} --write {args.write}"
    text = costs.rates_text(Path(args.build) / "cache", args.cells, flow.provenance(command))
    Path(args.write).write_text(text)
    print(text, end="")
    return 0


def _compare_steps(args):
    worst = steps.compare(args.reference, args.build, args.corner, args.cells)
    for quantity, change in worst.items():
        print(steps.describe(quantity, change))
    missed = [quantity for quantity, change in worst.items() if change.ratio > 1]
    if missed:
        print(f"miss: {', '.join(missed)} moved by more than a tenth of the bound", file=sys.stderr)
    return 1 if missed else 0


def _unseen(args):
    signoff = bench.signoff_environment()
    gate = {"energy": unseen_energy.gate, "leakage": unseen_leakage.gate, "constraint": unseen_constraints.gate}[args.kind]
    library = bench.library_path(signoff.corner.name, args.build)
    figure, lines = gate(signoff, args.cells, args.jobs, signoff.folder / "build", library)
    for line in lines:
        print(line)
    print(f"{args.kind}_excess = {figure:.4g}")
    return 0


def _gate(args):
    signoff = bench.signoff_environment()
    library = bench.library_path(signoff.corner.name, args.build)
    if args.design == "three_state":
        error, lines = three_state_path.gate(signoff, library, args.jobs)
        for line in lines:
            print(line)
        print(f"three_state_path_error = {error:.4g}")
        return 0
    design = {"chain": chain.chain_design, "divider": chain.divider_design}[args.design]()
    energy, delay, lines = chain.gate(signoff, design, library, args.jobs)
    for line in lines:
        print(line)
    if args.design == "chain":
        print(f"chain_energy_error = {energy:.4g}")
        print(f"chain_path_delay_error = {delay:.4g}")
    else:
        print(f"flop_energy_error = {energy:.4g}")
    return 0


def _devices(args):
    corners = sweeps.device_corners()
    if args.corners:
        corners = [sweeps.device_corner(name) for name in args.corners]
    command = "python -m rejoule devices" + (f" --corners {' '.join(args.corners)}" if args.corners else "")
    build = Path(args.build)
    results = [flow.corner_run(corner, corner.models, args.jobs, build, command=command) for corner in corners]
    (build / "devices").mkdir(parents=True, exist_ok=True)
    (build / "devices" / "fits.csv").write_text(flow.fits_csv(results))

    failed = False
    for result in results:
        print(flow.summary_line(result))
        for miss in flow.judge(result):
            print(f"miss: {result.corner.name}: {miss}", file=sys.stderr)
            failed = True
        for miss in result.listed:
            print(f"listed miss: {result.corner.name}: {miss}")
    print(f"devices: {len(results)} corners, ngspice cpu {sum(result.cpu for result in results):.1f} s")

    if args.report:
        typical = next((result for result in results if result.corner.section == "mos_tt"
                        and result.corner.temp == sweeps.SECTION_TEMP), None)
        if typical is None:
            raise sweeps.DeviceError("the report needs the typical device corner")
        library = flow.library_file(args.library)
        models = flow.read_records(build / "devices" / typical.corner.name)
        rows = flow.cell_leakage(models, typical.corner.vdd, library)
        for row in rows:
            if row.missed:
                figure = row.failure or f"predicted over written {row.ratio:.3f}"
                print(f"listed miss: {row.cell} {row.when}: {figure}")
        Path(args.report).write_text(flow.report(results, typical, rows, command + f" --report {args.report}",
                                                        args.library))
    return 1 if failed else 0


def _device_bench(args):
    signoff = flow.device_environment()
    models = f".include {signoff.header}\n"
    build = signoff.folder / "build"
    if args.kind == "sweep":
        result, _, _ = flow.sweep_and_fit(signoff.corner, models, args.jobs, build)
        flow.stack(result, models, args.jobs, build)
        for miss in result.misses:
            print(f"miss: {miss}", file=sys.stderr)
        for miss in result.listed:
            print(f"listed miss: {miss}", file=sys.stderr)
        flow.print_figures(flow.fit_figures(result) + flow.stack_figures(result))
        return 0
    tables, paths, _ = flow.sweep(signoff.corner, models, args.jobs, build)
    errors, _ = playback.play(signoff.corner, models, tables, paths, args.jobs, build, f".include {signoff.netlist}\n")
    flow.print_figures(flow.playback_figures(errors))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rejoule")
    parser.add_argument("--build", default="build")
    commands = parser.add_subparsers(dest="command", required=True)

    cells = commands.add_parser("cells", help="characterise cells at corners into build/cells")
    cells.add_argument("--corners", nargs="+", required=True)
    cells.add_argument("--cells", nargs="+", required=True)
    cells.add_argument("--jobs", type=int, default=os.cpu_count())
    cells.add_argument("--fine-steps", action="store_true",
                       help="the fine step over every whole transient, to compare the step rule with")
    cells.set_defaults(handler=_cells)

    merge = commands.add_parser("merge", help="merge cell files into build/lib")
    merge.add_argument("--corners", nargs="+", required=True)
    merge.add_argument("--cells", nargs="+", required=True)
    merge.set_defaults(handler=_merge)

    off_grid = commands.add_parser("probe", help="off-grid probe of the delay and energy tables")
    off_grid.add_argument("--corner", required=True)
    off_grid.add_argument("--cells", nargs="+", required=True)
    off_grid.add_argument("--jobs", type=int, default=os.cpu_count())
    off_grid.add_argument("--report", required=True)
    off_grid.add_argument("--written", action="store_true",
                          help="start from the written axes (shipped points and grid.toml's inserts)")
    off_grid.set_defaults(handler=_probe)

    creeping = commands.add_parser("creep", help="energy drawn by floating nets after the window closes")
    creeping.add_argument("--corner", required=True)
    creeping.add_argument("--cells", nargs="+", required=True)
    creeping.add_argument("--jobs", type=int, default=os.cpu_count())
    creeping.add_argument("--report", required=True)
    creeping.set_defaults(handler=_creep)

    held = commands.add_parser("held-leakage", help="leakage of a three-state cell with its output floating and held")
    held.add_argument("--corner", required=True)
    held.add_argument("--cell", required=True)
    held.add_argument("--report", required=True)
    held.set_defaults(handler=_held)

    against = commands.add_parser("kit-constraints", help="the written constraint tables against the kit's, by type")
    against.add_argument("--corner", required=True)
    against.add_argument("--cells", nargs="+", required=True)
    against.add_argument("--library", required=True)
    against.set_defaults(handler=_kit_constraints)

    edges = commands.add_parser("constraint-probe", help="direct constraint searches along every edge of the "
                                "written constraint tables")
    edges.add_argument("--corner", required=True)
    edges.add_argument("--cells", nargs="+", required=True)
    edges.add_argument("--library", required=True)
    edges.add_argument("--jobs", type=int, default=os.cpu_count())
    edges.add_argument("--report", required=True)
    edges.set_defaults(handler=_constraint_probe)

    costed = commands.add_parser("costs", help="the table of CPU time a point of each cell's decks, from the cache")
    costed.add_argument("--cells", nargs="+", required=True)
    costed.add_argument("--write", default=str(costs.RATES))
    costed.set_defaults(handler=_costs)

    compare = commands.add_parser("compare-steps", help="a run's tables against a fine-step run of the same cells")
    compare.add_argument("--reference", required=True, help="build folder of the fine-step run")
    compare.add_argument("--corner", required=True)
    compare.add_argument("--cells", nargs="+", required=True)
    compare.set_defaults(handler=_compare_steps)

    unseen = commands.add_parser("unseen", help="an unseen-point gate, run by signoff as a [[bench]] command")
    unseen.add_argument("kind", choices=["energy", "leakage", "constraint"])
    unseen.add_argument("--cells", nargs="+", required=True)
    unseen.add_argument("--jobs", type=int, required=True, help="ngspice workers, the bench's own count")
    unseen.set_defaults(handler=_unseen)

    whole = commands.add_parser("gate", help="a whole-design gate, run by signoff as a [[bench]] command")
    whole.add_argument("design", choices=["chain", "divider", "three_state"])
    whole.add_argument("--jobs", type=int, required=True, help="ngspice workers, the bench's own count")
    whole.set_defaults(handler=_gate)

    swept = commands.add_parser("devices", help="Id tables, fit records and playback of the devices")
    swept.add_argument("--corners", nargs="+", help="device corners (default: every one)")
    swept.add_argument("--jobs", type=int, default=os.cpu_count())
    swept.add_argument("--report", help="the summary of the typical corner, in Markdown")
    swept.add_argument("--library", default="liberty/rejoule_sg13g2_typ_1p20V_25C.lib",
                       help="the written library whose leakage the fits are compared with")
    swept.set_defaults(handler=_devices)

    device_bench = commands.add_parser("device-bench", help="a device bench, run by signoff as a [[bench]] command")
    device_bench.add_argument("kind", choices=["sweep", "playback"])
    device_bench.add_argument("--jobs", type=int, required=True, help="ngspice workers, the bench's own count")
    device_bench.set_defaults(handler=_device_bench)

    args = parser.parse_args(argv)
    try:
        return args.handler(args)
    except (kit.KitError, CharacteriseError, run.RunError, writer.WriteError,
            bench.GateError, steps.StepError, sweeps.DeviceError, fits.FitError, MeasureError,
            kit_constraints.ComparisonError, constraints.ConstraintError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
