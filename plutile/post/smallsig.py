"""Start-up gain of the smallsig bench"""
import math
import re
import sys

from plutile.post import report

CODES = tuple(range(8))
# Vtune 0 V and 1.2 V, as the deck numbers them
ENDS = (0, 1)
QUANTITIES = ("hold", "f0", "gvco", "gtank")
UNITS = {"hold": "v", "f0": "hz", "gvco": "s", "gtank": "s"}
LINE = re.compile(r"\s*(hold|f0|gvco|gtank)_c(\d+)_v(\d+)_(v|hz|s)\s*=\s*(\S*)\s*$")

# the loop counts as held at its wake value while VC sits this close to VR
HOLD_TOLERANCE_V = 0.01


InputError = report.InputError


def read_log(text):
    """{(quantity, code, end): value} from the deck's log, every point's four lines exactly once."""
    found = {}
    for line in text.splitlines():
        if not re.match(r"\s*(hold|f0|gvco|gtank)_c", line):
            continue
        match = LINE.match(line)
        if not match or match[4] != UNITS[match[1]]:
            raise InputError(f"the log line {line.strip()!r} does not parse")
        key = (match[1], int(match[2]), int(match[3]))
        if key[1] not in CODES or key[2] not in ENDS:
            raise InputError(f"the log line {line.strip()!r} names no point of the deck")
        if key in found:
            raise InputError(f"{line.split('=')[0].strip()} is printed twice in the log")
        try:
            value = float(match[5])
        except ValueError:
            raise InputError(f"the log line {line.strip()!r} holds no number") from None
        if not math.isfinite(value):
            raise InputError(f"the log line {line.strip()!r} holds no finite number")
        found[key] = value
    for code in CODES:
        for end in ENDS:
            for quantity in QUANTITIES:
                if (quantity, code, end) not in found:
                    raise InputError(f"the log has no {quantity}_c{code}_v{end}_{UNITS[quantity]}")
    return found


def gains(found):
    """({figure: value}, [notes]): the active conductance over the tank's at each point, and the least."""
    values, notes, per = {}, [], {}
    for end in ENDS:
        for code in CODES:
            hold, f0, g_vco, g_tank = (found[(q, code, end)] for q in QUANTITIES)
            name = f"c{code}_v{end}"
            if abs(hold) > HOLD_TOLERANCE_V:
                raise InputError(f"{name}: VC - VR = {hold:.4g} V, so the loop is not at its wake value")
            if g_tank <= 0:
                raise InputError(f"{name}: the tank's conductance {g_tank:.4g} S is no loss")
            per[name] = (g_tank - g_vco) / g_tank
            values[f"startup_gain_{name}"] = per[name]
            values[f"f0_{name}_ghz"] = f0 / 1e9
    worst = min(per, key=per.get)
    values["startup_gain_min"] = per[worst]
    code, end = worst[1:].split("_v")
    notes.append(f"worst startup_gain_min: code {code}, Vtune {1.2 * int(end):g} V, "
                 f"{found[('f0', int(code), int(end))] / 1e9:.4g} GHz")
    return values, notes


def main():
    return report.main("smallsig", lambda text: gains(read_log(text)))


if __name__ == "__main__":
    sys.exit(main())
