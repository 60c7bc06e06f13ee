#!/usr/bin/env python3
# ============================================================================
# ota.py  class-AB OTA sizing equations over the corners
# ============================================================================
import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import CORNERS, HERE, MAX_JOBS, MODELS, read_table, run_ngspice  # noqa: E402


# ----------------------------------------------------------------------------
# Designs
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Device:
    width_um: float
    length_um: float
    fingers: int

    @property
    def finger_um(self):
        return self.width_um / self.fingers


@dataclass(frozen=True)
class Ota:
    name: str
    tail_units: int
    signal: Device
    control: Device
    control_diode: Device
    shunt: Device
    mirror: Device
    pull_down: Device
    intermediate: Device
    pmos_diode: Device
    pull_up: Device
    cmfb_pull_up: Device
    cmfb_pull_down: Device
    replica_units: float
    rest_share: float | None
    crossover_mhz: dict

    @property
    def pair_ratio(self):
        return self.signal.width_um / self.control.width_um

    @property
    def shunt_ratio(self):
        return self.shunt.width_um / self.control_diode.width_um

    @property
    def mirror_ratio(self):
        return self.pull_down.width_um / self.mirror.width_um

    @property
    def intermediate_ratio(self):
        return self.intermediate.width_um / self.mirror.width_um

    @property
    def pull_up_ratio(self):
        return self.intermediate_ratio * self.pull_up.width_um / self.pmos_diode.width_um

    @property
    def signal_fraction(self):
        return self.pair_ratio / (1 + self.pair_ratio)

    @property
    def held_by_replica(self):
        return self.rest_share is not None


# The shunts of the first cut sit in triode, so its f is read from the rest
# op of its input stage (--tables) and not from the ratios.
FIRST_CUT = Ota(
    name="first cut",
    tail_units=24,
    signal=Device(192, 1, 16),
    control=Device(48, 1, 4),
    control_diode=Device(4, 0.5, 8),
    shunt=Device(18, 0.5, 36),
    mirror=Device(4, 0.4, 1),
    pull_down=Device(40, 0.4, 10),
    intermediate=Device(8, 0.4, 2),
    pmos_diode=Device(2, 0.4, 1),
    pull_up=Device(12, 0.4, 6),
    cmfb_pull_up=Device(2, 0.4, 1),
    cmfb_pull_down=Device(6.667, 0.4, 1),
    replica_units=0,
    rest_share=None,
    crossover_mhz={"tt": 10.1, "slow_cold": 7.40, "slow_hot": 9.37, "fast_hot": 11.4},
)

# Rest-level replicas at 1/8 of the pull-up and 1/10 of the pull-down. The
# rest-current replica draws a quarter of one half of the tail (5 units) and
# the tail unit it is compared with. Only tt has a bench crossover, and it
# stands for every corner.
CANDIDATE = Ota(
    name="changed core",
    tail_units=40,
    signal=Device(384, 1, 32),
    control=Device(192, 1, 16),
    control_diode=Device(3.2, 2, 16),
    shunt=Device(6.4, 2, 32),
    mirror=Device(4, 0.4, 4),
    pull_down=Device(64, 0.4, 64),
    intermediate=Device(8, 0.4, 8),
    pmos_diode=Device(4, 0.4, 2),
    pull_up=Device(32, 0.4, 16),
    cmfb_pull_up=Device(4, 0.4, 2),
    cmfb_pull_down=Device(6.4, 0.4, 6),
    replica_units=6,
    rest_share=0.07,
    crossover_mhz={"tt": 24.8, "slow_cold": 24.8, "slow_hot": 24.8, "fast_hot": 24.8},
)

DESIGNS = [FIRST_CUT, CANDIDATE]


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Measured:
    quiescent_ua: float
    peak_ua: float
    slew_ratio: float
    crossover_mhz: float
    phase_margin_deg: float
    mirror_pole_mhz: float | None
    noise_uvrms: float


# Schematic, PH1, signoff sim of 24 December 2026
MEASURED = {
    FIRST_CUT.name: {
        "tt":        Measured(72.9, 613, 7.41, 10.1, 63.5, 17.4, 18.0),
        "slow_cold": Measured(58.0, 529, 8.12, 7.40, 68.5, 15.8, 15.7),
        "slow_hot":  Measured(80.5, 457, 4.68, 9.37, 65.2, 18.3, 21.9),
        "fast_hot":  Measured(129.8, 652, 4.03, 11.4, 72.4, 34.2, 20.3),
    },
    CANDIDATE.name: {
        "tt":        Measured(247, 1043, 3.22, 24.8, 41, None, 6.09),
    },
}

# Share of the OTA noise power at tt (%), each device of one side
MEASURED_SHARES = {
    FIRST_CUT.name: {"control": 6.1, "control_diode": 33, "shunt": 8.6},
    CANDIDATE.name: {"control": 13, "control_diode": 16, "shunt": 9},
}


# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
ROOT = HERE.parent
GMID_FILES = {"nmos": HERE / "gmid_nmos.csv", "pmos": HERE / "gmid_pmos.csv"}
VTH_FILE = HERE / "vth.csv"
DEVICE_FILE = HERE / "ota_devices.csv"
CORNER_NAMES = [corner[0] for corner in CORNERS]
TEMPERATURES_C = {corner[0]: corner[2] for corner in CORNERS}

