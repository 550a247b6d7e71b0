#!/usr/bin/env python3
"""Frequency at the 27 C code over temperature, run by signoff as the bench `tempco`."""

import re
import sys
import time as clock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import toplevel  # noqa: E402
from toplevel import RAIL_SETTLE, REFERENCE, REFERENCE_START, TARGET_HZ  # noqa: E402

FIRST_CODE = 1500
SEARCH_TEMP = 27
TEMPS = (-40, 125)
CODE_TOLERANCE = 0.005
SECANT_STEPS = 2


class Condition(toplevel.Corner):
    """The corner with its temperature or supply moved, through an own copy of the header."""

    def __init__(self, temp=None, vdd=None):
        super().__init__()
        text = self.header.read_text()
        label = []
        if temp is not None:
            text = replace_line(text, r"\.temp\s+\S+", f".temp {temp}")
            label.append(f"{temp} C")
        if vdd is not None:
            text = replace_line(text, r"\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd}")
            self.vdd = vdd
            label.append(f"{vdd:.2f} V")
        suffix = "_".join(tag(value) for value in (temp, vdd) if value is not None)
        self.header = self.folder / f"header_{suffix or 'corner'}.spice"
        self.header.write_text(text)
        self.name = " ".join([self.name] + label)


def replace_line(text, pattern, line):
    updated, count = re.subn(rf"^{pattern}\s*$", line, text, flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise toplevel.BenchError(f"the corner header holds {count} lines matching '{pattern}', expected one")
    return updated


def rail_measure():
    """vreg averaged over the frequency window of a free run."""
    start = RAIL_SETTLE + REFERENCE_START
    return f".meas tran vreg_mean avg v(xdut.vreg) from={start:.4g} to={start + 1 / REFERENCE:.4g}\n"


def rail(corner, name):
    found = re.search(r"^\s*vreg_mean\s*=\s*(\S+)", (corner.folder / f"{name}.log").read_text(errors="replace"),
                      re.MULTILINE)
    if not found:
        raise toplevel.BenchError(f"{name}: no vreg_mean in the log at {corner.name}")
    return float(found.group(1))


def point(corner, name, code):
    run = toplevel.free_running(corner, name, code, extra=rail_measure())
    run["code"] = code
    run["vreg"] = rail(corner, name)
    return run


def search(corner, first_code=FIRST_CODE):
    """Integer code nearest 400 MHz at this condition, with its own free run.

    The power-law secant of toplevel gives the estimate, and up to SECANT_STEPS
    more runs refine it while the rounded code misses the target by more than
    CODE_TOLERANCE.
    """
    estimate, exponent, first, second = toplevel.target_code(corner, first_code, extra=rail_measure())
    runs = {}
    for run, name in ((first, "free_first"), (second, "free_second")):
        run["vreg"] = rail(corner, name)
        runs[run["code"]] = run
    for step in range(SECANT_STEPS + 1):
        code = int(round(min(max(estimate, 64), 4031)))
        if code not in runs:
            runs[code] = point(corner, f"search_{code}", code)
        run = runs[code]
        if abs(run["frequency"] / TARGET_HZ - 1) <= CODE_TOLERANCE:
            break
        estimate = code * (TARGET_HZ / run["frequency"]) ** (1 / exponent)
    else:
        raise toplevel.BenchError(f"code {code} runs at {run['frequency'] / 1e6:.3f} MHz after "
                                  f"{SECANT_STEPS} secant steps at {corner.name}")
    return code, run, sorted(runs.values(), key=lambda item: item["code"])


def tag(value):
    """A temperature or supply as it can stand in a figure's name (m40, 1p14)."""
    text = f"{value:.2f}" if isinstance(value, float) else f"{value}"
    return text.replace("-", "m").replace(".", "p")


def report(label, run):
    print(f"{label}: code {run['code']}, {run['frequency'] / 1e6:.3f} MHz, vreg {run['vreg']:.4f} V")


def main():
    started = clock.time()
    try:
        nominal = Condition(temp=SEARCH_TEMP)
        code, reference, trials = search(nominal)
        points = {SEARCH_TEMP: reference}
        for temp in TEMPS:
            points[temp] = point(Condition(temp=temp), f"temp_{tag(temp)}", code)
        drift = measure.largest_deviation_pct(reference["frequency"],
                                              [points[temp]["frequency"] for temp in TEMPS])
    except (toplevel.BenchError, measure.MeasureError) as error:
        toplevel.fail("tempco", error)

    for run in trials:
        report(f"search at {SEARCH_TEMP} C", run)
    for temp in sorted(points):
        report(f"{temp} C at {nominal.vdd:.2f} V", points[temp])
    print(f"whole bench {clock.time() - started:.0f} s")
    print(f"code = {code}")
    for temp in sorted(points):
        print(f"frequency_{tag(temp)}c_mhz = {points[temp]['frequency'] / 1e6:.3f}")
        print(f"vreg_{tag(temp)}c_v = {points[temp]['vreg']:.4f}")
    print(f"drift_pct = {drift:.3f}")


if __name__ == "__main__":
    main()
