"""Figures of the PA core's large-signal bench (pa_tran) from ngspice's transient tables.

Every figure comes from the waveform of one drive level at one time step: the spectrum of the last
WINDOW_PERIODS periods gives the output power and the harmonics at the load, and the same window gives the
mean supply currents, the peak voltages of Q1 and Q2 and the current of every device terminal. A level counts
only if it has settled: the mean of VT, VB1 (Q1's base net B1) and VB2 moves by SETTLE_MV or less and the
mean VPA current by SETTLE_PCT or less between a window of the same length set the separation (three of the
slowest time constants) before the last one and the last one itself.
"""
import math
import re
from dataclasses import dataclass

import numpy as np

from . import real, spectrum
from .. import netlist
from .timestep import hold, hold_db

LOAD_OHM = 50.0
SOURCE_OHM = 50.0
WINDOW_PERIODS = 10
SETTLE_MV = 0.1
SETTLE_PCT = 0.5
BIAS_BUDGET_MA = 2.0  # VDD33 is charged the bias generator's budget until the generator is in the core
# ICMAX of the npn13G2v per um2 of drawn emitter: 20 mA for 4.8 um2, the figure of design review R7
ICMAX_MA_PER_UM2 = 20.0 / 4.8
EMITTER_WIDTH_UM = 0.12

PORTS = ("rfin", "vt", "vb2", "coll", "vpa", "0")  # the deck's nets on pa_core's RFIN VT VB2 RFOUT VPA GND
INSTANCE = "xdut"
SETTLE_VECTORS = {"vt": "v(vt)", "vb1": "v(xdut.b1)", "vb2": "v(vb2)"}


class PaTranError(ValueError):
    pass


def _real(value, name):
    return real(value, name, PaTranError)


# TERMINALS OF THE EXTRACTED CORE
@dataclass(frozen=True)
class Terminal:
    transistor: str   # Q1 or Q2
    index: int        # device number within the transistor, from 0
    terminal: str     # C, B or E
    net: str          # ngspice vector of the net outside the terminal resistor, e.g. v(xdut.mid)
    node: str         # ngspice vector of the device's own terminal node, e.g. v(xdut.q1_0_c)
    ohm: float

    @property
    def device(self):
        return f"{self.transistor}.{self.index}"


@dataclass(frozen=True)
class Device:
    transistor: str
    index: int
    nx: int
    le_um: float

    @property
    def emitter_um2(self):
        return self.nx * self.le_um * EMITTER_WIDTH_UM


SERIES = re.compile(r"^rs(q[12])_(\d+)_([cbe])$", re.I)


def _vector(name, ports):
    name = name.lower()
    if name in netlist.GLOBAL_NODES:
        return None
    if name in ports:
        return None if ports[name] == "0" else f"v({ports[name]})"
    return f"v({INSTANCE}.{name})"


def _number(token, what):
    try:
        return float(netlist_value(token))
    except ValueError:
        raise PaTranError(f"{what}: {token!r} is not a number") from None