BAND_HZ = (20.0, 24e3)
BOLTZMANN = 1.380649e-23

ROLES = ["signal", "control", "control_diode", "shunt", "mirror"]
KINDS = {"signal": "pmos", "control": "pmos", "control_diode": "nmos",
         "shunt": "nmos", "mirror": "nmos"}
LABELS = {"signal": "signal", "control": "control", "control_diode": "diode B",
          "shunt": "shunt", "mirror": "mirror"}

IBIAS_UA = 10
TAIL_UNIT = Device(5, 1, 1)
PROBE = Device(10, 1, 1)
PROBE_VDB = {"nmos": 0.3, "pmos": 0.6}
PROBE_GATE_V = 0.4
NOISE_GATE_V = [round(0.05 + 0.1 * step, 2) for step in range(9)]
NOISE_VDS = 0.3
NOISE_SPAN_HZ = (1.0, 1e7)

DEVICE_COLUMNS = ["corner", "quantity", "device", "w_um", "l_um", "id_w_ua_um", "value"]
JUNCTIONS = ["junction_area_ff_um2", "junction_sti_ff_um", "junction_gate_ff_um",
             "overlap_ff_um"]


class TableError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Kit geometry
# ----------------------------------------------------------------------------
# The kit's own ad and pd for a device drawn without them
def drain_area_um2(device):
    finger = device.finger_um
    if device.fingers % 2:
        return finger * (0.34 + (device.fingers - 1) / 2 * 0.38)
    return finger * 0.38 / 2 * device.fingers


def drain_perimeter_um(device):
    finger = device.finger_um
    if device.fingers % 2:
        half = (device.fingers - 1) / 2
        return 2 * (finger * (half + 1) + 0.34 + half * 0.38)
    return (finger + 0.38) * device.fingers


# ----------------------------------------------------------------------------
# Table reading
# ----------------------------------------------------------------------------
def table_lines(path, columns, remedy):
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"{path.name} cannot be read ({error.strerror}), {remedy}") from error
    lines = [(number, line.strip()) for number, line in enumerate(text.splitlines(), 1)
             if line.strip() and not line.startswith("#")]
    if not lines or lines[0][1].split(",") != columns:
        raise TableError(f"{path.name}: the header is not {','.join(columns)}, {remedy}")
    rows = []
    for number, line in lines[1:]:
        cells = line.split(",")
        if len(cells) != len(columns):
            raise TableError(f"{path.name} line {number}: {len(cells)} cells where "
                             f"{len(columns)} are expected, {remedy}")
        rows.append((number, dict(zip(columns, cells))))
    if not rows:
        raise TableError(f"{path.name}: no rows, {remedy}")
    return rows


def table_number(text, path, number, column, empty_allowed=False):
    if text == "" and empty_allowed:
        return math.nan
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise TableError(f"{path.name} line {number}: {column} reads {text!r}")
    return value


def nearest_length(lengths, length_um):
    return min(lengths, key=lambda table_length: abs(math.log(table_length / length_um)))


@dataclass(frozen=True)
class Point:
    gm_id: float
    vgs_v: float
    gm_gds: float
    ft_hz: float


class GmidTable:
    COLUMNS = ["corner", "l_um", "gm_id", "id_w_ua_um", "vgs_v", "gm_gds", "ft_ghz"]
    REMEDY = "run python3 sizing/gmid.py"

    def __init__(self, path):
        self.path = path
        grouped = {}
        for number, row in table_lines(path, self.COLUMNS, self.REMEDY):
            values = [table_number(row[column], path, number, column, empty_allowed=True)
                      for column in self.COLUMNS[3:]]
            if all(math.isnan(value) for value in values):
                continue
            if any(math.isnan(value) for value in values):
                raise TableError(f"{path.name} line {number}: the row is only partly empty")
            key = (row["corner"], table_number(row["l_um"], path, number, "l_um"))
            gm_id = table_number(row["gm_id"], path, number, "gm_id")
            grouped.setdefault(key, []).append([gm_id] + values)

        self.curves = {}
        for (corner, length), points in grouped.items():
            points = np.array(sorted(points, key=lambda point: point[1]))
            densities = points[:, 1]
            if len(points) < 3 or np.any(densities <= 0) or np.any(np.diff(densities) <= 0):
                raise TableError(f"{path.name}: {corner} at L = {length:g} um has fewer than "
                                 f"three points or a density that does not rise, {self.REMEDY}")
            if np.any(np.diff(points[:, 0]) >= 0):
                raise TableError(f"{path.name}: gm/ID does not fall as the density rises "
                                 f"for {corner} at L = {length:g} um, {self.REMEDY}")
            self.curves[(corner, length)] = points
        for corner in CORNER_NAMES:
            if not self.lengths(corner):
                raise TableError(f"{path.name}: no rows for {corner}, {self.REMEDY}")

    def lengths(self, corner):
        return sorted(length for name, length in self.curves if name == corner)

    def at(self, corner, length_um, density):
        length = nearest_length(self.lengths(corner), length_um)
        gm_id, densities, vgs, gm_gds, ft_ghz = self.curves[(corner, length)].T
        if density > densities[-1]:
            raise TableError(f"{self.path.name}: {density:.3g} uA/um lies beyond the strong "
                             f"end of {corner} at L = {length:g} um")

        # Below the table the device is in weak inversion, where gm/ID holds,
        # VGS falls by ln(ratio)/(gm/ID) and fT falls with the current.
        if density < densities[0]:
            ratio = density / densities[0]
            return Point(float(gm_id[0]), float(vgs[0] + math.log(ratio) / gm_id[0]),
                         float(gm_gds[0]), 1e9 * float(ft_ghz[0]) * ratio)
        position = math.log(density)
        logs = np.log(densities)
        return Point(*(float(np.interp(position, logs, column))
                       for column in (gm_id, vgs, gm_gds)),
                     1e9 * float(np.interp(position, logs, ft_ghz)))


