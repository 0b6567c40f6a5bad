import datetime
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..cells.cell import load_cell
from ..checks import bench, unseen_leakage
from ..liberty import kit
from ..spice import run
from . import fits, floor, leakage, playback, records, subthreshold, sweeps
from .sweeps import DeviceError

STACK_DEVICE = sweeps.Device("sg13_lv_nmos", sweeps.REFERENCE_W, sweeps.REFERENCE_L, sweeps.REFERENCE_NG)
LEAKAGE_CORNER = "typ_1p20V_25C"
RATIO_LOW, RATIO_HIGH = 0.8, 1.25
CHAPTER_STACK = 10

# printed names and scales of fitted values that carry a unit
FIGURE_UNITS = {"k": ("k_ua", 1e6), "s": ("s_mv_per_decade", 1.0), "vt": ("vt_v", 1.0), "vt0": ("vt0_v", 1.0),
                "vt_vdd": ("vt_vdd_v", 1.0), "kv": ("kv_v", 1.0), "vk": ("vk_v", 1.0), "lambda": ("lambda_per_v", 1.0)}


@dataclass
class CornerResult:
    corner: sweeps.DeviceCorner
    records: dict = field(default_factory=dict)     # device name -> records.Record
    played: playback.Errors = None
    stack: leakage.Stack = None
    stack_hand: tuple = (math.nan, math.nan)         # factor and middle node in V from n and eta
    failures: list = field(default_factory=list)
    op_errors: dict = field(default_factory=dict)    # device name -> table against .op, relative
    cpu: float = 0.0

    @property
    def slope_error(self):
        """Worst of the devices whose window was long enough; a short window is a listed miss."""
        errors = [record.slope_error for record in self.records.values() if not record.slope.listed]
        return max(errors) if errors and all(math.isfinite(e) for e in errors) else math.nan

    @property
    def misses(self):
        return [f"{name}: {miss}" for name, record in self.records.items() for miss in record.misses]

    @property
    def listed(self):
        return [f"{name}: {miss}" for name, record in self.records.items() for miss in record.listed]


def device_environment(environ=None):
    """Signoff's corner for a device bench, which must be one of the device corners."""
    def read_corner(found):
        try:
            corner = sweeps.device_corner(found["SIGNOFF_CORNER"])
        except DeviceError as error:
            raise bench.GateError(str(error)) from None
        if corner.section != f"mos_{found['SIGNOFF_PROCESS']}":
            raise bench.GateError(f"SIGNOFF_PROCESS is {found['SIGNOFF_PROCESS']}, but {corner.name} needs section {corner.section}")
        return corner
    return bench.environment(environ, read_corner, ("SIGNOFF_PROCESS",))


def short_name(device):
    return f"{device.polarity}mos_w{sweeps.micron(device.w)}"


def sweep(corner, models, jobs, build):
    """Id tables of every device at one corner, written to their files, and the CPU seconds."""
    tables, tally = sweeps.sweep(corner, models, jobs, build)
    paths = {}
    for name, table in tables.items():
        path = sweeps.table_path(build, corner.name, name)
        sweeps.write_table(path, table)
        paths[name] = path.resolve()
    return tables, paths, tally.ngspice_cpu


def floors(corner, models, jobs, build, device_list=None):
    """Gate and junction leakage of every device at one corner, keyed by device name."""
    device_list = device_list or sweeps.devices()
    decks = [floor.floor_deck(device, corner.name, models, corner.vdd) for device in device_list]
    results, tally = run.run_decks(decks, jobs, build, f"floors {corner.name}: ")
    found = {}
    for device, result in zip(device_list, results):
        try:
            found[device.name] = floor.floor_from_result(result, device, subthreshold.FAMILY[0], corner.vdd)
        except run.RunError as error:
            raise DeviceError(f"floor of {device.name} at {corner.name}: {error}") from None
    return found, tally.ngspice_cpu


