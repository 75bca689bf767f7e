import dataclasses

import numpy as np

BOLTZMANN = 1.380649e-23  # J/K
BAND_HZ = (1e3, 10e6)
SPAN_TOLERANCE = 1e-9  # relative; ngspice's last point of dec 20 1k 10meg sits just below 10 MHz


class SpectrumError(ValueError):
    """A density spectrum or a source that the integrator cannot use."""


# INPUT CHECKS
def check_frequency(frequency, name="spectrum"):
    """Frequencies (Hz) as a float array: finite, positive and strictly rising."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2:
        raise SpectrumError(f"{name}: fewer than two frequencies")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise SpectrumError(f"{name}: a frequency is not a positive number")
    if np.any(np.diff(frequency) <= 0):
        raise SpectrumError(f"{name}: frequencies do not rise")
    return frequency


def check_spectrum(frequency, density, name="spectrum"):
    """Frequencies and densities as float arrays on the same points, or SpectrumError.

    The densities must be finite and not negative.
    """
    frequency = check_frequency(frequency, name)
    density = np.asarray(density, dtype=float)
    if density.shape != frequency.shape:
        raise SpectrumError(f"{name}: {density.shape} densities on {frequency.shape} frequencies")
    if not np.all(np.isfinite(density)):
        raise SpectrumError(f"{name}: a density is not a number")
    if np.any(density < 0):
        raise SpectrumError(f"{name}: a density is negative")
    return frequency, density


# INTEGRATION
def _expm1_over(x):
    """(exp(x) - 1) / x, equal to 1 at x = 0."""
    x = np.asarray(x, dtype=float)
    small = np.abs(x) < 1e-8
    safe = np.where(small, 1.0, x)
    return np.where(small, 1.0 + x / 2, np.expm1(safe) / safe)


def _power_law_at(frequency, density, point):
    """Density at point, on the power law through the two neighbouring points."""
    index = np.clip(np.searchsorted(frequency, point) - 1, 0, frequency.size - 2)
    f1, f2 = frequency[index], frequency[index + 1]
    s1, s2 = density[index], density[index + 1]
    if s1 <= 0 or s2 <= 0:
        return s1 + (s2 - s1) * (point - f1) / (f2 - f1)
    slope = np.log(s2 / s1) / np.log(f2 / f1)
    return s1 * (point / f1) ** slope


def integrate(frequency, density, start=BAND_HZ[0], stop=BAND_HZ[1]):
    """Integral of a density from start to stop, exact for a power law between points.

    Between neighbouring points f1 < f2 the density is taken as S(f) = S1 (f/f1)^a with
    a = ln(S2/S1) / ln(f2/f1), whose integral is

        S1 f1 ln(f2/f1) (exp((a+1) ln(f2/f1)) - 1) / ((a+1) ln(f2/f1))

    which is S1 f1 ln(f2/f1) at a = -1. White noise (a = 0), 1/f noise (a = -1) and the
    f^-2 skirt of a one-pole filter are therefore integrated without error. A segment with
    a zero density at one end is taken as a straight line. The band must lie within the
    spectrum's points, to a relative 1e-9.
    """
    frequency, density = check_spectrum(frequency, density)
    if not 0 < start < stop:
        raise SpectrumError(f"band {start} to {stop} Hz")
    if start < frequency[0] * (1 - SPAN_TOLERANCE):
        raise SpectrumError(f"spectrum starts at {frequency[0]} Hz, above {start} Hz")
    if stop > frequency[-1] * (1 + SPAN_TOLERANCE):
        raise SpectrumError(f"spectrum stops at {frequency[-1]} Hz, below {stop} Hz")
    start = max(start, frequency[0])
    stop = min(stop, frequency[-1])

    # band edges become points of their own
    inside = (frequency > start) & (frequency < stop)
    points = np.concatenate(([start], frequency[inside], [stop]))
    values = np.concatenate(([_power_law_at(frequency, density, start)], density[inside],
                             [_power_law_at(frequency, density, stop)]))

    f1, f2 = points[:-1], points[1:]
    s1, s2 = values[:-1], values[1:]
    positive = (s1 > 0) & (s2 > 0)
    span = np.log(f2 / f1)
    with np.errstate(divide="ignore", invalid="ignore"):
        slope = np.where(positive, np.log(np.where(positive, s2 / s1, 1.0)) / span, 0.0)
    power_law = s1 * f1 * span * _expm1_over((slope + 1) * span)
    straight = (s1 + s2) / 2 * (f2 - f1)
    return float(np.sum(np.where(positive, power_law, straight)))


# FILTER AND RESISTOR
def one_pole(frequency, corner_hz):
    """|H(f)|^2 = 1 / (1 + (f/fc)^2) of the gate filter R_f C_f, fc = 1 / (2 pi R_f C_f)."""
    if not corner_hz > 0:
        raise SpectrumError(f"filter corner {corner_hz} Hz")
    frequency = np.asarray(frequency, dtype=float)
    return 1.0 / (1.0 + (frequency / corner_hz) ** 2)


def thermal_voltage_density(resistance, temperature_c):
    """4 k T R, V^2/Hz."""
    if not resistance > 0:
        raise SpectrumError(f"resistance {resistance} Ohm")
    kelvin = temperature_c + 273.15
    if not kelvin > 0:
        raise SpectrumError(f"temperature {temperature_c} C")
    return 4 * BOLTZMANN * kelvin * resistance


def thermal_current_density(resistance, temperature_c):
    """4 k T / R, A^2/Hz."""
    return thermal_voltage_density(resistance, temperature_c) / resistance ** 2


# DEVICES AT THEIR OPERATING POINT
@dataclasses.dataclass(frozen=True)
class Device:
    """Small-signal figures of one MOSFET at its operating point, in S, A and F."""

    gm: float
    gmb: float
    gds: float
    current: float
    source_capacitance: float = 0.0  # css + capbs, to every terminal held still
    drain_capacitance: float = 0.0   # cdd + capbd

    def __post_init__(self):
        for name in ("gm", "gmb", "gds", "current", "source_capacitance", "drain_capacitance"):
            value = getattr(self, name)
            if not np.isfinite(value) or value < 0:
                raise SpectrumError(f"device {name} = {value}")
        if not self.gm > 0:
            raise SpectrumError(f"device gm = {self.gm}")

    @property
    def source_gm(self):
        """Drain current per volt at the source, gate and drain held: gm + gmb + gds."""
        return self.gm + self.gmb + self.gds


def excess_factor(device, thermal_density, temperature_c):
    """gamma in S_id = 4 k T gamma gm, from a white drain-current density."""
    return thermal_density / (4 * BOLTZMANN * (temperature_c + 273.15) * device.gm)


# DEGENERATED UNIT
def source_impedance(frequency, resistance, capacitance):
    """Z_s = R_s / (1 + j 2 pi f R_s C_s) at a finger's source."""
    if not resistance > 0:
        raise SpectrumError(f"source resistance {resistance} Ohm")
    frequency = np.asarray(frequency, dtype=float)
    return resistance / (1 + 2j * np.pi * frequency * resistance * capacitance)


