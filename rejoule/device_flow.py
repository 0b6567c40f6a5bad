import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import characterise, devices, fits, kit, leakage, playback, run
from .checks import bench, unseen_leakage
from .devices import DeviceError

STACK_DEVICE = devices.Device("sg13_lv_nmos", devices.REFERENCE_W, devices.REFERENCE_L, devices.REFERENCE_NG)
LEAKAGE_CELLS = ("sg13g2_a21oi_1", "sg13g2_buf_8")
LEAKAGE_CORNER = "typ_1p20V_25C"

# printed names and scales of fitted values that carry a unit
FIGURE_UNITS = {"i0": ("i0_na", 1e9), "k": ("k_ua", 1e6), "s": ("s_mv_per_decade", 1.0), "vt": ("vt_v", 1.0),
                "vtcc_low": ("vtcc_low_v", 1.0), "vtcc_vdd": ("vtcc_vdd_v", 1.0)}


@dataclass
class CornerResult:
    corner: devices.DeviceCorner
    records: dict = field(default_factory=dict)     # device name -> fits.Record
    played: playback.Errors = None
    stack: leakage.Stack = None
    stack_hand: tuple = (math.nan, math.nan)         # factor and middle node in V from n and eta
    failures: list = field(default_factory=list)
    op_errors: dict = field(default_factory=dict)    # device name -> table against .op, relative
    cpu: float = 0.0

    @property
    def slope_error(self):
        errors = [record.slope_error for record in self.records.values()]
        return max(errors) if errors and all(math.isfinite(e) for e in errors) else math.nan

    @property
    def misses(self):
        return [f"{name}: {miss}" for name, record in self.records.items() for miss in record.misses]


def short_name(device):
    return f"{device.polarity}mos_w{devices.micron(device.w)}"


def sweep(corner, models, jobs, build):
    """Id tables of every device at one corner, written to their files, and the CPU seconds."""
    tables, tally = devices.sweep(corner, models, jobs, build)
    paths = {}
    for name, table in tables.items():
        path = devices.table_path(build, corner.name, name)
        devices.write_table(path, table)
        paths[name] = path.resolve()
    return tables, paths, tally.ngspice_cpu


def sweep_and_fit(corner, models, jobs, build):
    """Id tables of every device at one corner, their fit records from the files read back, and
    the .op check of one entry each."""
    result = CornerResult(corner)
    tables, paths, result.cpu = sweep(corner, models, jobs, build)
    volts = fits.corner_voltages()
    for name, path in paths.items():
        result.records[name] = fits.fit_table(devices.read_table(path), volts)
    result.op_errors, tally = devices.op_check(corner, models, tables, jobs, build)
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
    if not record.misses:
        result.stack_hand = leakage.stack_hand(leakage.OffModel.from_record(record))


def corner_run(corner, models, jobs, build, command):
    """Tables, fit records, stack factor and playback of one corner; the records are written beside the tables."""
    result, tables, paths = sweep_and_fit(corner, models, jobs, build)
    for name, record in result.records.items():
        path = devices.table_path(build, corner.name, name).with_suffix(".toml")
        path.write_text(fits.record_text(record, command))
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
    for check, value in ((devices.check_op, result.op_errors), (fits.check_slope, result.slope_error)):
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
        for name, fit in record.fits.items():
            for key, value in fit.values.items():
                label, scale = FIGURE_UNITS.get(key, (key, 1.0))
                lines.append((f"{prefix}_{name}_{label}", scale * value))
            if math.isfinite(fit.rms):
                lines.append((f"{prefix}_{name}_rms_pct", fit.rms))
                lines.append((f"{prefix}_{name}_worst_pct", fit.worst))
            if fit.points:
                lines.append((f"{prefix}_{name}_points", fit.points))
    lines.append(("fit_misses", len(result.misses)))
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


# cell leakage from the fits

