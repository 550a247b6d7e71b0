#!/usr/bin/env python3
"""Frequency at the 1.20 V code over supply, run by signoff as the bench `supply`."""

import sys
import time as clock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import toplevel  # noqa: E402
from tempco import FIRST_CODE, Condition, point, report, report_ready, search, settle, tag, walk  # noqa: E402

SEARCH_VDD = 1.20
SUPPLIES = (1.14, 1.26)


def main():
    started = clock.time()
    try:
        own = settle(Condition(), FIRST_CODE)
        nominal = walk(own, FIRST_CODE, vdd=SEARCH_VDD)
        code, reference, trials = search(nominal)
        points = {SEARCH_VDD: reference}
        conditions = {SEARCH_VDD: nominal}
        for vdd in SUPPLIES:
            conditions[vdd] = walk(nominal, code, vdd=vdd)
            points[vdd] = point(conditions[vdd], f"vdd_{tag(vdd)}", code)
        spread = measure.spread_pct(reference["frequency"], [run["frequency"] for run in points.values()])
    except (toplevel.BenchError, measure.MeasureError) as error:
        toplevel.fail("supply", error)

    temp = toplevel.environment("SIGNOFF_TEMP")
    for run in trials:
        report(f"search at {SEARCH_VDD:.2f} V", run)
    for vdd in sorted(points):
        report(f"{vdd:.2f} V at {temp} C", points[vdd])
        report_ready(f"{vdd:.2f} V at {temp} C", conditions[vdd])
    print(f"whole bench {clock.time() - started:.0f} s")
    print(f"code = {code}")
    for vdd in sorted(points):
        print(f"frequency_{tag(vdd)}v_mhz = {points[vdd]['frequency'] / 1e6:.3f}")
        print(f"vreg_{tag(vdd)}v_v = {points[vdd]['vreg']:.4f}")
    print(f"drift_pct = {spread:.3f}")


if __name__ == "__main__":
    main()