def degenerated_gm(device, resistance):
    """Gate to drain transconductance of a degenerated finger, gm / (1 + gm' R_s)."""
    return device.gm / (1 + device.source_gm * resistance)


def channel_to_drain(device, impedance):
    """|1 / (1 + gm' Z_s)|^2: the finger's own drain-current noise through its degeneration."""
    return np.abs(1 / (1 + device.source_gm * impedance)) ** 2


def resistor_to_drain(device, impedance):
    """|gm' Z_s / (1 + gm' Z_s)|^2: the source resistor's 4 k T / R_s into the drain."""
    loop = device.source_gm * impedance
    return np.abs(loop / (1 + loop)) ** 2


def stack_resistance(device, resistance):
    """Output resistance of a degenerated finger, r_o (1 + gm' R_s) + R_s, r_o = 1 / gds."""
    if not device.gds > 0:
        raise SpectrumError(f"gds = {device.gds}")
    return (1 + device.source_gm * resistance) / device.gds + resistance


def cascode_to_drain(cascode, stack_impedance):
    """|1 / (1 + gm'_c Z_x)|^2: the cascode's own drain-current noise at the unit's drain."""
    return np.abs(1 / (1 + cascode.source_gm * stack_impedance)) ** 2


def cascode_passes(cascode, stack_impedance):
    """|gm'_c Z_x / (1 + gm'_c Z_x)|^2: the share of the stack's current that the cascode passes."""
    loop = cascode.source_gm * stack_impedance
    return np.abs(loop / (1 + loop)) ** 2