def cell_leakage(records, vdd, library_path):
    """(cell, when, predicted W, written W) of every written leakage state of the leakage cells."""
    widths = {}
    for cell_name in LEAKAGE_CELLS:
        for device in kit.cdl_cell(cell_name).devices:
            sized = devices.Device.from_cdl(device, cell_name)
            widths.setdefault(sized.model, set()).add(round(sized.w / sized.ng * 1e9))
    if any(len(found) != 1 for found in widths.values()):
        raise DeviceError(f"the cells' fingers have more than one width: {widths}")
    models = leakage.leakage_models(records, {model: found.pop() * 1e-9 for model, found in widths.items()})

    library = bench.read_library(library_path)
    corner = kit.corner(LEAKAGE_CORNER)
    rows = []
    for cell_name in LEAKAGE_CELLS:
        cell = characterise.load_cell(cell_name, corner)
        cdl = kit.cdl_cell(cell_name)
        sizes = leakage.cell_sizes(cdl)
        for levels, written in unseen_leakage.written_leakage(library, cell, library_path):
            supply, _ = leakage.predict_cell(cdl, levels, models, vdd, sizes)
            rows.append((cell_name, cell.when_state(levels), vdd * supply, written))
    return rows


# report

def _number(value, digits=4):
    return f"{value:.{digits}g}" if math.isfinite(value) else "miss"