class ThresholdTable:
    COLUMNS = ["device", "corner", "l_um", "vth_v"]

    def __init__(self, path):
        self.path = path
        self.values = {}
        for number, row in table_lines(path, self.COLUMNS, "run python3 sizing/gmid.py"):
            key = (row["device"], row["corner"], table_number(row["l_um"], path, number, "l_um"))
            self.values[key] = table_number(row["vth_v"], path, number, "vth_v")

    def at(self, kind, corner, length_um):
        lengths = [key[2] for key in self.values if key[:2] == (kind, corner)]
        if not lengths:
            raise TableError(f"{self.path.name}: no {kind} threshold at {corner}")
        return self.values[(kind, corner, nearest_length(lengths, length_um))]


class DeviceTable:
    REMEDY = "run python3 sizing/ota.py --tables"
    NOISE = ("flicker_v2um2", "thermal_gamma")

    def __init__(self, path):
        self.path = path
        self.scalars = {}
        self.noise = {}
        for number, row in table_lines(path, DEVICE_COLUMNS, self.REMEDY):
            value = table_number(row["value"], path, number, "value")
            corner, quantity, device = row["corner"], row["quantity"], row["device"]
            if quantity not in self.NOISE:
                self.scalars[(corner, quantity, device)] = value
                continue
            if value <= 0:
                raise TableError(f"{path.name} line {number}: {quantity} is not positive")
            key = (corner, quantity, device, table_number(row["w_um"], path, number, "w_um"),
                   table_number(row["l_um"], path, number, "l_um"))
            density = table_number(row["id_w_ua_um"], path, number, "id_w_ua_um")
            self.noise.setdefault(key, []).append((density, value))

        wanted = [("unit_current_ua", "tail"), ("vcmi_v", "bias"),
                  ("first_cut_rest_share", "mirror")]
        wanted += [(quantity, kind) for quantity in JUNCTIONS for kind in ("nmos", "pmos")]
        for corner in CORNER_NAMES:
            for quantity, device in wanted:
                if (corner, quantity, device) not in self.scalars:
                    raise TableError(f"{path.name}: no {quantity} of {device} at {corner}, "
                                     f"{self.REMEDY}")

    def scalar(self, corner, quantity, device):
        return self.scalars[(corner, quantity, device)]

    def drain_capacitance_ff(self, kind, corner, device):
        figure = {quantity: self.scalar(corner, quantity, kind) for quantity in JUNCTIONS}
        sti = drain_perimeter_um(device) - device.width_um
        return (figure["junction_area_ff_um2"] * drain_area_um2(device)
                + figure["junction_sti_ff_um"] * sti
                + (figure["junction_gate_ff_um"] + figure["overlap_ff_um"]) * device.width_um)

    # Outside the swept gate voltages the end value is held, because both
    # figures flatten in weak inversion.
    def noise_figure(self, quantity, kind, corner, device, density):
        key = (corner, quantity, kind, round(device.finger_um, 4), device.length_um)
        points = sorted(self.noise.get(key, []))
        if len(points) < 2:
            raise TableError(f"{self.path.name}: no {quantity} of a {kind} finger of "
                             f"{device.finger_um:g}/{device.length_um:g} um at {corner}, "
                             f"{self.REMEDY}")
        densities, values = np.array(points).T
        return float(np.interp(math.log(density), np.log(densities), values))


@dataclass
class Tables:
    gmid: dict
    threshold: ThresholdTable
    devices: DeviceTable


def read_tables():
    return Tables({kind: GmidTable(path) for kind, path in GMID_FILES.items()},
                  ThresholdTable(VTH_FILE), DeviceTable(DEVICE_FILE))


# ----------------------------------------------------------------------------
# Rest currents (uA)
# ----------------------------------------------------------------------------
def tail_current(ota, unit_ua):
    return ota.tail_units * unit_ua


def signal_current(ota, tail_ua):
    return ota.signal_fraction * tail_ua / 2


def control_current(ota, signal_ua):
    return signal_ua / ota.pair_ratio


def mirror_current(share, signal_ua):
    return share * signal_ua


def shunt_current(share, signal_ua):
    return (1 - share) * signal_ua


# Where the replica holds f, its trim takes from the control current what the
# shunt does not need. Otherwise the whole control current reaches B.
def control_diode_current(ota, share, signal_ua, control_ua):
    if not ota.held_by_replica:
        return control_ua
    return shunt_current(share, signal_ua) / ota.shunt_ratio


def output_currents(ota, mirror_ua):
    return (ota.mirror_ratio * mirror_ua, ota.intermediate_ratio * mirror_ua,
            ota.pull_up_ratio * mirror_ua)


def rest_share(ota, tables, corner):
    if ota.held_by_replica:
        return ota.rest_share
    return tables.devices.scalar(corner, "first_cut_rest_share", "mirror")


