"""Arophase bench decks and ngspice runs."""

import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from arophase import measure, trim

ROOT = Path(__file__).resolve().parent.parent
BAND_GHZ = (2.40, 2.50)
BAND_POINTS = 11
BAND_SWEEP = f"lin {BAND_POINTS} {BAND_GHZ[0]:g}g {BAND_GHZ[1]:g}g"
TRIM_FREQUENCIES_GHZ = (2.40, 2.45, 2.50)
F0_HZ = 2.44e9
PAD_F = 0.2e-12
LG_H = 8.4e-9
LG_Q = 30
TABLE_VDD = 1.8
TABLE_TEMP = 27.0
PIN_OHM = 200
GROUND_NH = {"VSS": 0.1, "VSSC": 0.1, "VSSO": 0.1, "VSSF1": 0.1, "VSSF2": 0.1}
IREF_A = 100e-6
BUSES = (("MODE", 2), ("CAP1", 3), ("CAP2", 3), ("CAP3", 3), ("BIAS", 3))


class BenchError(Exception):
    pass


@dataclass
class Corner:
    name: str
    header: str
    netlist: str
    folder: Path
    vdd: float
    temp: float


def corner_from_environment():
    """Read the corner that signoff hands to a command bench."""
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
               if not os.environ.get(key)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[key]).is_file():
            raise BenchError(f"{key} names no file: {os.environ[key]}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    return Corner(
        name=os.environ.get("SIGNOFF_CORNER", "unnamed"),
        header=os.environ["SIGNOFF_HEADER"],
        netlist=os.environ["SIGNOFF_NETLIST"],
        folder=folder,
        vdd=float(os.environ["SIGNOFF_VDD"]),
        temp=float(os.environ["SIGNOFF_TEMP"]),
    )


def kit_cells():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is unset")
    path = Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise BenchError(f"no kit cell netlist at {path}")
    return path


# Ground pins of the macro, the inductor that returns each to the board, and
# the signoff parameter that a sweep sets it from. The supply filter's two
# pins share one parameter, so that a sweep moves both.
GROUND_PINS = (("VSS", "LGND", "ground_nh"), ("VSSC", "LGNDC", "ground_core_nh"), ("VSSO", "LGNDO", "ground_out_nh"),
               ("VSSF1", "LGNDF1", "ground_filter_nh"), ("VSSF2", "LGNDF2", "ground_filter_nh"))


def ground_nh(pin):
    """Inductance from a ground pin to the board: the board's, or a sweep's value."""
    parameter = {name: parameter for name, _, parameter in GROUND_PINS}[pin]
    key = "SIGNOFF_" + parameter.upper()
    text = os.environ.get(key)
    if text is None:
        return GROUND_NH[pin]
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{key} is not a number: {text!r}") from None
    if not np.isfinite(value) or value < 0:
        raise BenchError(f"{key} must be a finite inductance of 0 nH or more, not {text!r}")
    return value


def ground_lines():
    """Each ground pin of the macro to the board's ground through its down-bonds.

    A sweep's 0 nH is drawn as 1 fH, so that the deck keeps the same elements.
    """
    lines = ["* board ground: every ground pin through its own down-bonds"]
    for pin, inductor, _ in GROUND_PINS:
        lines.append(f"{inductor} {pin}_DIE 0 {max(ground_nh(pin), 1e-6):g}n")
    return lines


def inductance_nh(lines, name, node):
    """Value in nH of the inductor NAME from NODE to the board's ground in a deck."""
    found = []
    for line in lines:
        words = line.split()
        if not words or words[0].upper() != name.upper():
            continue
        if len(words) != 4 or {words[1].upper(), words[2]} != {node.upper(), "0"}:
            raise BenchError(f"{name} is not an inductor from {node} to ground: {line!r}")
        text = words[3].lower()
        if not text.endswith("n"):
            raise BenchError(f"{name} is not given in nH: {line!r}")
        try:
            value = float(text[:-1])
        except ValueError:
            raise BenchError(f"{name} has no value: {line!r}") from None
        found.append(value)
    if len(found) != 1:
        raise BenchError(f"the deck has {len(found)} inductors named {name}, expected one")
    return found[0]