@dataclasses.dataclass(frozen=True)
class Finger:
    """One bottom finger: the device, its source resistance and its own drain-current
    densities with every terminal held (thermal and flicker, A^2/Hz)."""

    device: Device
    resistance: float
    thermal: np.ndarray
    flicker: np.ndarray


class Unit:
    """A source-degenerated cascode unit, source by source at its drain.

    Each finger's noise reaches the cascode's source as

        bottom:    S_id |1 / (1 + gm' Z_s)|^2
        resistor:  4 k T / R_s |gm' Z_s / (1 + gm' Z_s)|^2

    with gm' = gm + gmb + gds and Z_s = R_s || C_s. The cascode passes that current but for
    the share lost in the stack's impedance Z_x (the fingers' output resistance and the
    node's capacitance), and adds its own noise S_idc |1 / (1 + gm'_c Z_x)|^2.
    """

    def __init__(self, frequency, fingers, cascode, cascode_density, temperature_c):
        frequency = check_frequency(frequency, "unit")
        if not fingers:
            raise SpectrumError("a unit without bottom fingers")
        self.frequency = frequency
        self.fingers = fingers
        self.cascode = cascode
        conductance = sum(1 / stack_resistance(finger.device, finger.resistance)
                          for finger in fingers)
        capacitance = (sum(finger.device.drain_capacitance for finger in fingers)
                       + cascode.source_capacitance)
        self.stack_impedance = 1 / (conductance + 2j * np.pi * frequency * capacitance)
        passes = cascode_passes(cascode, self.stack_impedance)

        self.spectra = {"bottom_thermal": 0.0, "bottom_flicker": 0.0, "resistors": 0.0}
        for finger in fingers:
            impedance = source_impedance(frequency, finger.resistance,
                                         finger.device.source_capacitance)
            channel = channel_to_drain(finger.device, impedance) * passes
            thermal = check_spectrum(frequency, finger.thermal, "finger thermal")[1]
            flicker = check_spectrum(frequency, finger.flicker, "finger flicker")[1]
            self.spectra["bottom_thermal"] = self.spectra["bottom_thermal"] + thermal * channel
            self.spectra["bottom_flicker"] = self.spectra["bottom_flicker"] + flicker * channel
            self.spectra["resistors"] = self.spectra["resistors"] + (
                thermal_current_density(finger.resistance, temperature_c)
                * resistor_to_drain(finger.device, impedance) * passes)
        cascode_density = check_spectrum(frequency, cascode_density, "cascode")[1]
        self.spectra["cascode"] = cascode_density * cascode_to_drain(cascode,
                                                                     self.stack_impedance)

    @property
    def transconductance(self):
        """Gate to drain transconductance at low frequency, the sum over the fingers."""
        return sum(degenerated_gm(finger.device, finger.resistance) for finger in self.fingers)

    def gate_to_drain(self):
        """|gm_c / (1 + gm'_c Z_x)|^2, A^2/Hz at the drain for each V^2/Hz on the cascode gate."""
        return self.cascode.gm ** 2 * cascode_to_drain(self.cascode, self.stack_impedance)

    @property
    def density(self):
        return np.sum(list(self.spectra.values()), axis=0)


