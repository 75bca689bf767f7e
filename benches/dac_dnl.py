import math
import os
import re
import sys
from pathlib import Path

BITS = 6
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class DnlError(RuntimeError):
    """Leg currents missing or unusable."""


def read_legs(log):
    """The six leg currents (uA) from a run log, bit 0 first."""
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    legs = []
    for bit in range(BITS):
        name = f"leg{bit}_ua"
        if name not in values:
            raise DnlError(f"{name} missing from the log")
        legs.append(values[name])
    return legs


def code_currents(legs):
    """Current above code 0 at every code, by superposition of the legs."""
    return [sum(leg for bit, leg in enumerate(legs) if code >> bit & 1) for code in range(2 ** BITS)]


def dnl(legs):
    """DNL of each step (codes 1 to 63) in LSB, the LSB being the mean step from code 0 to 63."""
    if len(legs) != BITS:
        raise DnlError(f"{len(legs)} legs, not {BITS}")
    if not all(math.isfinite(leg) and leg > 0 for leg in legs):
        raise DnlError(f"a leg current is not positive: {legs}")
    currents = code_currents(legs)
    lsb = (currents[-1] - currents[0]) / (2 ** BITS - 1)
    return [(currents[code] - currents[code - 1]) / lsb - 1 for code in range(1, 2 ** BITS)]


def worst(steps):
    """Largest |DNL| and the code that its step reaches."""
    index = max(range(len(steps)), key=lambda k: abs(steps[k]))
    return abs(steps[index]), index + 1


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise DnlError("SIGNOFF_DIR is unset")
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise DnlError(f"{log} is missing")
    legs = read_legs(log.read_text())
    value, code = worst(dnl(legs))
    lsb = sum(legs) / (2 ** BITS - 1)
    print(f"lsb_ua = {lsb:.6g}")
    print(f"dnl_code = {code}")
    print(f"dnl_lsb = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except DnlError as error:
        print(f"dac_dnl: {error}", file=sys.stderr)
        sys.exit(1)