def netlist_value(token):
    """A SPICE number with an optional scale suffix (5e-06, 5u, 0.41)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", token.strip().lower())
    if not match:
        raise ValueError(token)
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
             "f": 1e-15}.get(match.group(2), 1.0)
    return float(match.group(1)) * scale


def core_terminals(text):
    """The terminal resistors of every Q1 and Q2 device in pa_core (RSq1_0_c and so on, written by
    python -m akelay netlist series) and the devices themselves with their drawn size."""
    try:
        definitions, _ = netlist.parse(text)
    except netlist.NetlistError as error:
        raise PaTranError(str(error)) from None
    core = definitions.get("pa_core")
    if core is None:
        raise PaTranError("the netlist has no .subckt pa_core")
    if len(core.ports) != len(PORTS):
        raise PaTranError(f"pa_core has ports {' '.join(core.ports)}, the bench expects RFIN VT VB2 RFOUT VPA GND")
    ports = {port.lower(): net for port, net in zip(core.ports, PORTS)}

    terminals, nodes = [], {}
    for tokens in core.body:
        match = SERIES.match(tokens[0])
        if not match:
            continue
        if len(tokens) != 4:
            raise PaTranError(f"unparsed terminal resistor: {' '.join(tokens)}")
        transistor, index, terminal = match.group(1).upper(), int(match.group(2)), match.group(3).upper()
        expected = f"{transistor}_{index}_{terminal}".lower()
        net, node = tokens[1], tokens[2]
        if node.lower() != expected:
            raise PaTranError(f"{tokens[0]} ends on {node}, not on the device node {expected}")
        ohm = _number(tokens[3], tokens[0])
        if not (math.isfinite(ohm) and ohm > 0):
            raise PaTranError(f"{tokens[0]} is {tokens[3]} ohm, not a positive resistance")
        terminals.append(Terminal(transistor, index, terminal, _vector(net, ports) or "0",
                                  f"v({INSTANCE}.{expected})", ohm))
        nodes[expected] = terminals[-1]
    if not terminals:
        raise PaTranError("pa_core has no terminal resistors (RSq1_0_c and so on); the bench needs the "
                          "extraction with them (make extracted)")

    devices = []
    for tokens in core.body:
        positional = [token for token in tokens[1:] if "=" not in token]
        if tokens[0][0].upper() != "X" or not positional or positional[-1].lower() != netlist.MODEL:
            continue
        if len(positional) != 5:
            raise PaTranError(f"unparsed device line: {' '.join(tokens)}")
        match = re.fullmatch(r"(q[12])_(\d+)_c", positional[0].lower())
        if not match:
            raise PaTranError(f"cannot tell whether {tokens[0]} belongs to Q1 or Q2 (collector node {positional[0]})")
        transistor, index = match.group(1).upper(), int(match.group(2))
        for position, terminal in enumerate("CBE"):
            own = f"{transistor}_{index}_{terminal}".lower()
            if positional[position].lower() != own or own not in nodes:
                raise PaTranError(f"{tokens[0]}: terminal {terminal} on {positional[position]}, not on its own node "
                                  f"{own} behind a terminal resistor")
        parameters = {key.lower(): value for key, _, value in (t.partition("=") for t in tokens[1:] if "=" in t)}
        try:
            nx = int(float(parameters.get("nx", "1")))
            le_um = netlist_value(parameters["le"]) * 1e6
        except (KeyError, ValueError):
            raise PaTranError(f"{tokens[0]}: no readable nx and le") from None
        devices.append(Device(transistor, index, nx, le_um))
    for transistor in ("Q1", "Q2"):
        if not any(device.transistor == transistor for device in devices):
            raise PaTranError(f"no npn13G2v device of {transistor} in pa_core")
    known = {(device.transistor, device.index) for device in devices}
    for terminal in terminals:
        if (terminal.transistor, terminal.index) not in known:
            raise PaTranError(f"terminal resistor of {terminal.device} {terminal.terminal} has no device")
    return terminals, devices


def vectors(terminals):
    """Every vector that the bench must write beside its own, in a fixed order."""
    names = set()
    for terminal in terminals:
        names.update(name for name in (terminal.net, terminal.node) if name != "0")
    return sorted(names)


# WINDOWS
def windows(time, frequency, separation_s):
    """(first, last): the last WINDOW_PERIODS periods of the run and a window of the same length whose start
    lies separation_s before the last one's."""
    frequency = _real(frequency, "carrier")
    separation_s = _real(separation_s, "window separation")
    if frequency <= 0 or separation_s <= 0:
        raise PaTranError("the carrier and the window separation must be positive")
    start, stop = spectrum.last_periods(time, frequency, WINDOW_PERIODS)
    periods = math.ceil(separation_s * frequency - 1e-9)
    if periods < WINDOW_PERIODS:
        raise PaTranError(f"windows {separation_s * 1e9:.4g} ns apart overlap")
    first = start - periods / frequency
    if first < time[0]:
        raise PaTranError(f"the run saves from {time[0] * 1e9:.6g} ns, and the first settling window starts at "
                          f"{first * 1e9:.6g} ns")
    return (first, first + WINDOW_PERIODS / frequency), (start, stop)


def column(columns, name):
    if name not in columns:
        raise PaTranError(f"the table has no {name}")
    return columns[name]


def settling(time, columns, frequency, separation_s):
    """How far VT, VB1 and VB2 (mV) and the mean VPA current (%) move between the two windows."""
    first, last = windows(time, frequency, separation_s)
    moved = {}
    for name, vector in SETTLE_VECTORS.items():
        values = column(columns, vector)
        moved[f"{name}_moved_mv"] = 1e3 * abs(spectrum.mean(time, values, *last) - spectrum.mean(time, values, *first))
    supply = column(columns, "i(vpa)")
    before, after = spectrum.mean(time, supply, *first), spectrum.mean(time, supply, *last)
    if before == 0:
        raise PaTranError("the VPA current is zero in the first window")
    moved["ivpa_moved_pct"] = 100 * abs(after / before - 1)
    moved["settled"] = (all(moved[f"{name}_moved_mv"] <= SETTLE_MV for name in SETTLE_VECTORS)
                        and moved["ivpa_moved_pct"] <= SETTLE_PCT)
    return moved


