from dataclasses import dataclass, field

import numpy as np

LEGS = ("base", "bit0", "bit1", "bit2", "bit3", "bit4", "bit5", "round")
BITS = 6
OUTPUTS = 8
SEARCH_SUPPLY = 1.8
RESET_CODE = 32  # the configuration register's reset value


class ParameterError(ValueError):
    """A model parameter that is missing, of the wrong size or out of range."""


def _vector(name, values, size):
    values = np.asarray(values, dtype=float)
    if values.shape != (size,):
        raise ParameterError(f"{name}: {values.shape} values, {size} expected")
    if not np.all(np.isfinite(values)):
        raise ParameterError(f"{name}: a value is not a number")
    return values


def _sigma(name, value):
    value = float(value)
    if not np.isfinite(value) or value < 0:
        raise ParameterError(f"{name}: sigma {value}")
    return value


@dataclass(frozen=True)
class TrimParameters:
    """Everything the yield estimator draws a chip from, as measured at one corner.

    Currents are in uA and sigmas are relative (0.01 is 1%), except the comparator
    offset, which is in uA. A chip's DAC output is

        I_dac = g (L_base (1 + e_base) + sum over set bits L_k (1 + e_k) + r L_round (1 + e_round))

    with g = 1 + unit_sigma z the unit current of its core, r the rounding leg (off in test
    mode) and each e_k drawn with leg_sigma[k]. Its test unit carries
    I_dac(code, r=0) test_ratio (1 + u_test - u_master) in test mode, and output j carries
    I_dac(code, r=1) sink_ratio[j] (1 + u_j - u_master) (1 + supply_change[V][j]) in normal
    mode. The comparator sees the test unit above the pad when
    I_test > pad + offset, offset = offset_mean + offset_sigma z.
    """

    legs_ua: np.ndarray               # nominal legs in LEGS order, test mode
    leg_sigma: np.ndarray             # each leg's own mismatch, LEGS order
    unit_sigma: float                 # the core's unit current over chips, common to every leg
    sink_ratio: np.ndarray            # output j in normal mode over the test-mode DAC output
    test_ratio: float                 # test unit in test mode over the DAC output
    sink_sigma: float                 # each output unit
    master_sigma: float               # the master unit, common to outputs and test unit
    test_sigma: float                 # the test unit
    offset_mean_ua: float
    offset_sigma_ua: float
    supply_change: dict = field(default_factory=dict)  # supply (V): relative change of each output
    pad_ua: float = 20.0
    target_ua: float = 20.0
    tolerance_pct: float = 3.0

    def __post_init__(self):
        assign = object.__setattr__  # the dataclass is frozen
        assign(self, "legs_ua", _vector("legs_ua", self.legs_ua, len(LEGS)))
        if np.any(self.legs_ua <= 0):
            raise ParameterError("legs_ua: a leg carries no current")
        assign(self, "leg_sigma", _vector("leg_sigma", self.leg_sigma, len(LEGS)))
        if np.any(self.leg_sigma < 0):
            raise ParameterError("leg_sigma: a sigma is negative")
        assign(self, "sink_ratio", _vector("sink_ratio", self.sink_ratio, OUTPUTS))
        for name in ("unit_sigma", "sink_sigma", "master_sigma", "test_sigma",
                     "offset_sigma_ua"):
            assign(self, name, _sigma(name, getattr(self, name)))
        for name in ("test_ratio", "offset_mean_ua", "pad_ua", "target_ua", "tolerance_pct"):
            value = float(getattr(self, name))
            if not np.isfinite(value):
                raise ParameterError(f"{name}: {value}")
            assign(self, name, value)
        if self.test_ratio <= 0 or self.pad_ua <= 0 or self.target_ua <= 0:
            raise ParameterError("test_ratio, pad_ua and target_ua must be positive")
        if SEARCH_SUPPLY not in self.supply_change:
            raise ParameterError(f"supply_change: no entry for the search supply {SEARCH_SUPPLY} V")
        changes = {float(supply): _vector(f"supply_change[{supply}]", change, OUTPUTS)
                   for supply, change in self.supply_change.items()}
        assign(self, "supply_change", dict(sorted(changes.items())))

    @property
    def supplies(self):
        return tuple(self.supply_change)


# CHIPS
@dataclass(frozen=True)
class Chips:
    legs_ua: np.ndarray     # (chips, legs)
    sink_gain: np.ndarray   # (chips, outputs): output over DAC current, normal mode
    test_gain: np.ndarray   # (chips,): test unit over DAC current, test mode
    offset_ua: np.ndarray   # (chips,)