def sweep_and_fit(corner, models, jobs, build):
    """Id tables of every device at one corner, their floors, the records fitted to the files read
    back, and the .op check of one entry each."""
    result = CornerResult(corner)
    tables, paths, result.cpu = sweep(corner, models, jobs, build)
    found, cpu = floors(corner, models, jobs, build)
    result.cpu += cpu
    volts = fits.corner_voltages()
    for name, path in paths.items():
        result.records[name] = records.fit_table(sweeps.read_table(path), found[name], volts)
    result.op_errors, tally = sweeps.op_check(corner, models, tables, jobs, build)
    result.cpu += tally.ngspice_cpu
    return result, tables, paths


def stack(result, models, jobs, build):
    deck = leakage.stack_deck(STACK_DEVICE, result.corner.name, models, result.corner.vdd)
    (run_result,), tally = run.run_decks([deck], jobs, build, f"stack {result.corner.name}: ")
    result.cpu += tally.ngspice_cpu
    try:
        result.stack = leakage.stack_measured(run_result)
    except run.RunError as error:
        raise DeviceError(f"stack at {result.corner.name}: {error}") from None
    # a fit that missed is printed as a miss of its own, and the stack has no hand figure then
    record = result.records[STACK_DEVICE.name]
    if not record.fits["subthreshold"].miss:
        model = records.Leakage(record.table.device, record.table.corner, record.channel(), record.floor)
        result.stack_hand = leakage.stack_hand(model, result.corner.vdd)


def corner_run(corner, models, jobs, build, command):
    """Tables, fit records, stack factor and playback of one corner; the records are written beside the tables."""
    result, tables, paths = sweep_and_fit(corner, models, jobs, build)
    for name, record in result.records.items():
        path = sweeps.table_path(build, corner.name, name).with_suffix(".toml")
        path.write_text(records.record_text(record, command))
    try:
        stack(result, models, jobs, build)
    except DeviceError as error:
        result.failures.append(str(error))
    result.played, cpu = playback.play(corner, models, tables, paths, jobs, build)
    result.cpu += cpu
    return result


def judge(result):
    """Every miss of one corner: fits, the .op check, invariant 4 and the playback bounds."""
    found = result.misses + result.failures
    for check, value in ((sweeps.check_op, result.op_errors), (subthreshold.check_slope, result.slope_error)):
        try:
            check(value)
        except (DeviceError, fits.FitError) as error:
            found.append(str(error))
    if result.played:
        found += [f"playback {name} error is {value:.3g} of its bound"
                  for name, value in result.played.excesses().items() if not value <= 1]
    return found


def summary_line(result):
    stack = result.stack
    factors = (f"{stack.factor:.3g} (channel {stack.channel_factor:.3g}, by hand {_number(result.stack_hand[0], 3)})"
               if stack else "miss")
    excesses = result.played.excesses()
    return (f"{result.corner.name}: slope invariant {_number(100 * result.slope_error, 3)}%, stack factor {factors}, "
            "playback " + ", ".join(f"{name} {value:.3g}" for name, value in excesses.items()))


# figures printed for signoff

def fit_figures(result):
    lines = []
    for record in result.records.values():
        prefix = short_name(record.table.device)
        for name, fit in list(record.fits.items()) + [("slope", record.slope)]:
            for key, value in fit.values.items():
                label, scale = FIGURE_UNITS.get(key, (key, 1.0))
                lines.append((f"{prefix}_{name}_{label}", scale * value))
            if math.isfinite(fit.rms):
                lines.append((f"{prefix}_{name}_rms_pct", fit.rms))
                lines.append((f"{prefix}_{name}_worst_pct", fit.worst))
            if fit.points:
                lines.append((f"{prefix}_{name}_points", fit.points))
        if "window_decades" in record.slope.extra:
            lines.append((f"{prefix}_slope_window_decades", record.slope.extra["window_decades"]))
        for name, score in record.held_out.items():
            lines.append((f"{prefix}_{name}_held_out_median_pct", 100 * score.median))
            lines.append((f"{prefix}_{name}_held_out_worst_pct", 100 * score.worst))
    lines.append(("fit_misses", len(result.misses)))
    lines.append(("listed_misses", len(result.listed)))
    lines.append(("table_op_error_pct", 100 * max(result.op_errors.values())))
    if math.isfinite(result.slope_error):
        lines.append(("slope_error_pct", 100 * result.slope_error))
    return lines