# ----------------------------------------------------------------------------
# Supply current and slew ratio (uA)
# ----------------------------------------------------------------------------
def core_quiescent(ota, tail_ua, share):
    step = ota.mirror_ratio + ota.intermediate_ratio
    return tail_ua * (1 + step * share * ota.signal_fraction)


def outside_current(ota, unit_ua, mirror_ua):
    replicas = 2 * ota.cmfb_pull_up.width_um / ota.pull_up.width_um * ota.pull_up_ratio
    return ota.replica_units * unit_ua + replicas * mirror_ua


def slew_rise(ota, tail_ua, share):
    step = ota.mirror_ratio + ota.intermediate_ratio
    return step * (1 - share) * ota.signal_fraction * tail_ua


def slew_ratio(rise_ua, quiescent_ua):
    return rise_ua / quiescent_ua


# One factor for every corner: the geometric mean of bench over equation.
def slew_calibration(raw, measured):
    if not raw or len(raw) != len(measured):
        raise ValueError("the calibration needs one raw figure for each bench figure")
    logs = [math.log(bench / equation) for equation, bench in zip(raw, measured)]
    return math.exp(sum(logs) / len(logs))


# ----------------------------------------------------------------------------
# Peak headroom (V)
# ----------------------------------------------------------------------------
def peak_mirror_current(ota, tail_ua):
    return ota.signal_fraction * tail_ua


def peak_over_rest(share):
    return 2 / share


def headroom_margin(vcmi_v, vth_signal_v, vgs_mirror_v):
    return vcmi_v + vth_signal_v - vgs_mirror_v


# ----------------------------------------------------------------------------
# Poles and phase (uS, fF, Hz, degrees)
# ----------------------------------------------------------------------------
def gate_capacitance_ff(gm_us, ft_hz):
    return 1e9 * gm_us / (2 * math.pi * ft_hz)


def pole_hz(conductance_us, capacitance_ff):
    return 1e9 * conductance_us / (2 * math.pi * capacitance_ff)


def control_weight(ota, gm_signal_us, gm_control_us):
    control = ota.shunt_ratio * gm_control_us
    return control / (gm_signal_us + control)


def pair_cost_deg(crossover_hz, pole, weight):
    zero = pole / (1 - weight)
    return math.degrees(math.atan(crossover_hz / pole) - math.atan(crossover_hz / zero))


def phase_margin_deg(crossover_hz, mirror_pole, control_pole, weight):
    return (90 - math.degrees(math.atan(crossover_hz / mirror_pole))
            - pair_cost_deg(crossover_hz, control_pole, weight))


# ----------------------------------------------------------------------------
# Noise (A^2, V^2)
# ----------------------------------------------------------------------------
def flicker_at_1hz(coefficient_v2um2, gm_us, device):
    return coefficient_v2um2 * (1e-6 * gm_us) ** 2 / (device.width_um * device.length_um)


def thermal_density(gamma, gm_us, temp_c):
    return 4 * BOLTZMANN * (temp_c + 273.15) * gamma * 1e-6 * gm_us


def inband_power(flicker_1hz, white, band=BAND_HZ):
    low, high = band
    return flicker_1hz * math.log(high / low) + white * (high - low)


def noise_gain(ota, role):
    return ota.shunt_ratio if role in ("control", "control_diode") else 1.0


def referred_noise(ota, gm_signal_us, gm_control_us, powers):
    """Input-referred power of each device of one side, and the total of both sides."""
    transconductance = 1e-6 * (gm_signal_us + ota.shunt_ratio * gm_control_us)
    each = {role: noise_gain(ota, role) ** 2 * power / transconductance ** 2
            for role, power in powers.items()}
    return each, 2 * sum(each.values())


# ----------------------------------------------------------------------------
# One design at one corner
# ----------------------------------------------------------------------------
@dataclass
class Result:
    unit_ua: float
    currents: dict
    share: float
    quiescent_ua: float
    rise_ua: float
    vcmi_v: float
    vth_signal_v: float
    vgs_rest_v: float
    vgs_peak_v: float
    gm_us: dict
    gds_shunt_us: float
    mirror_node_ff: float
    control_node_ff: float
    weight: float
    crossover_hz: float
    noise: dict
    noise_total_v2: float

    @property
    def peak_ua(self):
        return self.quiescent_ua + self.rise_ua

    @property
    def raw_slew_ratio(self):
        return slew_ratio(self.rise_ua, self.quiescent_ua)

    @property
    def margin_v(self):
        return headroom_margin(self.vcmi_v, self.vth_signal_v, self.vgs_peak_v)

    @property
    def mirror_pole_hz(self):
        return pole_hz(self.gm_us["mirror"] + self.gds_shunt_us, self.mirror_node_ff)

    @property
    def control_pole_hz(self):
        return pole_hz(self.gm_us["control_diode"], self.control_node_ff)

    def phase_margin(self, crossover_hz):
        return phase_margin_deg(crossover_hz, self.mirror_pole_hz, self.control_pole_hz,
                                self.weight)

    @property
    def noise_uvrms(self):
        return 1e6 * math.sqrt(self.noise_total_v2)


