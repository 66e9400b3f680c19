"""Shortest power-up ramp whose peak clamp current stays within the specification's limit, at each locked corner."""

import functools
import math
import os
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [HERE, os.path.dirname(HERE)]
import record  # noqa: E402
from sweep import SweepError, parallel, parser, simulate  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
GRID_US = [0.5, 1, 2, 5, 10, 20]
BISECTIONS = 5
LIMIT_UA = 100
LIMITS = "signoff/papwell.limits.toml"


def peaks(corner, times_us, out, reuse=False):
    """Peak clamp current in uA and netlist source for each ramp time in us."""
    found = simulate("powerup_ramp", corner, "ramp_time", [f"{time:g}u" for time in times_us], out, reuse=reuse)
    result = {}
    for time in times_us:
        figures, origin = next(entry for value, entry in found.items() if math.isclose(value, time * 1e-6))
        if "ipeak_ua" not in figures:
            raise SweepError(f"powerup_ramp at {corner}, {time:g} us: no ipeak_ua")
        result[time] = (figures["ipeak_ua"], origin)
    return result


def search(corner, out, reuse=False):
    """Every run at corner, and the longest failing and shortest passing ramp that bracket the limit."""
    runs = peaks(corner, GRID_US, os.path.join(out, corner, "grid"), reuse)
    failing = [time for time in GRID_US if runs[time][0] > LIMIT_UA]
    if not failing:
        raise SweepError(f"{corner}: every ramp of the grid passes, down to {GRID_US[0]:g} us")
    low = max(failing)
    if low == GRID_US[-1]:
        raise SweepError(f"{corner}: the longest ramp of the grid, {low:g} us, fails")
    high = GRID_US[GRID_US.index(low) + 1]

    # bisection on a log scale, each midpoint rounded to four digits
    for step in range(1, BISECTIONS + 1):
        middle = float(f"{math.sqrt(low * high):.4g}")
        if middle in (low, high):
            break
        runs |= peaks(corner, [middle], os.path.join(out, corner, f"bisection{step}"), reuse)
        if runs[middle][0] > LIMIT_UA:
            low = middle
        else:
            high = middle
    return runs, low, high


def corner_settings():
    with open(LIMITS, "rb") as stream:
        corners = {corner["name"]: corner for corner in tomllib.load(stream)["corner"]}
    return corners


def passives(corner):
    res, cap = corner.get("res", "nominal"), corner.get("cap", "nominal")
    return res if res == cap else f"{res}, {cap}"


def render(command, date, results, settings):
    sources = {origin for runs, _, _ in results.values() for _, origin in runs.values()}
    document = record.Document("powerup-ramp", "benches/sweeps/powerup_ramp.py", "Shortest power-up ramp")
    document.paragraph(
        f"The powerup_ramp bench ramps the supply from 0 to the corner's VDD in a given time through 10 ohm, with 200 pF "
        f"on the rail, and records 40 us past the end of the ramp. The peak clamp current over that record is held to the "
        f"specification's {LIMIT_UA} uA, the limit of its 20 us power-up row. At each locked corner the ramp time was run "
        f"on the grid {', '.join(f'{time:g}' for time in GRID_US)} us, and the longest failing ramp and the next one on the "
        f"grid were then bisected {BISECTIONS} times on a log scale.")
    document.run(date, command, [[
        "netlists",
        "the detector, the BigFET and the reverse diode extracted from their layouts in every run"
        if sources == {"extracted core"} else "the last column of each table names the netlist of each run"]])

    document.heading("Shortest passing ramp")
    document.paragraph("The shortest passing ramp is the shortest ramp run that stayed within the limit with every "
                       "longer ramp run passing as well. The resolution is its distance from the longest failing ramp.")
    document.table(["corner", "process", "VDD (V)", "temp (C)", "res, cap", "shortest passing ramp (us)",
                    "longest failing ramp (us)", "resolution (us)"],
                   [[name, settings[name]["process"], f"{settings[name]['vdd']:g}", f"{settings[name]['temp']:g}",
                     passives(settings[name]), f"{high:g}", f"{low:g}",
                     f"{high - low:.3f} ({(high - low) / high * 100:.1f} %)"]
                    for name, (_, low, high) in results.items()])
    binding = max(results, key=lambda name: results[name][2])
    document.paragraph(f"Over the locked corners, a power-up ramp must take at least {results[binding][2]:g} us, "
                       f"which {binding} sets.")

    for name, (runs, low, high) in results.items():
        document.heading(name)
        document.table(["ramp time (us)", "peak clamp current (uA)", f"within {LIMIT_UA} uA", "source"],
                       [[f"{time:g}", record.number(peak, digits=5), "yes" if peak <= LIMIT_UA else "no", origin]
                        for time, (peak, origin) in sorted(runs.items())])
        passing_below = [time for time in runs if time < low and runs[time][0] <= LIMIT_UA]
        if passing_below:
            document.paragraph(f"Ramps of {', '.join(f'{time:g}' for time in sorted(passing_below))} us passed although "
                               "a longer one failed, so the shortest passing ramp is taken above the longest failing one.")
    return document.text()


def build(args):
    settings = corner_settings()

    # two corners at a time, one ngspice run each
    results = parallel({name: functools.partial(search, name, args.out, args.reuse) for name in CORNERS})
    for name, (runs, low, high) in results.items():
        print(f"powerup_ramp: {name}: shortest passing ramp {high:g} us, longest failing {low:g} us, {len(runs)} runs")
    return render(args.command, args.date, results, settings)


def main(argv=None):
    return record.main("powerup_ramp", parser(__doc__).parse_args(argv), build)


if __name__ == "__main__":
    sys.exit(main())