def stack_figures(result):
    lines = []
    if result.stack:
        lines += [("stack_factor", result.stack.factor), ("stack_factor_channel", result.stack.channel_factor),
                  ("stack_middle_mv", 1000 * result.stack.middle),
                  ("stack_gate_share_pct", 100 * result.stack.stacked_gate / result.stack.stacked)]
    if math.isfinite(result.stack_hand[0]):
        lines += [("stack_factor_hand", result.stack_hand[0]), ("stack_middle_hand_mv", 1000 * result.stack_hand[1])]
    return lines


def playback_figures(errors):
    lines = [(f"playback_{name}_excess", value) for name, value in errors.excesses().items()]
    for edge, (direct, played) in errors.delay.items():
        lines += [(f"delay_{edge}_ps", 1e12 * direct), (f"playback_delay_{edge}_ps", 1e12 * played)]
    for edge, (direct, played) in errors.energy.items():
        lines += [(f"energy_{edge}_fj", 1e15 * direct), (f"playback_energy_{edge}_fj", 1e15 * played)]
    lines += [("crowbar_ua", 1e6 * errors.crowbar[0]), ("playback_crowbar_ua", 1e6 * errors.crowbar[1]),
              ("playback_transfer_mv", errors.transfer_mv), ("playback_threshold_mv", errors.threshold_mv)]
    return lines


def print_figures(lines):
    for name, value in lines:
        print(f"{name} = {value:.6g}")


# cell leakage from the records

@dataclass
class CellState:
    cell: str
    when: str
    written: float          # W
    predicted: float = math.nan
    floating: dict = field(default_factory=dict)
    failure: str = ""

    @property
    def ratio(self):
        return self.predicted / self.written

    @property
    def missed(self):
        return bool(self.failure) or not RATIO_LOW <= self.ratio <= RATIO_HIGH


def read_records(folder):
    paths = sorted(Path(folder).glob("*.toml"))
    if not paths:
        raise DeviceError(f"{folder}: no fit records")
    return [records.read_record(path) for path in paths]


def cell_leakage(models, vdd, library_path):
    """Every written leakage state of every cell of the library against its prediction from the records."""
    library = bench.read_library(library_path)
    corner = kit.corner(LEAKAGE_CORNER)
    rows = []
    for group in library.get_groups("cell"):
        cell_name = bench.text(group.args[0])
        cell = load_cell(cell_name, corner)
        cdl = kit.cdl_cell(cell_name)
        for levels, written in unseen_leakage.written_leakage(library, cell, library_path):
            row = CellState(cell_name, cell.when_state(levels), written)
            given = {pin: levels[pin] for pin in cell.inputs}
            if cell.storage:
                # a latch's loop holds its level by its own feedback, which no rail reaches
                given.update(cell.storage.node_levels(levels))
            try:
                row.predicted, row.floating = leakage.predict_cell(cdl, given, models, vdd)
            except DeviceError as error:
                row.failure = str(error)
            rows.append(row)
    return rows


# report

def _number(value, digits=4):
    return f"{value:.{digits}g}" if math.isfinite(value) else "miss"


def provenance(command):
    commit, changed = run.source("rejoule")
    return (f"`{command}` on commit {commit or 'unknown'}"
            f"{' with local changes to ' + ', '.join(changed) if changed else ''}, {datetime.date.today().isoformat()}")


def _score(record, name):
    found = record.held_out.get(name)
    if not found:
        return "miss | miss"
    mark = " (miss)" if found.missed else ""
    return f"{100 * found.median:.1f}% | {100 * found.worst:.1f}%{mark}"