def analyse(ota, corner, tables, crossover_mhz=None):
    devices = tables.devices
    unit = devices.scalar(corner, "unit_current_ua", "tail")
    share = rest_share(ota, tables, corner)

    # rest currents
    tail = tail_current(ota, unit)
    signal = signal_current(ota, tail)
    control = control_current(ota, signal)
    mirror = mirror_current(share, signal)
    pull_down, intermediate, pull_up = output_currents(ota, mirror)
    currents = {"tail": tail, "signal": signal, "control": control,
                "control_diode": control_diode_current(ota, share, signal, control),
                "shunt": shunt_current(share, signal), "mirror": mirror,
                "pull_down": pull_down, "intermediate": intermediate, "pull_up": pull_up}

    # operating points
    points = {role: tables.gmid[KINDS[role]].at(corner, getattr(ota, role).length_um,
                                                currents[role] / getattr(ota, role).width_um)
              for role in ROLES}
    gm = {role: points[role].gm_id * currents[role] for role in ROLES}
    peak = tables.gmid["nmos"].at(corner, ota.mirror.length_um,
                                  peak_mirror_current(ota, tail) / ota.mirror.width_um)

    # node capacitances, every gate at the density of its diode
    def gates(role, *others):
        point, device = points[role], getattr(ota, role)
        width = device.width_um + sum(other.width_um for other in others)
        return gate_capacitance_ff(point.gm_id * currents[role] / device.width_um * width,
                                   point.ft_hz)

    mirror_node = (gates("mirror", ota.pull_down, ota.intermediate, ota.cmfb_pull_down)
                   + devices.drain_capacitance_ff("pmos", corner, ota.signal)
                   + devices.drain_capacitance_ff("nmos", corner, ota.shunt)
                   + devices.drain_capacitance_ff("nmos", corner, ota.mirror))
    control_node = (gates("control_diode", ota.shunt)
                    + devices.drain_capacitance_ff("pmos", corner, ota.control)
                    + devices.drain_capacitance_ff("nmos", corner, ota.control_diode))

    # in-band noise current of each device
    powers = {}
    for role in ROLES:
        device = getattr(ota, role)
        density = currents[role] / device.width_um
        kind = KINDS[role]
        coefficient = devices.noise_figure("flicker_v2um2", kind, corner, device, density)
        gamma = devices.noise_figure("thermal_gamma", kind, corner, device, density)
        powers[role] = inband_power(flicker_at_1hz(coefficient, gm[role], device),
                                    thermal_density(gamma, gm[role], TEMPERATURES_C[corner]))
    each, total = referred_noise(ota, gm["signal"], gm["control"], powers)

    crossover = crossover_mhz if crossover_mhz is not None else ota.crossover_mhz[corner]
    return Result(
        unit_ua=unit, currents=currents, share=share,
        quiescent_ua=core_quiescent(ota, tail, share) + outside_current(ota, unit, mirror),
        rise_ua=slew_rise(ota, tail, share),
        vcmi_v=devices.scalar(corner, "vcmi_v", "bias"),
        vth_signal_v=tables.threshold.at("pmos", corner, ota.signal.length_um),
        vgs_rest_v=points["mirror"].vgs_v, vgs_peak_v=peak.vgs_v,
        gm_us=gm, gds_shunt_us=gm["shunt"] / points["shunt"].gm_gds,
        mirror_node_ff=mirror_node, control_node_ff=control_node,
        weight=control_weight(ota, gm["signal"], gm["control"]),
        crossover_hz=1e6 * crossover, noise=each, noise_total_v2=total)


# ----------------------------------------------------------------------------
# Across the corners
# ----------------------------------------------------------------------------
# On a step the mirror diode carries 2/f times its rest current. Its density
# at fast_hot rest, the highest tail, is read at slow_hot, where the input
# margin fails first.
def headroom_inequality(ota, tables, results):
    rest = results["fast_hot"]
    density = rest.currents["mirror"] / ota.mirror.width_um * peak_over_rest(rest.share)
    vgs = tables.gmid["nmos"].at("slow_hot", ota.mirror.length_um, density).vgs_v
    hot = results["slow_hot"]
    return vgs, hot.vcmi_v + hot.vth_signal_v


def worst(values, lowest=True):
    pick = min if lowest else max
    corner = pick(values, key=values.get)
    return corner, values[corner]


def first_cut_calibration(results):
    bench = MEASURED[FIRST_CUT.name]
    return slew_calibration([results[corner].raw_slew_ratio for corner in bench],
                            [bench[corner].slew_ratio for corner in bench])


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def fixed(value, digits):
    return "-" if value is None else f"{value:.{digits}f}"


def aligned(header, rows):
    grid = [header] + rows
    widths = [max(len(row[index]) for row in grid) for index in range(len(header))]
    return "\n".join("  ".join([row[0].ljust(widths[0])]
                               + [cell.rjust(width) for cell, width in zip(row[1:], widths[1:])])
                     for row in grid)


def ruled(title):
    rule = "=" * 78
    return f"\n{rule}\n{title}\n{rule}"


def section(title, header, rows, notes=()):
    print(f"\n{title}")
    print(aligned(header, rows))
    for note in notes:
        print(note)


def print_junctions(tables):
    rows = []
    for corner in CORNER_NAMES:
        row = [corner]
        for kind in ("nmos", "pmos"):
            row += [fixed(tables.devices.scalar(corner, quantity, kind), 3)
                    for quantity in JUNCTIONS]
        rows.append(row)
    header = ["corner"] + [f"{kind} {name}" for kind in ("N", "P")
                           for name in ("area", "sti", "gate", "overlap")]
    section(f"Drain capacitance figures (area fF/um2 of ad, sti fF/um of pd less W, gate "
            f"and overlap fF/um of W),\nfrom the op of one {PROBE.width_um:g}/"
            f"{PROBE.length_um:g} um device at |VDB| {PROBE_VDB['nmos']} V (NMOS) and "
            f"{PROBE_VDB['pmos']} V (PMOS) in {DEVICE_FILE.name}", header, rows)