def print_ground(deck_path):
    """Print the ground inductances of a deck that was run, one figure a parameter."""
    lines = Path(deck_path).read_text().splitlines()
    values = {}
    for pin, inductor, parameter in GROUND_PINS:
        values.setdefault(parameter, {})[pin] = inductance_nh(lines, inductor, f"{pin}_DIE")
    for parameter, pins in values.items():
        if len(set(pins.values())) != 1:
            raise BenchError(f"pins {', '.join(pins)} of {parameter} have different inductances: {pins}")
        figure(parameter, next(iter(pins.values())))


@dataclass(frozen=True)
class Board:
    """The board around the macro: the gate inductor, its Q, and each ground pin's down-bonds."""
    name: str = "nominal"
    lg_h: float = LG_H
    lg_q: float = LG_Q
    ground_nh: tuple = ()

    def alter_lines(self):
        """Control lines that move a deck built by deck() onto this board."""
        if not (self.lg_h > 0 and self.lg_q > 0):
            raise BenchError(f"board {self.name}: Lg and its Q must be positive")
        lines = [f"alter LG = {self.lg_h:g}", f"alter RLG = {lg_loss_ohm(self.lg_h, self.lg_q):.6g}"]
        inductors = {pin: inductor for pin, inductor, _ in GROUND_PINS}
        levels = {pin: ground_nh(pin) for pin in inductors}
        for pin, value in self.ground_nh:
            if pin not in inductors or not value >= 0:
                raise BenchError(f"board {self.name}: no ground pin {pin} or a negative inductance")
            levels[pin] = value
        lines += [f"alter {inductors[pin]} = {max(value, 1e-6) * 1e-9:g}" for pin, value in levels.items()]
        return lines


def lg_loss_ohm(lg_h, lg_q):
    """Series loss of the gate inductor at 2.44 GHz."""
    return 2 * np.pi * F0_HZ * lg_h / lg_q


def pin_names():
    return [f"{bus}[{bit}]" for bus, width in BUSES for bit in reversed(range(width))]


def pin_source(pin):
    return "V" + pin.replace("[", "").replace("]", "")


def pin_levels(codes, high_v):
    """Map bus codes (for example {"MODE": 2, "BIAS": 4}) to a voltage on every pin."""
    levels = {}
    for bus, width in BUSES:
        code = codes.get(bus, 0)
        if not 0 <= code < 2 ** width:
            raise BenchError(f"{bus} code {code} is out of range")
        for bit in range(width):
            levels[f"{bus}[{bit}]"] = high_v if (code >> bit) & 1 else 0.0
    return levels


def alter_pins(codes, high_v):
    return [f"alter {pin_source(pin)} dc={level:g}" for pin, level in pin_levels(codes, high_v).items()]


def deck_head(title, corner):
    """Title, the corner's models and cells, the decoder's cells and the top level."""
    return [
        f"* {title}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT / 'spice/lna_ctrl.spice'}",
        f".include {kit_cells()}",
        f".include {ROOT / 'spice/arophase.spice'}",
        "",
    ]


def supply_lines(corner, supply_ac=False):
    """The supply fed through 1 nH and 0.5 ohm, and the reference current."""
    return [
        "* supply fed through 1 nH and 0.5 ohm",
        f"VSUP SUP 0 dc {corner.vdd:g} ac {1 if supply_ac else 0}",
        "LSUP SUP SUP1 1n",
        "RSUP SUP1 VDDA 0.5",
        "",
        "* reference current",
        f"VREFSUP REFSUP 0 dc {corner.vdd:g}",
        f"IREF REFSUP IREF {IREF_A:g}",
    ]