# FIGURES OF ONE LEVEL
def pae_pct(pout_mw, pavail_mw, vpa_v, ivpa_ma, vdd33_v, idd33_ma=BIAS_BUDGET_MA):
    """(Pout - Pavail) / (PDC of VPA + PDC of VDD33), in per cent."""
    pout_mw, pavail_mw = _real(pout_mw, "Pout"), _real(pavail_mw, "available power")
    vpa_v, ivpa_ma = _real(vpa_v, "VPA"), _real(ivpa_ma, "VPA current")
    vdd33_v, idd33_ma = _real(vdd33_v, "VDD33"), _real(idd33_ma, "VDD33 current")
    dc_mw = vpa_v * ivpa_ma + vdd33_v * idd33_ma
    if dc_mw <= 0:
        raise PaTranError(f"the DC power is {dc_mw:.6g} mW")
    return 100 * (pout_mw - pavail_mw) / dc_mw


def available_mw(pavail_dbm):
    return 10 ** (_real(pavail_dbm, "available power") / 10)


def load_figures(time, columns, frequency, start, stop, vpa_v, pavail_dbm, vdd33_v=0.0, idd33_ma=0.0):
    """Output power, gain, H2 and H3 at the load, the mean VPA current and PAE over one window. PAE counts
    VDD33 at idd33_ma; with none, it is PAE on VPA alone."""
    out = spectrum.spectrum(time, column(columns, "v(out)"), frequency, start, stop)
    fundamental, second, third = out.amplitudes
    if not fundamental > 0:
        raise PaTranError("no fundamental at the load")
    pout_mw = 1e3 * fundamental ** 2 / (2 * LOAD_OHM)
    ivpa_ma = -1e3 * spectrum.mean(time, column(columns, "i(vpa)"), start, stop)
    if not ivpa_ma > 0:
        raise PaTranError(f"VPA delivers {ivpa_ma:.6g} mA")
    return {
        "pout_dbm": 10 * math.log10(pout_mw),
        "pout_mw": pout_mw,
        "gain_db": 10 * math.log10(pout_mw) - _real(pavail_dbm, "available power"),
        "h2_dbc": 20 * math.log10(second / fundamental) if second > 0 else -math.inf,
        "h3_dbc": 20 * math.log10(third / fundamental) if third > 0 else -math.inf,
        "ivpa_ma": ivpa_ma,
        "pae_pct": pae_pct(pout_mw, available_mw(pavail_dbm), vpa_v, ivpa_ma, vdd33_v, idd33_ma),
    }


def level_figures(time, columns, frequency, terminals, devices, vpa_v, vdd33_v, pavail_dbm):
    """The figures of one settled level over the last WINDOW_PERIODS periods."""
    start, stop = spectrum.last_periods(time, frequency, WINDOW_PERIODS)
    figures = load_figures(time, columns, frequency, start, stop, vpa_v, pavail_dbm, vdd33_v, BIAS_BUDGET_MA)
    figures.update({
        "ivt_ma": -1e3 * spectrum.mean(time, column(columns, "i(vt)"), start, stop),
        "ib2_ma": -1e3 * spectrum.mean(time, column(columns, "i(vb2)"), start, stop),
        "pae_vpa_pct": pae_pct(figures["pout_mw"], available_mw(pavail_dbm), vpa_v, figures["ivpa_ma"], vdd33_v, 0.0),
    })
    figures.update(device_figures(time, columns, start, stop, terminals, devices))
    return figures


def _wave(time, columns, name, start, stop):
    if name == "0":
        return None
    _, values = spectrum.window(time, column(columns, name), start, stop)
    return values


