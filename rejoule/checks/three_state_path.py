from dataclasses import replace

from ..spice import run
from ..spice.measure import MeasureError
from . import chain
from .bench import GateError

NETLIST = chain.STA / "ebufn_2_inv_1.v"
ENABLE = "te_b"        # the driver's enable, low for every edge
Z_LOADS = (0.0, 0.05e-12)   # F on the driver's Z beside the inverter's pin
SLEW = 0.05e-9              # s, A's transition (20% to 80%)
LOAD = 0.005e-12            # F on the inverter's output
PERIOD = 2e-9


def design(z_load):
    """a rising and falling with the driver enabled, and z loaded with z_load beside the inverter."""
    vectors = [{"a": False, ENABLE: False}, {"a": True, ENABLE: False}, {"a": False, ENABLE: False}]
    return chain.Design(NETLIST.name, NETLIST.stem, vectors, [("a", 1), ("a", 2)], PERIOD, SLEW, LOAD,
                        net_loads={"z": z_load} if z_load else {})


def describe(z_load, edge, mode, delay, arrival):
    return (f"z loaded with {z_load * 1e12:g} pF, a {edge}, {ENABLE} {mode}: {delay * 1e12:.4g} ps in "
            f"ngspice, {arrival * 1e12:.4g} ps from OpenSTA, error {abs(arrival - delay) / delay:.4f}")


def gate(signoff, library, jobs):
    """(worst error of OpenSTA's arrival at the inverter's output against ngspice, lines to print),
    over both A edges and every Z load, with the enable held by case analysis and timed."""
    netlist = chain.read_netlist(NETLIST)
    cells = chain.library_cells(library, netlist)
    designs = [design(z_load) for z_load in Z_LOADS]
    stop = chain.stop_time(designs[0])
    decks = []
    for number, found in enumerate(designs):
        deck = chain.spice_deck(signoff, found, netlist, stop)
        decks.append(replace(deck, name=f"{deck.name}_{number}"))
    results, _ = run.run_decks(decks, jobs, signoff.folder / "build")

    errors, lines = [], []
    for number, (z_load, found, result) in enumerate(zip(Z_LOADS, designs, results)):
        levels = chain.evaluate(netlist, cells, found.vectors)
        try:
            spice = chain.spice_figures(signoff, found, netlist, cells, levels, result.plot(0), stop)
        except (MeasureError, run.RunError) as error:
            raise GateError(f"{found.top} with {z_load * 1e12:g} pF on z: {error}") from None
        for mode, timed in (("held by case analysis", ()), ("timed", (ENABLE,))):
            folder = signoff.folder / "build" / found.top / f"load_{number}_{'timed' if timed else 'held'}"
            folder.mkdir(parents=True, exist_ok=True)
            for (pin, k), delay in spice.delays.items():
                arrival = chain.sta_arrival(library, NETLIST, netlist, found, pin, k, stop, folder, timed)
                errors.append(abs(arrival - delay) / delay)
                lines.append(describe(z_load, "rising" if found.vectors[k][pin] else "falling", mode, delay, arrival))
    return max(errors), lines
