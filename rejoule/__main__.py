import argparse
import os
import sys
import time
from pathlib import Path

from . import characterise, kit, liberty, probe, run


def _cells(args):
    started = time.monotonic()
    own_start = os.times()
    build = Path(args.build)
    corners = [kit.corner(name) for name in args.corners]
    cells = [characterise.load_cell(name, corner) for corner in corners for name in args.cells]
    datas, tallies = characterise.characterise(cells, args.jobs, build)

    failed = False
    for data in datas:
        folder = build / "cells" / data.corner
        folder.mkdir(parents=True, exist_ok=True)
        data.save(folder / f"{data.cell}.json")
        target = folder / f"{data.cell}.lib"
        try:
            text = liberty.cell_group(data)
        except liberty.WriteError as error:
            print(f"error: {error}", file=sys.stderr)
            target.unlink(missing_ok=True)
            failed = True
            continue
        liberty.write_atomic(target, text)
        for miss in data.misses:
            print(f"miss: {data.cell} at {data.corner}: {miss['item']}: {miss['reason']}", file=sys.stderr)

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
        slews, loads = characterise.axes(corner.delay_axes)
        texts = []
        for cell in args.cells:
            path = build / "cells" / name / f"{cell}.lib"
            if not path.exists():
                print(f"miss: {cell} at {name} has no cell file and is left out of the library", file=sys.stderr)
                status = 1
                continue
            texts.append(path.read_text())
        target = build / "lib" / f"{liberty.library_name(name)}.lib"
        liberty.write_atomic(target, liberty.merge(liberty.header(corner, slews, loads), texts))
        print(f"wrote {target} with {len(texts)} of {len(args.cells)} cells")
    return status


def _probe(args):
    cells, rounds, tallies = probe.probe(args.corner, args.cells, args.jobs, Path(args.build))
    command = "make probe"
    text = probe.report(args.corner, cells, rounds, tallies, command)
    Path(args.report).write_text(text)
    print(text.split("## Result")[-1].strip())
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rejoule")
    parser.add_argument("--build", default="build")
    commands = parser.add_subparsers(dest="command", required=True)

    cells = commands.add_parser("cells", help="characterise cells at corners into build/cells")
    cells.add_argument("--corners", nargs="+", required=True)
    cells.add_argument("--cells", nargs="+", required=True)
    cells.add_argument("--jobs", type=int, default=os.cpu_count())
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
    off_grid.set_defaults(handler=_probe)

    args = parser.parse_args(argv)
    try:
        return args.handler(args)
    except (kit.KitError, characterise.CharacteriseError, run.RunError, liberty.WriteError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