def device_figures(time, columns, start, stop, terminals, devices):
    """Peak vCE of Q1 and vCB of Q2 between each device's own nodes, the DC and RMS current into every
    device terminal (through its terminal resistor), their sums over each transistor, and Q1's DC collector
    current against ICMAX times its drawn emitter area."""
    t, _ = spectrum.window(time, column(columns, "v(out)"), start, stop)
    span = stop - start
    node = {(item.transistor, item.index, item.terminal): item for item in terminals}
    figures, currents = {}, {}

    def voltage(transistor, index, terminal):
        item = node.get((transistor, index, terminal))
        if item is None:
            raise PaTranError(f"{transistor}.{index} has no terminal resistor at {terminal}")
        return _wave(time, columns, item.node, start, stop)

    peaks = {"Q1": [], "Q2": []}
    for device in devices:
        collector = voltage(device.transistor, device.index, "C")
        other = voltage(device.transistor, device.index, "E" if device.transistor == "Q1" else "B")
        peaks[device.transistor].append((float(np.max(collector - other)), f"{device.transistor}.{device.index}"))
    figures["vce_q1_peak_v"], figures["vce_q1_peak_at"] = max(peaks["Q1"])
    figures["vcb_q2_peak_v"], figures["vcb_q2_peak_at"] = max(peaks["Q2"])

    sums = {}
    for item in terminals:
        outside = _wave(time, columns, item.net, start, stop)
        inside = _wave(time, columns, item.node, start, stop)
        # Current into the device terminal: from the net, through the resistor, to the device's node
        current = ((0.0 if outside is None else outside) - inside) / item.ohm * 1e3
        if item.terminal == "E":
            current = -current  # an emitter delivers current, so it is counted out of the device
        currents[f"{item.device}/{item.terminal}"] = (float(np.trapezoid(current, t) / span),
                                                      float(math.sqrt(np.trapezoid(current ** 2, t) / span)))
        key = f"{item.transistor}/{item.terminal}"
        sums[key] = current if key not in sums else sums[key] + current
    for key, current in sorted(sums.items()):
        currents[key] = (float(np.trapezoid(current, t) / span), float(math.sqrt(np.trapezoid(current ** 2, t) / span)))

    # RT carries what VT delivers, because C1 on the ideal VT carries none
    current = -1e3 * _wave(time, columns, "i(vt)", start, stop)
    currents["RT"] = (float(np.trapezoid(current, t) / span), float(math.sqrt(np.trapezoid(current ** 2, t) / span)))
    figures["currents"] = currents

    area = sum(device.emitter_um2 for device in devices if device.transistor == "Q1")
    figures["ic_q1_ma"] = currents["Q1/C"][0]
    figures["ic_full_pct"] = 100 * currents["Q1/C"][0] / (ICMAX_MA_PER_UM2 * area)
    return figures


# TIME-STEP RULE
SENSES = {"pout_dbm": ("min", "db"), "pae_pct": ("min", "linear"), "h2_dbc": ("max", "db"),
          "h3_dbc": ("max", "db"), "vce_q1_peak_v": ("max", "linear"), "vcb_q2_peak_v": ("max", "linear"),
          "ic_full_pct": ("max", "linear"), "pae_10dbm_pct": ("min", "linear"), "ivpa_ma": ("max", "linear"),
          "ib2_ma": ("max", "linear"),
          "gain_db": ("min", "db")}


def held(name, coarse, fine):
    """The rule of the time-step note for one figure at T/200 (coarse) and T/400 (fine)."""
    if name not in SENSES:
        raise PaTranError(f"no limit sense is known for {name}")
    sense, unit = SENSES[name]
    return (hold_db if unit == "db" else hold)(coarse, fine, sense)


def carried(name, coarse, difference):
    """The rule for a figure run at T/200 alone, with the difference f(T/200) - f(T/400) of another run
    (the typical corner's, for the mismatch samples) standing in for its own T/400 run. In a linear unit the
    difference is in that unit; in dB it is the difference of the linear values over the T/200 one."""
    if name not in SENSES:
        raise PaTranError(f"no limit sense is known for {name}")
    coarse, difference = _real(coarse, name), _real(difference, f"{name} step difference")
    sense, unit = SENSES[name]
    if unit == "db":
        linear = 10 ** (coarse / 10)
        fine = 10 * math.log10(linear * (1 - difference)) if linear * (1 - difference) > 0 else -math.inf
        if not math.isfinite(fine):
            raise PaTranError(f"{name}: the carried difference {difference:.6g} leaves no power at T/400")
        return hold_db(coarse, fine, sense)
    return hold(coarse, coarse - difference, sense)


def step_difference(name, coarse, fine):
    """What carried() takes: f(T/200) - f(T/400) in a linear unit, or in dB that difference of the linear
    values over the T/200 one."""
    if name not in SENSES:
        raise PaTranError(f"no limit sense is known for {name}")
    coarse, fine = _real(coarse, name), _real(fine, name)
    if SENSES[name][1] == "db":
        return 1 - 10 ** ((fine - coarse) / 10)
    return coarse - fine