def print_design(ota, tables, results, factor, feedback_ratio):
    bench = MEASURED.get(ota.name, {})
    print(ruled(f"{ota.name}: r = {ota.pair_ratio:g}, k = {ota.shunt_ratio:g}, "
                f"C = {ota.mirror_ratio:g}, pull-up {ota.pull_up_ratio:g} I_A, "
                f"tail {ota.tail_units} units"))

    # rest currents
    source = ("held by the replica" if ota.held_by_replica
              else "from the rest op of the input stage")
    rows = []
    for corner, result in results.items():
        currents = result.currents
        rows.append([corner, fixed(result.unit_ua, 3)]
                    + [fixed(currents[name], 2) for name in
                       ("tail", "signal", "control", "control_diode", "shunt", "mirror")]
                    + [fixed(100 * result.share, 2)]
                    + [fixed(currents[name], 2) for name in ("pull_down", "pull_up")])
    section(f"Rest currents (uA), f {source}",
            ["corner", "unit", "I_T", "I_S", "I_C", "diode B", "shunt", "I_A", "f (%)",
             "pull-down", "pull-up"], rows)

    # peak headroom
    rows = [[corner, fixed(result.vcmi_v, 3), fixed(result.vth_signal_v, 3),
             fixed(result.vgs_rest_v, 3), fixed(result.vgs_peak_v, 3), fixed(result.margin_v, 3)]
            for corner, result in results.items()]
    vgs, limit = headroom_inequality(ota, tables, results)
    verdict = "holds" if vgs <= limit else "fails"
    section("Peak headroom (V), mirror diode at rest and at r/(1+r) I_T",
            ["corner", "VCMI", "Vth S", "VGS A rest", "VGS A peak", "margin"], rows,
            [f"fast_hot rest times 2/f, read at slow_hot: VGS A {vgs:.3f} <= VCMI + Vth S "
             f"{limit:.3f}, margin {limit - vgs:.3f} ({verdict})"])

    # slew ratio
    rows = []
    for corner, result in results.items():
        measured = bench.get(corner)
        rows.append([corner, fixed(result.quiescent_ua, 1), fixed(result.peak_ua, 0),
                     fixed(result.raw_slew_ratio, 2), fixed(factor * result.raw_slew_ratio, 2),
                     fixed(getattr(measured, "quiescent_ua", None), 1),
                     fixed(getattr(measured, "peak_ua", None), 0),
                     fixed(getattr(measured, "slew_ratio", None), 2)])
    section("Slew ratio, (C + 2)(1 - f) r/(1+r) I_T over the quiescent current",
            ["corner", "quiescent (uA)", "peak (uA)", "raw", "calibrated",
             "bench quiescent", "bench peak", "bench ratio"], rows)

    # poles and phase
    rows = []
    for corner, result in results.items():
        measured = bench.get(corner)
        row = [corner, fixed(result.gm_us["mirror"], 2), fixed(result.gds_shunt_us, 2),
               fixed(result.mirror_node_ff, 0), fixed(result.mirror_pole_hz / 1e6, 1),
               fixed(result.gm_us["control_diode"], 1), fixed(result.control_node_ff, 0),
               fixed(result.control_pole_hz / 1e6, 1), fixed(result.weight, 3),
               fixed(result.crossover_hz / 1e6, 2),
               fixed(result.phase_margin(result.crossover_hz), 1)]
        if feedback_ratio is not None:
            row.append(fixed(result.phase_margin(feedback_ratio * result.crossover_hz), 1))
        row += [fixed(getattr(measured, "mirror_pole_mhz", None), 1),
                fixed(getattr(measured, "phase_margin_deg", None), 1)]
        rows.append(row)
    header = ["corner", "gm A (uS)", "gds D", "C_A (fF)", "p_A (MHz)", "gm B (uS)",
              "C_B (fF)", "p_B (MHz)", "weight", "fc (MHz)", "PM (deg)"]
    if feedback_ratio is not None:
        header.append(f"PM at {feedback_ratio:g} fc")
    section("Poles and phase sum at the crossover", header + ["bench p_A", "bench PM"], rows)

    # noise
    rows = []
    for corner, result in results.items():
        measured = bench.get(corner)
        rows.append([corner]
                    + [fixed(100 * result.noise[role] / result.noise_total_v2, 1)
                       for role in ROLES]
                    + [fixed(result.noise_uvrms, 2),
                       fixed(getattr(measured, "noise_uvrms", None), 2)])
    shares = MEASURED_SHARES.get(ota.name, {})
    notes = ["bench at tt: " + ", ".join(f"{LABELS[role]} {value:g}%"
                                         for role, value in shares.items())] if shares else []
    section("Noise, 20 Hz to 24 kHz at the input, share of each device of one side (%)",
            ["corner"] + [LABELS[role] for role in ROLES] + ["total (uVrms)", "bench"],
            rows, notes)

    # worst corners
    margins = worst({corner: result.margin_v for corner, result in results.items()})
    slews = worst({corner: factor * result.raw_slew_ratio for corner, result in results.items()})
    phases = worst({corner: result.phase_margin(result.crossover_hz)
                    for corner, result in results.items()})
    noises = worst({corner: result.noise_uvrms for corner, result in results.items()},
                   lowest=False)
    rows = [["headroom margin (V)", fixed(margins[1], 3), margins[0]],
            ["calibrated slew ratio", fixed(slews[1], 2), slews[0]],
            ["phase margin (deg)", fixed(phases[1], 1), phases[0]],
            ["noise (uVrms)", fixed(noises[1], 2), noises[0]]]
    section("Worst corner", ["figure", "value", "corner"], rows)


