"""Bank steps of the tank bench"""
import math
import re
import sys

from plutile.post import report

CODES = tuple(range(8))
LINE = re.compile(r"\s*c_code(\d+)_ff\s*=\s*(\S+)\s*$")

# printed where the bank adds no capacitance from code 0 to code 7, failing the row
NO_BANK_RATIO = -1.0


InputError = report.InputError


def read_log(text):
    """{code: differential C in fF} from the bench's log, each code printed exactly once."""
    found = {}
    for line in text.splitlines():
        if not line.lstrip().startswith("c_code"):
            continue
        match = LINE.match(line)
        if not match:
            raise InputError(f"the log line {line.strip()!r} does not parse")
        code = int(match[1])
        if code not in CODES:
            raise InputError(f"c_code{code}_ff names no bank code")
        if code in found:
            raise InputError(f"c_code{code}_ff is printed twice in the log")
        try:
            value = float(match[2])
        except ValueError:
            raise InputError(f"c_code{code}_ff = {match[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise InputError(f"c_code{code}_ff = {match[2]} is not finite")
        found[code] = value
    missing = [c for c in CODES if c not in found]
    if missing:
        raise InputError(f"the log has no c_code{missing[0]}_ff")
    return found


def bank_steps(c_ff):
    """({figure: value}, [notes]): each adjacent step over the unit step, (C7 - C0) / 7."""
    unit = (c_ff[CODES[-1]] - c_ff[CODES[0]]) / (len(CODES) - 1)
    values, notes = {"bank_unit_step_ff": unit}, []
    if unit <= 0:
        values["bank_step_min_ratio"] = NO_BANK_RATIO
        notes.append(f"the bank adds {unit * (len(CODES) - 1):.4g} fF from code 0 to code 7")
        return values, notes
    ratios = {}
    for code in CODES[:-1]:
        ratios[code] = (c_ff[code + 1] - c_ff[code]) / unit
        values[f"bank_step_{code}_{code + 1}_ratio"] = ratios[code]
    worst = min(ratios, key=ratios.get)
    values["bank_step_min_ratio"] = ratios[worst]
    notes.append(f"worst bank_step_min_ratio: code {worst} to {worst + 1}, "
                 f"{c_ff[worst + 1] - c_ff[worst]:.4g} fF against a unit step of {unit:.4g} fF")
    return values, notes


def main():
    return report.main("tank", lambda text: bank_steps(read_log(text)))


if __name__ == "__main__":
    sys.exit(main())