# DRIVE LEVELS
def drive_for(points, target_dbm):
    """The available power that gives target_dbm of output, by linear interpolation in dB between the two
    neighbouring points of a sweep (available dBm, output dBm) in order of drive where the output first
    reaches the target. None when no point reaches it."""
    target = _real(target_dbm, "target output")
    points = [(_real(pin, "drive"), _real(pout, "output")) for pin, pout in points]
    if len(points) < 2:
        raise PaTranError("the sweep needs two points or more")
    points.sort()
    if any(a[0] == b[0] for a, b in zip(points, points[1:])):
        raise PaTranError("the sweep holds one drive twice")
    if points[0][1] >= target:
        raise PaTranError(f"the sweep starts at {points[0][1]:.4g} dBm of output, at or above {target:.4g} dBm")
    for (pin0, pout0), (pin1, pout1) in zip(points, points[1:]):
        if pout0 < target <= pout1:
            return pin0 + (target - pout0) * (pin1 - pin0) / (pout1 - pout0)
    return None


def at_output(levels, target_dbm, name):
    """A figure at target_dbm of output, interpolated linearly in output dBm between the two levels,
    in order of drive, where the output first reaches the target. levels are dicts with 'pavail_dbm',
    'pout_dbm' and the figure. None when no level reaches the target."""
    target = _real(target_dbm, "target output")
    rows = sorted(((_real(level["pavail_dbm"], "drive"), _real(level["pout_dbm"], "output"),
                    _real(level[name], name)) for level in levels), key=lambda row: row[0])
    if not rows:
        raise PaTranError("no level to interpolate between")
    if rows[0][1] >= target:
        if rows[0][1] == target:
            return rows[0][2]
        raise PaTranError(f"the lowest level gives {rows[0][1]:.4g} dBm, above {target:.4g} dBm, so {name} "
                          "cannot be interpolated at it")
    for (_, pout0, value0), (_, pout1, value1) in zip(rows, rows[1:]):
        if pout0 < target <= pout1:
            return value0 + (target - pout0) * (value1 - value0) / (pout1 - pout0)
    return None


# SLOWEST TIME CONSTANT
def period_means(time, values, frequency, first=0):
    """The mean of a waveform over each whole period from period FIRST to the last whole period."""
    frequency = _real(frequency, "carrier")
    count = int(math.floor(time[-1] * frequency + 1e-6))
    if count - first < 3:
        raise PaTranError(f"the run holds {count} whole periods")
    return np.array([spectrum.mean(time, values, k / frequency, (k + 1) / frequency) for k in range(first, count)])


def time_constant(means, first, spacing, length=WINDOW_PERIODS):
    """The time constant, in periods, of a settling exponential from three windows of LENGTH period means
    that start at FIRST, FIRST + SPACING and FIRST + 2 SPACING: spacing / ln((m1 - m2) / (m2 - m3)), exact
    for a single exponential."""
    means = np.asarray(means, dtype=float)
    if spacing < 1 or length < 1 or first < 0 or first + 2 * spacing + length > means.size:
        raise PaTranError(f"three windows of {length} from {first}, {spacing} apart, do not fit in "
                          f"{means.size} periods")
    if not np.all(np.isfinite(means)):
        raise PaTranError("a period mean is not finite")
    m1, m2, m3 = (float(np.mean(means[first + k * spacing:first + k * spacing + length])) for k in range(3))
    early, late = m1 - m2, m2 - m3
    if early == 0 or late == 0 or (early > 0) != (late > 0) or abs(late) >= abs(early):
        raise PaTranError(f"the windows ({m1:.9g}, {m2:.9g}, {m3:.9g}) do not decay towards a settled value")
    return spacing / math.log(early / late)


def slowest(means, first, spacing, length=WINDOW_PERIODS, noise_periods=20, noise_factor=5.0):
    """The time constant of each waveform whose three windows decay clearly (time_constant), in periods.

    means maps a name to the period means of one waveform. A waveform counts only where the difference
    of its last two windows exceeds noise_factor times the standard deviation of its last noise_periods
    period means, so that a settled waveform's ripple is not read as a slow decay. Returns
    ({name: periods}, {name: why it was left out})."""
    found, left = {}, {}
    for name, values in sorted(means.items()):
        values = np.asarray(values, dtype=float)
        if values.size < noise_periods or not np.all(np.isfinite(values)):
            raise PaTranError(f"{name}: {values.size} period means, or one that is not finite")
        noise = float(np.std(values[-noise_periods:]))
        m2, m3 = (float(np.mean(values[first + k * spacing:first + k * spacing + length])) for k in (1, 2))
        if abs(m2 - m3) <= noise_factor * noise:
            left[name] = (f"its last two windows differ by {abs(m2 - m3):.3g}, within {noise_factor:g} times the "
                          f"ripple of its last {noise_periods} periods ({noise:.3g})")
            continue
        try:
            found[name] = time_constant(values, first, spacing, length)
        except PaTranError as error:
            left[name] = str(error)
    return found, left