def deck(title, corner, ports, pins=None, supply_ac=False):
    """The macro with its board: supply feed, reference current, pins, pads, Lg and the RF ports.

    ports is "sp" (two ngspice ports), "noise" (a 50 ohm source held at 290 K and a
    noiseless load) or "tran" (a -40 dBm tone through 50 ohm into a 50 ohm load).
    pins maps a pin to its source line when a bench drives it with a waveform.
    """
    pins = pins or {}
    lines = deck_head(title, corner) + supply_lines(corner, supply_ac) + ["", f"* pins through {PIN_OHM} ohm"]
    for pin in pin_names():
        source = pin_source(pin)
        lines.append(pins.get(pin, f"{source} P{source[1:]} 0 dc 0"))
        lines.append(f"R{source[1:]} P{source[1:]} {pin} {PIN_OHM}")
    lines += [
        "",
        "* board pads and the off-chip gate inductor",
        f"CPRFIN RFIN 0 {PAD_F:g}",
        f"CPLGA LGA 0 {PAD_F:g}",
        f"CPGATE GATE 0 {PAD_F:g}",
        f"CPRFOUT RFOUT 0 {PAD_F:g}",
        f"LG LGA LG1 {LG_H:g}",
        f"RLG LG1 GATE {lg_loss_ohm(LG_H, LG_Q):.4g}",
        "",
        "XDUT RFIN LGA GATE SRC RFOUT VDDA VSS_DIE VSSC_DIE VSSO_DIE VSSF1_DIE VSSF2_DIE IREF " + " ".join(pin_names())
        + " arophase",
        "",
    ] + ground_lines() + [""]
    if ports == "sp":
        lines += [
            "VP1 RFIN 0 dc 0 ac 1 portnum 1 z0 50",
            "VP2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50",
        ]
    elif ports == "noise":
        # ngspice takes a resistor's temp= from TNOM, so dtemp holds the source at 290 K
        lines += [
            "VS SRC50 0 dc 0 ac 1",
            f"RS SRC50 RFIN 50 dtemp={16.85 - corner.temp:g}",
            "RL RFOUT 0 50 noisy=0",
        ]
    elif ports == "tran":
        lines += [
            f"VS SRC50 0 dc 0 sin(0 {tone_amplitude_v():.6g} {F0_HZ:g})",
            "RS SRC50 RFIN 50",
            "RL RFOUT 0 50",
        ]
    else:
        raise BenchError(f"unknown port set {ports!r}")
    return lines


def tone_amplitude_v(power_dbm=-40.0, ohm=50.0):
    """Open-circuit amplitude of a source that delivers power_dbm into a matched load."""
    watts = 1e-3 * 10 ** (power_dbm / 10)
    return 2 * (2 * watts * ohm) ** 0.5


def control(lines, temp=None, vdd=None):
    """Wrap control lines; temp and vdd move the run off the corner (the trim table)."""
    head = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    if temp is not None:
        head.append(f"option temp={temp:g}")
    if vdd is not None:
        head += [f"alter VSUP dc={vdd:g}", f"alter VREFSUP dc={vdd:g}"]
    return head + lines + [".endc", ".end"]


def sp_point(codes, high_v, out, sweep=BAND_SWEEP):
    """One S-parameter point: set the pins, drop the old plots, simulate, write."""
    return alter_pins(codes, high_v) + [
        "destroy all",
        f"sp {sweep}",
        f"wrdata {out} S_1_1 S_2_1 S_1_2 S_2_2",
    ]


def run(corner, name, lines, timeout_s=1800):
    """Run a deck in the corner's folder and fail on any ngspice error."""
    return run_in(corner.folder, name, lines, timeout_s)


