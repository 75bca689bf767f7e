import sys
from collections import Counter
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import fq_array  # noqa: E402

TOLERANCE = 1e-6      # um


def fingers_on(unit, code):
    """Fingers that carry current: sinks follow n = tc XOR 1000, the other units hold n = 8."""
    n = code ^ 0b1000 if unit.startswith("S") else 0b1000
    return ["base"] + [str(bit) for bit in range(4) if n >> bit & 1]


def off_centre(halves):
    """(unit, tc, part) for every current-weighted centroid that misses the array's centre."""
    misses = []
    for code in range(16):
        for unit in fq_array.UNITS:
            on = fingers_on(unit, code)
            for part, position in (("device", 2), ("resistor", 3)):
                weights = [(fq_array.CURRENT[half[1]] / 2, half[position]) for half in halves
                           if half[0] == unit and half[1] in on]
                total = sum(weight for weight, _ in weights)
                centroid = sum(weight * x for weight, x in weights) / total
                if abs(centroid - fq_array.CENTRE) > TOLERANCE:
                    misses.append((unit, code, part))
    return misses


def test_every_unit_has_two_halves_of_every_finger():
    count = Counter((unit, finger) for unit, finger, _, _ in fq_array.finger_halves())
    assert set(count) == {(unit, finger) for unit in fq_array.UNITS for finger in fq_array.FINGERS}
    assert set(count.values()) == {2}


def test_dummies_only_at_the_ends():
    plan = fq_array.FLOORPLAN
    assert plan[0] == plan[-1] == "D"
    assert "D" not in plan[1:-1]


def test_every_centroid_on_the_centre_at_every_setting():
    assert off_centre(fq_array.finger_halves()) == []


def test_one_moved_half_is_found():
    halves = fq_array.finger_halves()
    index = next(i for i, half in enumerate(halves) if half[:2] == ("S3", "2"))
    unit, finger, device, resistor = halves[index]
    halves[index] = (unit, finger, device + fq_array.PITCH, resistor + fq_array.PITCH)
    misses = off_centre(halves)
    assert {(unit, code) for unit, code, _ in misses} == {("S3", code) for code in range(16) if (code ^ 8) & 4}


def test_two_swapped_columns_are_found():
    plan = list(fq_array.FLOORPLAN)
    first, second = plan.index("S0"), plan.index("S1")
    plan[first], plan[second] = plan[second], plan[first]
    misses = off_centre(fq_array.finger_halves(plan))
    assert {unit for unit, _, _ in misses} == {"S0", "S1"}