def report(results, typical, cell_rows, command, library_path):
    lines = [
        "# Device fits",
        "",
        f"Made by `{command}`. The Id tables and the fit records of every device and corner are in",
        "build/devices/ and are not committed.",
        "",
        f"## Fit records at {typical.corner.name}",
        "",
        "Residuals are in per cent of the current, over the fit's points.",
        "",
        "| device | fit | values | points | RMS residual | worst residual |",
        "|---|---|---|---|---|---|",
    ]
    for name, record in typical.records.items():
        for fit_name, fit in record.fits.items():
            if fit.miss:
                values = f"miss: {fit.miss}"
            else:
                values = ", ".join(f"{key} = {_number(value)}" for key, value in fit.values.items())
            residuals = (f"{fit.rms:.2f}%", f"{fit.worst:.2f}%") if math.isfinite(fit.rms) else ("", "")
            lines.append(f"| {name} | {fit_name} | {values} | {fit.points} | {residuals[0]} | {residuals[1]} |")
    supplies = {tuple(record.fits["alpha_power"].extra.get("supplies", ())) for record in typical.records.values()}
    lines += [
        "",
        "The alpha-power fit uses the supplies on the table's diagonal (Vgs = Vds, every 50 mV) at least",
        f"{fits.OVERDRIVE * 1000:g} mV above VTcc at VDD and more than {fits.UNSEEN * 1000:g} mV from every Liberty corner voltage. "
        f"At {typical.corner.name} these are {'; '.join(', '.join(f'{v:g}' for v in found) for found in sorted(supplies))} V.",
        "The subthreshold fit and the slope take Vds = VDD and the points two to four decades below the",
        "constant-current threshold, with VT fixed at VTcc there, so I0 is the current the fit gives at VTcc.",
        "",
        "## Every corner",
        "",
        "| corner | table against .op | first drain interval without its added points | slope invariant (worst of four devices) | stack factor | stack factor of the channel | stack factor by hand | playback delay | playback energy | playback crowbar | playback Id | misses |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        excesses = result.played.excesses() if result.played else {}
        lines.append(
            f"| {result.corner.name} | {_number(100 * max(result.op_errors.values(), default=math.nan), 3)}% | "
            f"{_number(max(coarse_error(record.table) for record in result.records.values()), 3)} | "
            f"{_number(100 * result.slope_error, 3)}% | "
            f"{_number(result.stack.factor if result.stack else math.nan, 3)} | "
            f"{_number(result.stack.channel_factor if result.stack else math.nan, 3)} | "
            f"{_number(result.stack_hand[0], 3)} | " + " | ".join(_number(excesses.get(key, math.nan), 3)
                                                          for key in ("delay", "energy", "crowbar", "current")) +
            f" | {len(result.misses) + len(result.failures)} |")
    lines += [
        "",
        f"The table column is the worst difference of each table's entry at Vgs {devices.OP_VGS:g} V and Vds VDD from a",
        "separate .op with the device wired as in a cell (the pmos source at the supply). The next column",
        f"is the worst error, over the Id bound, that linear interpolation between Vds = 0 and {devices.FINE_STOP * 1000:g} mV would",
        f"make at {devices.FINE_STOP * 500:g} mV, where the drain factor 1 - exp(-Vds/(kT/q)) bends most; the tables hold",
        f"points every {devices.FINE_STEP * 1000:g} mV in that interval, so the playback's Id column does not meet it.",
        "The playback columns are the worst error over the bound (5% or 2 ps, 5% or 0.2 fJ, 5% or 1 pA),",
        f"at a {playback.SLEW * 1e9:g} ns input transition into {playback.LOAD * 1e15:g} fF, both edges, and for Id at every interval",
        "midpoint of both devices' tables. The stack factor is the off current of one sg13_lv_nmos",
        "(1.0 um by 0.13 um) over that of two in series at VDD, against the chapter's \"about ten times\"",
        "(\"Subthreshold conduction\"); the channel figure leaves out the leakage from each drain at VDD",
        "to its gate, which the stack does not change, and the hand figure uses the fitted n and eta",
        "and leaves out the upper device's body effect.",
        "",
    ] + stack_notes(typical) + [
        "",
        f"## Leakage of the cells from the fits at {typical.corner.name}",
        "",
        f"Each state of the written library ({library_path}) is predicted from the subthreshold fits of the",
        "finger widths (0.74 um nmos, 1.12 um pmos), scaled to each device's width, with every",
        "conducting device a short and each floating node balanced between the off devices around it.",
        "Gate and junction leakage are not in the fits.",
        "",
        "| cell | state | predicted (pW) | written (pW) | predicted over written |",
        "|---|---|---|---|---|",
    ]
    for cell, when, predicted, written in cell_rows:
        lines.append(f"| {cell} | {when} | {1e12 * predicted:.4g} | {1e12 * written:.4g} | {predicted / written:.3f} |")
    return "\n".join(lines) + "\n"


def coarse_error(table):
    """Worst error of linear interpolation at Vds 12.5 mV from 0 and 25 mV alone, over the Id bound."""
    middle = table.column(devices.FINE_STOP / 2)
    guess = (table.column(0.0) + table.column(devices.FINE_STOP)) / 2
    return float(np.max(playback.excess(guess, middle, playback.CURRENT_FLOOR)))


def stack_notes(typical):
    """Why the stack factor falls short of the hand figure, from the typical corner's own numbers."""
    record = typical.records[STACK_DEVICE.name]
    model = leakage.OffModel.from_record(record)
    table = record.table
    low = table.at(0.0, fits.DIBL_LOW) / model.current(0.0, fits.DIBL_LOW)
    high = table.at(0.0, table.vdd) / model.current(0.0, table.vdd)
    stack = typical.stack
    return [
        f"At {typical.corner.name} the table's off current at Vgs = 0 is {high:.3g} times the fits' at Vds = VDD but",
        f"{low:.3g} times at Vds = {fits.DIBL_LOW * 1000:g} mV, where the lower device of the stack sits (its middle node settles at",
        f"{1000 * stack.middle:.3g} mV). The drain dependence of the off current is weaker than eta, which is taken at",
        "the constant-current threshold, gives it, so the hand figure is high. Of the stack's supply",
        f"current, {100 * stack.stacked_gate / stack.stacked:.3g}% leaks from the upper drain to its gate and does not pass the stack.",
    ]


def fits_csv(results):
    lines = ["corner,device,fit,key,value,points,rms_residual_pct,worst_residual_pct,miss"]
    for result in results:
        for name, record in result.records.items():
            for fit_name, fit in record.fits.items():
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