def run_in(folder, name, lines, timeout_s=1800):
    folder = Path(folder).resolve()
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text("\n".join(lines) + "\n")
    print(f"{name}: ngspice {path.name}", flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                                cwd=folder, timeout=timeout_s)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran over {timeout_s} s") from None
    log.write_text(result.stdout + result.stderr)
    text = (result.stdout + result.stderr).lower()
    for marker in ("error", "aborted", "fatal", "singular matrix", "timestep too small"):
        for line in text.splitlines():
            if marker in line and "no error" not in line:
                raise BenchError(f"{name}: ngspice says {line.strip()!r} (see {log})")
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exit {result.returncode} (see {log})")
    return log


def clear(folder, pattern):
    for path in Path(folder).glob(pattern):
        path.unlink()


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def fail(error):
    print(f"bench failed: {error}", file=sys.stderr, flush=True)
    sys.exit(1)


# Trim table at 27 C and 1.8 V

def _table_rows(path, mode, bias, cap):
    network = measure.read_sparameters(path)
    rows = []
    for frequency_ghz in TRIM_FREQUENCIES_GHZ:
        index = int(np.argmin(np.abs(network.f - frequency_ghz * 1e9)))
        if abs(network.f[index] - frequency_ghz * 1e9) > 1e3:
            raise BenchError(f"{path}: no point at {frequency_ghz} GHz")
        s21 = network.s[index, 1, 0]
        rows.append((mode, bias, cap, frequency_ghz, 20 * np.log10(abs(s21)), np.degrees(np.angle(s21))))
    return rows


TABLE_SWEEP = "lin 3 2.4g 2.5g"


def max_mode_table_lines(prefix="table"):
    """Max mode at every BIAS over the tester's three frequencies, bank codes at 0."""
    lines = []
    for bias in trim.CODES:
        lines += sp_point({"MODE": 0, "BIAS": bias}, TABLE_VDD, f"{prefix}_m0_b{bias}.txt", TABLE_SWEEP)
    return lines


def max_mode_rows(folder, prefix="table"):
    rows = []
    for bias in trim.CODES:
        rows += _table_rows(Path(folder) / f"{prefix}_m0_b{bias}.txt", 0, bias, None)
    return rows


def measure_trim(corner):
    """Write the tester table at 27 C and 1.8 V for this corner's draw, then trim it.

    Max mode is measured at every BIAS first, BIAS is chosen, and the banks are
    measured at that BIAS in a second run of the same netlist and seed.
    """
    folder = corner.folder
    clear(folder, "table_*.txt")
    sweep = TABLE_SWEEP

    lines = max_mode_table_lines()
    run(corner, "table_max", deck("trim table, max mode", corner, "sp") + control(lines, TABLE_TEMP, TABLE_VDD))
    rows = max_mode_rows(folder)
    trim.write_table(folder / "table_max.csv", rows)
    bias = trim.choose_bias(trim.read_table(folder / "table_max.csv", attenuated=False))
    print(f"trim: BIAS {bias} from max mode", flush=True)

    lines = []
    for mode in (1, 2, 3):
        for cap in range(8):
            codes = {"MODE": mode, "BIAS": bias, f"CAP{mode}": cap}
            lines += sp_point(codes, TABLE_VDD, f"table_m{mode}_c{cap}.txt", sweep)
    run(corner, "table_banks", deck("trim table, banks", corner, "sp") + control(lines, TABLE_TEMP, TABLE_VDD))
    for mode in (1, 2, 3):
        for cap in range(8):
            rows += _table_rows(folder / f"table_m{mode}_c{cap}.txt", mode, bias, cap)
    table_path = folder / "table.csv"
    trim.write_table(table_path, rows)
    result = trim.trim(trim.read_table(table_path))
    print(f"trim: BIAS {result.bias} CAP1 {result.cap1} CAP2 {result.cap2} CAP3 {result.cap3} "
          f"spread {result.spread_deg:.2f} deg at 27 C and 1.8 V", flush=True)
    return table_path, result


def trimmed_codes(result):
    return {"BIAS": result.bias, "CAP1": result.cap1, "CAP2": result.cap2, "CAP3": result.cap3}
