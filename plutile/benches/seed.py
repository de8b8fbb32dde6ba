"""Noise seed of the oscillator benches"""
import json
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
DEVICES_PATH = os.path.join(ROOT, "design", "devices.json")

# trrandom type 2: Gaussian samples, each held for SAMPLE_S
SAMPLE_S = 100e-12
BOLTZMANN = 1.380649e-23

# The longest regular wake of the wake bench (docs/vco.md) sets the start-up
# row: cold_highr, code 7, Vtune 1.2 V (the code's most C).  The seed's density
# there must be at least STARTUP_SHARE_MIN of the tank's thermal density.
STARTUP_POINT = ("cold_highr", 7, "most_c")
STARTUP_SHARE_MIN = 0.5
ENDS = ("least_c", "most_c")


# The seed's current is read through a series source: ngspice's @inoise[c]
# holds the source's DC value through a transient, never the drawn samples.
SENSE = "vseed"
VECTOR = f"i({SENSE})"
SIGMA_NAME = "seed_sigma_a"


def deck_lines():
    """The seed across the tank through its sense source, and its sigma as a control parameter."""
    return ["* the tank's thermal current noise, the only seed of the oscillation",
            ".csparam seed_sigma = {noise_sigma}",
            f"{SENSE.capitalize()} outp seedp dc 0",
            f"Inoise seedp outn dc 0 trrandom(2 {SAMPLE_S:g} 0 {{noise_sigma}} 0)"]


def control_lines():
    return [f"echo {SIGMA_NAME} = $&seed_sigma"]


def held_density(sigma_a, f_hz, sample_s=SAMPLE_S):
    """One-sided density (A^2/Hz) at f_hz of Gaussian samples of sigma_a, each held for sample_s."""
    x = math.pi * f_hz * sample_s
    sinc = math.sin(x) / x if x else 1.0
    return 2 * sigma_a ** 2 * sample_s * sinc ** 2


def thermal_density(r_p_ohm, temp_c):
    """4kT/R_p of the tank's own losses (A^2/Hz)."""
    if r_p_ohm <= 0:
        raise ValueError(f"R_p = {r_p_ohm} ohm is not a resistance")
    return 4 * BOLTZMANN * (temp_c + 273.15) / r_p_ohm


def corner_temperatures(path=DEVICES_PATH):
    with open(path) as f:
        corners = json.load(f)["corners"]
    return {name: float(c["temp_c"]) for name, c in corners.items()}


def tank_points(sizes, temps):
    """{(corner, code, end): (f Hz, R_p ohm, temp C)} of every code at both Vtune ends.

    R_p is the tank's own loss (spiral, bank, varactors) without the pair's
    output conductance, whose noise is the pair's, not the tank's.
    """
    out = {}
    for corner, table in sizes["amplitude"].items():
        if corner not in temps:
            raise ValueError(f"corner {corner} of the sizes has no temperature in the device tables")
        for code, ends in table["codes"].items():
            for end in ENDS:
                point = ends[end]
                out[(corner, int(code), end)] = (point["f_ghz"] * 1e9, point["r_p_nogds_ohm"], temps[corner])
    if not out:
        raise ValueError("the sizes hold no tank point")
    return out


def ratios(sizes, temps, sigma_a, sample_s=SAMPLE_S):
    """{(corner, code, end): seed density over the tank's thermal density} at each point's frequency."""
    return {key: held_density(sigma_a, f, sample_s) / thermal_density(r_p, temp)
            for key, (f, r_p, temp) in tank_points(sizes, temps).items()}


def _floor_digits(value, digits=4):
    scale = 10 ** (math.floor(math.log10(value)) - digits + 1)
    return math.floor(value / scale) * scale


def sigma_a(sizes, temps, sample_s=SAMPLE_S):
    """The seed's sample sigma: its density at most thermal at every point, rounded down to
    four digits, and at least STARTUP_SHARE_MIN of thermal at STARTUP_POINT."""
    unit = ratios(sizes, temps, 1.0, sample_s)
    if STARTUP_POINT not in unit:
        raise ValueError(f"the sizes hold no point {STARTUP_POINT}, which sets the start-up row")
    worst = max(unit, key=unit.get)
    sigma = _floor_digits(1 / math.sqrt(unit[worst]))
    share = unit[STARTUP_POINT] * sigma ** 2
    if share < STARTUP_SHARE_MIN:
        raise ValueError(f"a seed at most thermal everywhere (bound at {worst}) gives {share:.3f} of thermal "
                         f"at {STARTUP_POINT}, under {STARTUP_SHARE_MIN}")
    return sigma


def table(sizes, temps, sigma, sample_s=SAMPLE_S):
    """Markdown rows of the seed's share of thermal density, one row a corner and Vtune end."""
    shares = ratios(sizes, temps, sigma, sample_s)
    codes = sorted({code for _, code, _ in shares})
    lines = ["| corner | Vtune end | " + " | ".join(f"code {c}" for c in codes) + " |",
             "|---|---|" + "---|" * len(codes)]
    for corner in sizes["amplitude"]:
        for end in ENDS:
            words = "most C (1.2 V)" if end == "most_c" else "least C (0 V)"
            lines.append(f"| {corner} | {words} | " + " | ".join(f"{shares[(corner, c, end)]:.3f}" for c in codes) + " |")
    return lines


if __name__ == "__main__":
    from plutile import cells
    sized, temps = cells._sizes(), corner_temperatures()
    sigma = sigma_a(sized, temps)
    print(f"seed: sigma {sigma:.4g} A, samples held {SAMPLE_S * 1e12:g} ps")
    sys.stdout.write("\n".join(table(sized, temps, sigma)) + "\n")
