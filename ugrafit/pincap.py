# Pin capacitance against a driving inverter

import dataclasses
from pathlib import Path

from . import kit, measure
from .spice.arcrun import DECKS
from .spice.engine import Engine

DRIVER = "INVx1_ASAP7_75t"
SLEW = 20.0
WINDOW = 300.0


@dataclasses.dataclass
class DriverDelays:
    rise: float       # driver output rising, charging the load (ps)
    fall: float       # driver output falling (ps)


def ramp():
    """The driver input falls and then rises, in ps, as PWL pairs."""
    swing = SLEW / 0.8
    times = [0.0, 5.0, 5.0 + swing, 5.0 + swing + WINDOW, 5.0 + 2 * swing + WINDOW]
    return times, times[-1] + WINDOW


def deck(setup, pin, levels, capacitance, folder):
    """Text of the deck with the cell's pin as the load, or with a capacitor when capacitance is given (fF)."""
    # Drive the pin with the inverter of the cell's own flavour, the one netlist file holds
    driver_name = f"{DRIVER}_{setup.cell.name.rsplit('_', 1)[1]}"
    driver = kit.extract_cell(kit.netlist_path(setup.cell), driver_name)
    subckts = Path(folder) / "pincap_subckts.sp"
    subckts.write_text(driver.text + "\n" + setup.subckt.text)
    nets = {"VDD": "vdd", "VSS": "vss"}
    driver_ports = " ".join({"A": "a", "Y": "n"}.get(port, nets.get(port, port)) for port in driver.ports)
    if capacitance is None:
        side = dict(levels)
        ports = []
        for port in setup.subckt.ports:
            if port == pin:
                ports.append("n")
            elif port in side:
                ports.append(f"side_{port}")
            else:
                ports.append(nets.get(port, "out" if port not in side else port))
        lines = [f"vside_{name} side_{name} 0 {level * setup.corner.vdd:g}" for name, level in side.items()]
        lines += [f"xdut {' '.join(ports)} {setup.subckt.name}", "cout out 0 1f"]
        load = f"{setup.cell.name} pin {pin}"
    else:
        lines = [f"cpin n 0 {capacitance:.6g}f"]
        load = f"a {capacitance:.4g} fF capacitor"
    times, stop = ramp()
    levels_of = (setup.corner.vdd, setup.corner.vdd, 0, 0, setup.corner.vdd)
    text = (DECKS / "pincap.sp").read_text().format(
        driver=driver_name, load=load, corner=setup.corner.name, models=setup.corner.models, subckts=subckts,
        temperature=setup.corner.temperature, vdd=setup.corner.vdd, driver_ports=driver_ports,
        ramp=" ".join(f"{t * 1e-12:.6g} {v:g}" for t, v in zip(times, levels_of)), load_lines="\n".join(lines))
    return text, stop


def driver_delays(setup, pin, levels, capacitance, folder, engine=None):
    """Delays of the driver from its input to its output, loaded by the pin or by a capacitor."""
    engine = engine or Engine()
    engine.load_osdi(str(setup.corner.osdi))
    text, stop = deck(setup, pin, levels, capacitance, folder)
    engine.load(text)
    engine.tran(0.05e-12, stop * 1e-12, 0.05e-12)
    time, vin, vout = engine.vector("time"), engine.vector("a"), engine.vector("n")
    times, _ = ramp()
    vdd = setup.corner.vdd
    rise = measure.delay(time, vin, vout, vdd, 50, 50, -1, 1, times[1] * 1e-12, times[3] * 1e-12)
    fall = measure.delay(time, vin, vout, vdd, 50, 50, 1, -1, times[3] * 1e-12, time[-1])
    return DriverDelays(rise * 1e12, fall * 1e12)
