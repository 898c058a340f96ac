"""Post script of the pdown bench: the power-down current into avdd.

Reads pdown_cases.txt and pdown_N.txt (ngspice wrdata) in $SIGNOFF_DIR. For each case, the
current into the avdd pin is averaged over the last 100 ns of its transient. Prints
iavdd_ua (the most over the cases) and, for review, each case with its dvdd current and
ready's level at the end (it must be low: en is low in every case at the end; in the case
run before en fell, ready must have been high at 480-490 ns).
"""
import re

from post_common import measure, run


def main():
    folder, _, dvdd = run()
    worst, cases = None, 0
    for line in filter(None, (folder / "pdown_cases.txt").read_text().split("\n")):
        match = re.match(r"case (\d+) (.*)$", line.strip())
        if not match:
            raise measure.MeasureError(f"pdown_cases.txt: unreadable line {line!r}")
        w = measure.read_wrdata(folder / f"pdown_{match[1]}.txt")
        t = w["time"]
        t1 = t[-1]
        iavdd = -measure.average(t, w["i(vavdd)"], t1 - 100e-9, t1)
        idvdd = -measure.average(t, w["i(vdvdd)"], t1 - 100e-9, t1)
        ready = w["v(ready)"][-1]
        if ready > dvdd / 2:
            raise measure.MeasureError(f"pdown case {match[1]} ({match[2]}): ready is still high at the end")
        if "ready high before" in match[2] and measure.average(t, w["v(ready)"], 480e-9, 490e-9) < dvdd / 2:
            raise measure.MeasureError(f"pdown case {match[1]}: ready was not high before en fell, so the case shows nothing")
        print(f"review_case{match[1]}: {match[2]}: iavdd {iavdd * 1e6:.4g} uA, idvdd {idvdd * 1e6:.4g} uA, ready {ready:.3f} V")
        worst = iavdd if worst is None else max(worst, iavdd)
        cases += 1
    if cases != 17:
        raise measure.MeasureError(f"pdown: {cases} cases, not 17")
    print(f"iavdd_ua = {worst * 1e6:.6g}")


if __name__ == "__main__":
    main()