def held_out_table(results):
    lines = [
        "| corner | device | subthreshold median | subthreshold worst | alpha-power on the diagonal median | "
        "alpha-power on the diagonal worst | alpha-power with drain median | alpha-power with drain worst |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        for name, record in result.records.items():
            lines.append(f"| {result.corner.name} | {short_name(record.table.device)} | {_score(record, 'subthreshold')} | "
                         f"{_score(record, 'alpha_power')} | {_score(record, 'alpha_drain')} |")
    return lines


def fit_points(record):
    """(fit, drain voltages, diagonal supplies) of every fit of a record."""
    found = []
    for name, fit in list(record.fits.items()) + [("slope", record.slope)]:
        drains = fit.extra.get("drains", [record.table.vdd] if name == "slope" else [])
        found.append((name, [float(v) for v in drains], [float(v) for v in fit.extra.get("supplies", [])]))
    return found


def fit_points_table(result):
    lines = ["| device | fit | drain voltages (V) | diagonal supplies (V) |", "|---|---|---|---|"]
    for name, record in result.records.items():
        for fit, drains, supplies in fit_points(record):
            lines.append(f"| {name} | {fit} | {', '.join(f'{v:g}' for v in drains) or 'none'} | "
                         f"{', '.join(f'{v:g}' for v in supplies) or 'none'} |")
    return lines


def form_table(results):
    """Median and worst RMS residual of each candidate form of the subthreshold record."""
    residuals = {form: [] for form in subthreshold.FORMS}
    for result in results:
        for record in result.records.values():
            for form in subthreshold.FORMS:
                fit = subthreshold.subthreshold(record.table, record.floor, form)
                residuals[form].append(fit.rms if not fit.miss else math.nan)
    lines = ["| form | drain terms | median RMS residual | worst RMS residual | records that missed |", "|---|---|---|---|---|"]
    terms = {"linear": "eta Vds", "saturating": "eta vk (1 - exp(-Vds/vk))",
             "saturating_slope": "eta vk (1 - exp(-Vds/vk)), n + n1 (Vds - VDD)"}
    for form, found in residuals.items():
        values = np.array(found)
        good = values[np.isfinite(values)]
        lines.append(f"| {form} | {terms[form]} | {_number(float(np.median(good)) if good.size else math.nan, 3)}% | "
                     f"{_number(float(good.max()) if good.size else math.nan, 3)}% | {int(np.sum(~np.isfinite(values)))} |")
    return lines


def report(results, typical, cell_rows, command, library_path):
    lines = [
        "# Device fits",
        "",
        f"Run: {provenance(command)}. The Id tables and the fit records of every device and corner are in",
        "build/devices/ and are not committed.",
        "",
        "## Held out",
        "",
        f"No fit sees Vds = {records.HELD_OUT:g} V, the diagonal's point there included (the fits' points are listed",
        f"below). The subthreshold record (with the floor added) is compared with the table at {records.HELD_OUT:g} V below its",
        f"own VT less {records.HELD_OUT_MARGIN:g} V, and the alpha-power record with drain above its own VT plus {records.HELD_OUT_MARGIN:g} V. The diagonal",
        "alpha-power record has no drain term and claims nothing off the diagonal, so it is compared on the",
        "diagonal at the supplies that its fit leaves out for lying within "
        f"{fits.UNSEEN * 1000:g} mV of a Liberty corner voltage.",
        f"Errors are in per cent of the table's current, and a worst error above {100 * records.HELD_OUT_LIMIT:g}% is a listed miss (miss).",
        "",
    ] + held_out_table(results) + [
        "",
        f"## Points of each fit at {typical.corner.name}",
        "",
        "Drain voltages are the table's columns that a fit reads; diagonal supplies are its points at",
        "Vgs = Vds. The slope S is read from the column at VDD.",
        "",
    ] + fit_points_table(typical) + [
        "",
        "## Subthreshold record",
        "",
        "Id = Icc exp((Vgs - VT0 + eta(Vds) Vds)/(n(Vds) kT/q)) (1 - exp(-Vds/(kT/q))) is fitted in the log of",
        "the channel's current at Vds = " + ", ".join(f"{v:g}" for v in subthreshold.FAMILY) + " V and VDD, where Icc is the",
        f"constant-current threshold's {fits.VTCC_CURRENT * 1e9:g} nA times W/L. The channel's current is the table's less the floor",
        "(below). Each drain voltage contributes the points from two decades below Icc down to ten times",
        "its floor. The forms of the drain terms were fitted to every device and corner, each adding to",
        "the one before:",
        "",
    ] + form_table(results) + [
        "",
        f"The record takes the last form ({subthreshold.FORM}), which has the lowest residuals. Its n is the slope",
        "factor at VDD, which invariant 4 uses.",
        "",
        "The floor of each device is measured in a run of its own with a source on every terminal: at",
        "Vgs = 0 the current leaving through the gate (drain-to-gate tunnelling) and through the bulk",
        "(the drain junction) at every drain voltage of the sweep from the family's lowest to VDD, which",
        "is the drain current less the channel's share, and the gate current at Vgs = VDD with drain,",
        "source and bulk at 0. An on device with its drain and source together at a swept channel",
        "voltage and its bulk at its rail gives the gate current at every gate-to-channel voltage up to",
        "VDD, as a channel at a floating node puts it. Between the measured voltages the floor and the",
        "gate current are interpolated log-linearly.",
        "",
        "The alpha-power record with drain is Sakurai and Newton's form with lambda, fitted on the",
        "diagonal and at Vds = " + ", ".join(f"{v:g}" for v in fits.DRAIN_FAMILY) + " V and VDD, from "
        f"{fits.OVERDRIVE * 1000:g} mV above VTcc at VDD. The diagonal record stays",
        "the one for the delay ratio.",
        "",
        f"## Fit records at {typical.corner.name}",
        "",
        "Residuals are in per cent of the current, over the fit's points.",
        "",
        "| device | fit | values | points | RMS residual | worst residual |",
        "|---|---|---|---|---|---|",
    ]
    for name, record in typical.records.items():
        for fit_name, fit in list(record.fits.items()) + [("slope", record.slope)]:
            if fit.miss:
                values = f"miss: {fit.miss}"
            else:
                values = ", ".join(f"{key} = {_number(value)}" for key, value in fit.values.items())
            residuals = (f"{fit.rms:.2f}%", f"{fit.worst:.2f}%") if math.isfinite(fit.rms) else ("", "")
            lines.append(f"| {name} | {fit_name} | {values} | {fit.points} | {residuals[0]} | {residuals[1]} |")
        floor = record.floor
        lines.append(f"| {name} | floor at VDD | gate {floor.gate[-1]:.3g} A, junction {floor.junction[-1]:.3g} A, "
                     f"Ig at Vgs = VDD {floor.gate_on:.3g} A ({floor.gate_on_per_area * 1e-12:.3g} A/um2) | | | |")
    lines += [
        "",
        "## Every corner",
        "",
        "| corner | table against .op | first drain interval without its added points | slope invariant (worst device with a window) | shortest slope window (decades) | playback delay | playback energy | playback crowbar | playback Id | fit misses | listed misses |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        excesses = result.played.excesses() if result.played else {}
        shortest = min(record.slope.extra.get("window_decades", math.nan) for record in result.records.values())
        lines.append(
            f"| {result.corner.name} | {_number(100 * max(result.op_errors.values(), default=math.nan), 3)}% | "
            f"{_number(max(coarse_error(record.table) for record in result.records.values()), 3)} | "
            f"{_number(100 * result.slope_error, 3)}% | {_number(shortest, 3)} | " +
            " | ".join(_number(excesses.get(key, math.nan), 3) for key in ("delay", "energy", "crowbar", "current")) +
            f" | {len(result.misses) + len(result.failures)} | {len(result.listed)} |")
    lines += [
        "",
        f"The table column is the worst difference of each table's entry at Vgs {sweeps.OP_VGS:g} V and Vds VDD from a",
        "separate .op with the device wired as in a cell (the pmos source at the supply). The next column",
        f"is the worst error, over the Id bound, that linear interpolation between Vds = 0 and {sweeps.FINE_STOP * 1000:g} mV would",
        f"make at {sweeps.FINE_STOP * 500:g} mV, where the drain factor 1 - exp(-Vds/(kT/q)) bends most; the tables hold",
        f"points every {sweeps.FINE_STEP * 1000:g} mV in that interval, so the playback's Id column does not meet it.",
        "Invariant 4 compares S, the inverse slope of log10(Id) against Vgs in the table's own column at",
        "VDD from two decades below Icc down to ten times the floor, with n kT/q ln10 from the record's n.",
        f"A window shorter than {subthreshold.WINDOW_DECADES:g} decade is a listed miss and that device has no figure. "
        "The playback columns are",
        "the worst error over the bound (5% or 2 ps, 5% or 0.2 fJ, 5% or 1 pA),",
        f"at a {playback.SLEW * 1e9:g} ns input transition into {playback.LOAD * 1e15:g} fF, both edges, and for Id at every interval",
        "midpoint of both devices' tables.",
        "",
        "## Stack factor",
        "",
        "The off current of one sg13_lv_nmos (1.0 um by 0.13 um) over that of two in series at VDD, every",
        f"gate at 0, three ways: simulated, by hand from the same device's record (its channel with eta(Vds)",
        "and its floor, the middle node solved where the paths into it balance, the upper device's body",
        f"effect left out), and the chapter's \"about {CHAPTER_STACK} times\" (\"Subthreshold conduction\"). The channel column",
        "leaves out the leakage from each drain at VDD to its gate, which the stack does not change.",
        "",
        "| corner | simulated | simulated, channel only | by hand | chapter | middle node simulated (mV) | middle node by hand (mV) |",
        "|---|---|---|---|---|---|---|",
    ]
    for result in results:
        stack = result.stack
        lines.append(f"| {result.corner.name} | {_number(stack.factor if stack else math.nan, 3)} | "
                     f"{_number(stack.channel_factor if stack else math.nan, 3)} | {_number(result.stack_hand[0], 3)} | "
                     f"{CHAPTER_STACK} | {_number(1000 * stack.middle if stack else math.nan, 3)} | "
                     f"{_number(1000 * result.stack_hand[1], 3)} |")
    lines += [
        "",
        f"## Leakage of the cells from the records at {typical.corner.name}",
        "",
        f"Each leakage state of the written library ({library_path}) is predicted from the records of",
        f"{typical.corner.name} as they were written and read back. Each device takes the record of its model whose",
        "finger width is nearest its own, scaled by width: the channel with eta(Vds) and no body effect,",
        "the gate current of each on device at its own gate-to-channel voltage (per area), and the",
        "drain-to-gate and junction floor at each terminal's own voltage. Every conducting device is a short, and each",
        "floating node is solved where the paths into it balance. The power is the sum over every path of",
        "its current times the voltage across it, which is what the supply and the high inputs deliver,",
        f"as leakage_power is written. A ratio outside {RATIO_LOW:g} to {RATIO_HIGH:g} is a listed miss (miss).",
        "",
        "| cell | state | predicted (pW) | written (pW) | predicted over written | floating nodes (mV) |",
        "|---|---|---|---|---|---|",
    ]
    for row in cell_rows:
        if row.failure:
            lines.append(f"| {row.cell} | {row.when} | not predicted: {row.failure} | {1e12 * row.written:.4g} | miss | |")
            continue
        nodes = ", ".join(f"{node} {1000 * volts:.0f}" for node, volts in row.floating.items())
        mark = " (miss)" if row.missed else ""
        lines.append(f"| {row.cell} | {row.when} | {1e12 * row.predicted:.4g} | {1e12 * row.written:.4g} | "
                     f"{row.ratio:.3f}{mark} | {nodes} |")
    return "\n".join(lines) + "\n"


def coarse_error(table):
    """Worst error of linear interpolation at Vds 12.5 mV from 0 and 25 mV alone, over the Id bound."""
    middle = table.column(sweeps.FINE_STOP / 2)
    guess = (table.column(0.0) + table.column(sweeps.FINE_STOP)) / 2
    return float(np.max(playback.excess(guess, middle, playback.CURRENT_FLOOR)))


def fits_csv(results):
    lines = ["corner,device,fit,key,value,points,rms_residual_pct,worst_residual_pct,miss"]
    for result in results:
        for name, record in result.records.items():
            for fit_name, fit in list(record.fits.items()) + [("slope", record.slope)]:
                rows = list(fit.values.items()) or [("", math.nan)]
                for key, value in rows:
                    lines.append(f"{result.corner.name},{name},{fit_name},{key},{value:.6g},{fit.points},"
                                 f"{fit.rms:.4g},{fit.worst:.4g},\"{fit.miss}\"")
    return "\n".join(lines) + "\n"


def library_file(path):
    path = Path(path)
    if not path.is_file():
        raise DeviceError(f"{path}: no library to compare the cells' leakage with")
    return path