def draw_chips(parameters, count, seed):
    """count chips drawn with a numpy Generator seeded by seed."""
    if int(count) < 1:
        raise ParameterError(f"chip count {count}")
    count = int(count)
    rng = np.random.default_rng(seed)
    unit = 1 + parameters.unit_sigma * rng.standard_normal((count, 1))
    legs = parameters.legs_ua * unit * (1 + parameters.leg_sigma
                                        * rng.standard_normal((count, len(LEGS))))
    master = parameters.master_sigma * rng.standard_normal((count, 1))
    sinks = parameters.sink_sigma * rng.standard_normal((count, OUTPUTS))
    test = parameters.test_sigma * rng.standard_normal(count)
    offset = parameters.offset_mean_ua + parameters.offset_sigma_ua * rng.standard_normal(count)
    return Chips(legs_ua=legs,
                 sink_gain=parameters.sink_ratio * (1 + sinks - master),
                 test_gain=parameters.test_ratio * (1 + test - master[:, 0]),
                 offset_ua=offset)


def dac_current(legs_ua, code, round_on):
    """DAC output of each chip at its code, with or without the rounding leg."""
    legs_ua = np.atleast_2d(legs_ua)
    code = np.broadcast_to(np.asarray(code, dtype=int), legs_ua.shape[:1])
    if np.any(code < 0) or np.any(code >= 1 << BITS):
        raise ParameterError("code outside 0 to 63")
    current = legs_ua[:, 0].copy()
    for bit in range(BITS):
        current += np.where((code >> bit) & 1, legs_ua[:, 1 + bit], 0.0)
    if round_on:
        current += legs_ua[:, 1 + BITS]
    return current


# SEARCH
def search(chips, pad_ua):
    """The tester's successive approximation, as the trim logic runs it.

    The rounding leg is off. Bit 5 is tried first, and a bit is cleared again when the test
    unit's current is above the pad current plus the comparator's offset.
    """
    code = np.zeros(chips.test_gain.shape, dtype=int)
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        test_ua = dac_current(chips.legs_ua, trial, round_on=False) * chips.test_gain
        above = test_ua > pad_ua + chips.offset_ua
        code = np.where(above, code, trial)
    return code


def output_currents(parameters, chips, code):
    """Outputs in normal mode, rounding leg on: (chips, supplies, outputs), uA."""
    dac = dac_current(chips.legs_ua, code, round_on=True)
    at_search = dac[:, None] * chips.sink_gain
    changes = np.array([parameters.supply_change[supply] for supply in parameters.supplies])
    return at_search[:, None, :] * (1 + changes[None, :, :])


def worst_error_pct(currents_ua, target_ua):
    """Largest |I - target| / target of each chip over its outputs and supplies, percent."""
    currents_ua = np.asarray(currents_ua, dtype=float)
    if currents_ua.ndim < 2 or currents_ua.shape[0] == 0 or currents_ua[0].size == 0:
        raise ParameterError("no output currents")
    if not np.all(np.isfinite(currents_ua)):
        raise ParameterError("an output current is not a number")
    errors = np.abs(currents_ua / target_ua - 1) * 100
    return errors.reshape(errors.shape[0], -1).max(axis=1)


# ESTIMATE
@dataclass(frozen=True)
class TrimYield:
    code: np.ndarray                  # (chips,)
    worst_error_pct: np.ndarray       # (chips,), every output and supply after the trim
    untrimmed_error_pct: np.ndarray   # (chips,), every output at the reset code, search supply
    trimmed_ua: np.ndarray            # (chips, outputs) at the search supply
    untrimmed_ua: np.ndarray          # (chips, outputs)
    passed: np.ndarray                # (chips,)

    @property
    def yield_pct(self):
        return float(np.mean(self.passed) * 100)


def estimate(parameters, count=10000, seed=1):
    """Draw chips, trim each at the search supply, and judge its outputs at every supply.

    A chip passes when every output stays within tolerance_pct of target_ua at every supply
    of supply_change. Before the trim the outputs are taken at the reset code with the
    rounding leg on, as normal mode gives.
    """
    chips = draw_chips(parameters, count, seed)
    code = search(chips, parameters.pad_ua)
    trimmed = output_currents(parameters, chips, code)
    untrimmed = output_currents(parameters, chips, np.full(code.shape, RESET_CODE))
    search_index = parameters.supplies.index(SEARCH_SUPPLY)
    worst = worst_error_pct(trimmed, parameters.target_ua)
    return TrimYield(
        code=code,
        worst_error_pct=worst,
        untrimmed_error_pct=worst_error_pct(untrimmed[:, search_index:search_index + 1, :],
                                            parameters.target_ua),
        trimmed_ua=trimmed[:, search_index, :],
        untrimmed_ua=untrimmed[:, search_index, :],
        passed=worst <= parameters.tolerance_pct,
    )