def report(tables, crossover_mhz=None, feedback_ratio=None):
    results = {ota.name: {corner: analyse(ota, corner, tables, crossover_mhz)
                          for corner in CORNER_NAMES} for ota in DESIGNS}
    factor = first_cut_calibration(results[FIRST_CUT.name])
    print_junctions(tables)
    print(f"\nSlew calibration: one factor for every corner, {factor:.3f}, the geometric "
          f"mean of bench over raw\nat the four first-cut corners")
    for ota in DESIGNS:
        print_design(ota, tables, results[ota.name], factor, feedback_ratio)
    return results


# ----------------------------------------------------------------------------
# Generated table: decks
# ----------------------------------------------------------------------------
def instance(name, drain, gate, source, kind, device):
    return (f"{name} {drain} {gate} {source} {source} sg13_lv_{kind} "
            f"w={device.width_um:g}u l={device.length_um:g}u ng={device.fingers}")


def device_path(name, kind):
    return f"@n.{name.lower()}.nsg13_lv_{kind}"


def noise_geometries():
    found = []
    for ota in DESIGNS:
        for role in ROLES:
            device = getattr(ota, role)
            key = (KINDS[role], round(device.finger_um, 4), device.length_um)
            if key not in found:
                found.append(key)
    return found


# Both sides at rest, gates at VCMI from the bias block
def rest_deck(vdd):
    ota = FIRST_CUT
    tail = Device(TAIL_UNIT.width_um * ota.tail_units, TAIL_UNIT.length_um, ota.tail_units)
    return [
        f".include {ROOT / 'cells' / 'bias.sp'}",
        f"VDD vdd 0 {vdd}",
        f"IBIAS vdd ibias {IBIAS_UA}u",
        "XBIAS vdd 0 ibias vbp1 vbp2 vcmi bias",
        instance("XRT", "tail", "vbp1", "vdd", "pmos", tail),
        instance("XRSP", "ap", "vcmi", "tail", "pmos", ota.signal),
        instance("XRSN", "an", "vcmi", "tail", "pmos", ota.signal),
        instance("XRCP", "bp", "vcmi", "tail", "pmos", ota.control),
        instance("XRCN", "bn", "vcmi", "tail", "pmos", ota.control),
        instance("XRBP", "bp", "bp", "0", "nmos", ota.control_diode),
        instance("XRBN", "bn", "bn", "0", "nmos", ota.control_diode),
        instance("XRDP", "ap", "bn", "0", "nmos", ota.shunt),
        instance("XRDN", "an", "bp", "0", "nmos", ota.shunt),
        instance("XRAP", "ap", "ap", "0", "nmos", ota.mirror),
        instance("XRAN", "an", "an", "0", "nmos", ota.mirror),
    ]


def noise_deck():
    lines = [f"VDN dn 0 {NOISE_VDS}", f"VDP dp 0 {-NOISE_VDS}"]
    for level, gate in enumerate(NOISE_GATE_V):
        source = " ac 1" if level == 0 else ""
        lines += [f"VGN{level} gn{level} 0 dc {gate}{source}",
                  f"VGP{level} gp{level} 0 dc {-gate}"]
    for index, (kind, finger, length) in enumerate(noise_geometries()):
        drain = "dn" if kind == "nmos" else "dp"
        for level in range(len(NOISE_GATE_V)):
            gate = f"gn{level}" if kind == "nmos" else f"gp{level}"
            lines.append(instance(f"XG{index}_{level}", drain, gate, "0", kind,
                                  Device(finger, length, 1)))

    # Every drain current reaches one output, and .noise splits it by device.
    lines.append("BOUT out 0 v = i(VDN) - i(VDP)")
    return lines


def probe_deck():
    lines = []
    for kind, sign in (("nmos", 1), ("pmos", -1)):
        lines += [f"VJ{kind} j{kind} 0 {sign * PROBE_VDB[kind]}",
                  f"VK{kind} k{kind} 0 {sign * PROBE_GATE_V}",
                  instance(f"XJ{kind}", f"j{kind}", f"k{kind}", "0", kind, PROBE)
                  + f" ad={drain_area_um2(PROBE):g}p pd={drain_perimeter_um(PROBE):g}u"]
    return lines