class Legs:
    """Units that share one drain: a base and its trim fingers, each with its own cascode.

    Their own noise sources are independent, so their densities add. The gate line and
    the cascode bias line drive every leg at once, so their transfers add in amplitude.
    The first leg, the largest, stands for the unit in the printed operating point.
    """

    def __init__(self, legs):
        if not legs:
            raise SpectrumError("a unit without legs")
        self.legs = list(legs)
        first = self.legs[0]
        for leg in self.legs[1:]:
            if leg.frequency.shape != first.frequency.shape or np.any(
                    leg.frequency != first.frequency):
                raise SpectrumError("legs on different frequency grids")
        self.frequency = first.frequency
        self.fingers = first.fingers
        self.cascode = first.cascode
        self.spectra = {name: sum(leg.spectra[name] for leg in self.legs)
                        for name in first.spectra}

    @property
    def transconductance(self):
        return sum(leg.transconductance for leg in self.legs)

    def gate_to_drain(self):
        return sum(np.sqrt(leg.gate_to_drain()) for leg in self.legs) ** 2

    @property
    def density(self):
        return np.sum(list(self.spectra.values()), axis=0)


# CASCODE BIAS LINE
def bias_line_density(frequency, replica, replica_density, feed_density, bias_resistance,
                      line_resistance, line_capacitance, temperature_c):
    """Voltage density on the cascode gates, V^2/Hz.

    The replica is a diode on R_b, fed by the bias current, of resistance
    R_r = (1 + gm' R_b) / gm. On its gate

        S_r = S_id / gm^2 + 4 k T R_b (gm' / gm)^2 + S_feed R_r^2

    and R_c adds 4 k T R_c on the way to the cascode gates, whose capacitance C_c makes
    one pole with R_r + R_c.
    """
    check_frequency(frequency, "bias line")
    replica_density = check_spectrum(frequency, replica_density, "replica")[1]
    feed_density = check_spectrum(frequency, feed_density, "bias feed")[1]
    if not line_capacitance > 0:
        raise SpectrumError(f"bias line capacitance {line_capacitance} F")
    gm = replica.gm
    replica_resistance = (1 + replica.source_gm * bias_resistance) / gm
    node = (replica_density / gm ** 2
            + thermal_voltage_density(bias_resistance, temperature_c)
            * (replica.source_gm / gm) ** 2
            + feed_density * replica_resistance ** 2)
    corner_hz = 1 / (2 * np.pi * (replica_resistance + line_resistance) * line_capacitance)
    return (node + thermal_voltage_density(line_resistance, temperature_c)) * one_pole(
        frequency, corner_hz)


# SINK NOISE
class SinkNoise:
    """Current noise of one sink, source by source.

    direct: densities already in the sink's drain current (A^2/Hz), such as its own unit
    and the cascode bias line. gate: voltage densities on vgm ahead of the filter
    (V^2/Hz), such as the master unit, the DAC and the core. R_f's own thermal noise
    4 k T R_f sits in series with the filter. Every gate-line source reaches the sink as

        S_i(f) = gm^2 |H(f)|^2 S_v(f),  |H(f)|^2 = 1 / (1 + (f/fc)^2)

    where gm is the unit's transconductance from vgf to its drain current.
    """

    def __init__(self, frequency, direct, gate, transconductance, corner_hz, filter_ohm,
                 temperature_c, band=BAND_HZ):
        frequency = check_frequency(frequency, "frequency grid")
        if not transconductance > 0:
            raise SpectrumError(f"transconductance {transconductance} S")
        if not direct and not gate:
            raise SpectrumError("no noise source")
        transfer = transconductance ** 2 * one_pole(frequency, corner_hz)
        self.frequency = frequency
        self.band = band
        self.spectra = {}
        for name, density in direct.items():
            self.spectra[name] = check_spectrum(frequency, density, name)[1]
        for name, density in gate.items():
            self.spectra[name] = transfer * check_spectrum(frequency, density, name)[1]
        self.spectra["filter_resistor"] = transfer * thermal_voltage_density(filter_ohm,
                                                                             temperature_c)
        self.power = {name: integrate(frequency, density, *band)
                      for name, density in self.spectra.items()}

    @property
    def density(self):
        """Sum of every source's density, A^2/Hz."""
        return np.sum(list(self.spectra.values()), axis=0)

    @property
    def total_a2(self):
        return float(sum(self.power.values()))

    @property
    def rms_a(self):
        return float(np.sqrt(self.total_a2))

    @property
    def shares(self):
        """Each source's part of the integrated noise power."""
        total = self.total_a2
        return {name: power / total for name, power in self.power.items()}