# NGSPICE'S OWN FOURIER ANALYSIS
FOURIER_FUNDAMENTAL_PCT = 0.5   # largest difference in the fundamental's amplitude
FOURIER_HARMONIC_DB = 1.5       # largest difference in H2 and H3, where they lie above FOURIER_FLOOR_DBC
FOURIER_FLOOR_DBC = -80.0


def parse_fourier(log, vector, harmonics=3):
    """The amplitudes of harmonics 1 to HARMONICS in the table that ngspice's fourier command prints for
    VECTOR."""
    start = log.find(f"Fourier analysis for {vector}:")
    if start < 0:
        raise PaTranError(f"the log holds no Fourier analysis for {vector}")
    found = {}
    for line in log[start:].splitlines()[1:]:
        tokens = line.split()
        if found and not tokens:
            break
        if len(tokens) >= 5 and tokens[0].isdigit():
            try:
                found[int(tokens[0])] = float(tokens[2])
            except ValueError:
                raise PaTranError(f"unparsed line of the Fourier table: {line.strip()}") from None
    missing = [n for n in range(1, harmonics + 1) if n not in found]
    if missing:
        raise PaTranError(f"the Fourier table of {vector} has no harmonic {missing[0]}")
    return [abs(found[n]) for n in range(1, harmonics + 1)]


def compare_fourier(ours, theirs):
    """Differences between our harmonics and ngspice's over the same last period: the fundamental in per
    cent, H2 and H3 in dB. Raises PaTranError where they part by more than the limits above."""
    if len(ours) < 3 or len(theirs) < 3 or not ours[0] > 0 or not theirs[0] > 0:
        raise PaTranError("both analyses need a fundamental and harmonics 2 and 3")
    differences = {"fundamental_pct": 100 * (ours[0] / theirs[0] - 1)}
    if abs(differences["fundamental_pct"]) > FOURIER_FUNDAMENTAL_PCT:
        raise PaTranError(f"our fundamental {ours[0]:.6g} V and ngspice's {theirs[0]:.6g} V differ by "
                          f"{differences['fundamental_pct']:.3f} %")
    for n in (2, 3):
        if ours[n - 1] <= 0 or theirs[n - 1] <= 0:
            continue
        mine, its = (20 * math.log10(values[n - 1] / values[0]) for values in (ours, theirs))
        differences[f"h{n}_db"] = mine - its
        if max(mine, its) > FOURIER_FLOOR_DBC and abs(mine - its) > FOURIER_HARMONIC_DB:
            raise PaTranError(f"our H{n} {mine:.2f} dBc and ngspice's {its:.2f} dBc differ by {mine - its:.2f} dB")
    return differences


# AMMETERS AGAINST THE SOURCES
AMMETER_PCT = 0.5
AMMETER_FLOOR_MA = 1e-3


def check_ammeters(figures):
    """The terminal ammeters against the bench's sources over the same window: Q2's collectors take what VPA
    delivers (RD and the snubber carry no DC), Q1's bases what VT delivers and Q2's bases what VB2 delivers.
    Returns the differences in mA and raises PaTranError where one exceeds AMMETER_PCT of the source's
    current or AMMETER_FLOOR_MA."""
    currents = figures["currents"]
    differences = {}
    for terminal, source in (("Q2/C", "ivpa_ma"), ("Q1/B", "ivt_ma"), ("Q2/B", "ib2_ma")):
        if terminal not in currents or source not in figures:
            raise PaTranError(f"no {terminal} or {source} to compare")
        ours, theirs = currents[terminal][0], figures[source]
        differences[terminal] = ours - theirs
        if abs(ours - theirs) > max(AMMETER_PCT / 100 * abs(theirs), AMMETER_FLOOR_MA):
            raise PaTranError(f"the terminal ammeters give {ours:.6g} mA for {terminal}, and the source "
                              f"{source[:-3]} delivers {theirs:.6g} mA")
    return differences