def corner_deck(section, temp, vdd):
    lines = ["rest op, device noise and drain junctions of the OTA devices",
             f".lib {MODELS}/cornerMOSlv.lib {section}",
             f".lib {MODELS}/cornerCAP.lib cap_typ",
             f".temp {temp}"]
    lines += rest_deck(vdd) + noise_deck() + probe_deck()

    op_vectors = [device_path("XRT", "pmos") + "[ids]", device_path("XRSP", "pmos") + "[ids]",
                  device_path("XRAP", "nmos") + "[ids]"]
    for kind in ("nmos", "pmos"):
        op_vectors += [device_path(f"XJ{kind}", kind) + f"[{quantity}]"
                       for quantity in ("cjdbot", "cjdsti", "cjdgat", "cgdol")]
    noise_vectors = []
    for index, (kind, _, _) in enumerate(noise_geometries()):
        for level in range(len(NOISE_GATE_V)):
            path = device_path(f"XG{index}_{level}", kind)
            op_vectors += [path + "[ids]", path + "[gm]"]
            noise_vectors.append("onoise_" + path[1:])

    # A save list made before the noise run would drop its device vectors.
    first, last = NOISE_SPAN_HZ
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"noise v(out) VGN0 dec 5 {first:g} {last:g} 1",
        "setplot noise1",
        "wrdata noise.txt " + " ".join(noise_vectors),
        "save vcmi " + " ".join(op_vectors),
        "op",
        "wrdata op.txt v(vcmi) " + " ".join(op_vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Generated table: fits and output
# ----------------------------------------------------------------------------
def fit_noise(frequency, density):
    """Flicker at 1 Hz and white level of a drain current density, in A^2/Hz."""
    weights = 1 / density
    design = np.column_stack((1 / frequency, np.ones_like(frequency))) * weights[:, None]
    (flicker, white), *_ = np.linalg.lstsq(design, density * weights, rcond=None)
    return flicker, white


def corner_rows(corner):
    name, section, temp, vdd = corner
    texts = run_ngspice(corner_deck(section, temp, vdd), ["op.txt", "noise.txt"])
    op = {key: float(values[0]) for key, values in read_table(texts["op.txt"]).items()}
    noise = read_table(texts["noise.txt"])
    frequency = noise["frequency"]

    tail = abs(op[device_path("XRT", "pmos") + "[ids]"])
    signal = abs(op[device_path("XRSP", "pmos") + "[ids]"])
    mirror = abs(op[device_path("XRAP", "nmos") + "[ids]"])
    rows = [(name, "unit_current_ua", "tail", TAIL_UNIT.width_um, TAIL_UNIT.length_um, "",
             1e6 * tail / FIRST_CUT.tail_units),
            (name, "vcmi_v", "bias", "", "", "", op["v(vcmi)"]),
            (name, "first_cut_rest_share", "mirror", FIRST_CUT.mirror.width_um,
             FIRST_CUT.mirror.length_um, "", mirror / signal)]

    for kind in ("nmos", "pmos"):
        path = device_path(f"XJ{kind}", kind)
        sti = drain_perimeter_um(PROBE) - PROBE.width_um
        figures = [op[path + "[cjdbot]"] / drain_area_um2(PROBE), op[path + "[cjdsti]"] / sti,
                   op[path + "[cjdgat]"] / PROBE.width_um, op[path + "[cgdol]"] / PROBE.width_um]
        rows += [(name, quantity, kind, PROBE.width_um, PROBE.length_um, "", 1e15 * value)
                 for quantity, value in zip(JUNCTIONS, figures)]

    thermal = 4 * BOLTZMANN * (temp + 273.15)
    for index, (kind, finger, length) in enumerate(noise_geometries()):
        for level in range(len(NOISE_GATE_V)):
            path = device_path(f"XG{index}_{level}", kind)
            gm = abs(op[path + "[gm]"])
            density = 1e6 * abs(op[path + "[ids]"]) / finger
            flicker, white = fit_noise(frequency, noise["onoise_" + path[1:]] ** 2)
            rows += [(name, "flicker_v2um2", kind, finger, length, density,
                      flicker * finger * length / gm ** 2),
                     (name, "thermal_gamma", kind, finger, length, density,
                      white / (thermal * gm))]
    return rows


def csv_cell(value):
    return value if isinstance(value, str) else f"{value:.5g}"


def write_device_table():
    with ThreadPoolExecutor(max_workers=MAX_JOBS) as pool:
        results = list(pool.map(corner_rows, CORNERS))
    lines = [f"# generated by sizing/ota.py --tables, do not edit by hand (first-cut rest op "
             f"with IBIAS = {IBIAS_UA} uA, drain junctions of a {PROBE.width_um:g}/"
             f"{PROBE.length_um:g} um device, single-finger drain noise at |VDS| = "
             f"{NOISE_VDS} V fitted as K gm^2/(W L f) + 4kT gamma gm)\n",
             ",".join(DEVICE_COLUMNS) + "\n"]
    for rows in results:
        lines += [",".join(csv_cell(value) for value in row) + "\n" for row in rows]
    DEVICE_FILE.write_text("".join(lines))


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Sizing equations of the class-AB OTAs")
    parser.add_argument("--tables", action="store_true",
                        help=f"simulate {DEVICE_FILE.name} in ngspice before the report")
    parser.add_argument("--crossover", type=float, metavar="MHZ",
                        help="loop crossover at every corner, in place of each design's own")
    parser.add_argument("--feedback-ratio", type=float, metavar="RATIO",
                        help="feedback factor of the other phase over that of the crossover")
    args = parser.parse_args(argv)

    try:
        if args.tables:
            write_device_table()
        report(read_tables(), args.crossover, args.feedback_ratio)
    except RuntimeError as error:
        sys.exit(f"ota.py: {error}")


if __name__ == "__main__":
    main()
