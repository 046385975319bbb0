"""Loop dynamics over corners"""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from benches import runs
from model import profile
from model.loop import FILTER_C1, FILTER_C2, FILTER_R, REFERENCE_HZ, Loop

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ravspread.limits.toml"
DOCUMENT = ROOT / "doc" / "loop_analysis.rst"
PLOT = ROOT / "doc" / "plots" / "loop_response.png"

CORNERS = {"tt": 1.0, "ss": 1.2, "ff": 0.8}
OUTPUT_HZ = (2.4e9, 3.0e9, 3.6e9)
GAIN_FACTORS = (0.75, 0.85, 1.0, 1.15, 1.33)
KVCO_PER_HZ = 0.45
RESISTOR = FILTER_R
PUMP_TIMES_R = 27.5e-6 * RESISTOR
C1 = FILTER_C1
C2 = FILTER_C2
DELAY = 0.5 / REFERENCE_HZ

QUANTITIES = (
    ("fn_hz", "fn (MHz)", 1e-6, "{:.2f}"),
    ("damping", "damping", 1.0, "{:.2f}"),
    ("bandwidth_hz", "bandwidth (MHz)", 1e-6, "{:.2f}"),
    ("peaking_db", "peaking (dB)", 1.0, "{:.2f}"),
    ("phase_margin_deg", "phase margin (deg)", 1.0, "{:.1f}"),
)


@dataclass
class Case:
    corner: str
    output_hz: float
    gain_factor: float
    figures: dict

    @property
    def label(self):
        return f"{self.corner}, {self.output_hz / 1e9:.1f} GHz, gain x{self.gain_factor:.2f}"


def corner_loop(corner, output_hz, gain_factor):
    """Loop after trim, with the pump tracking 1/R and Kvco proportional to frequency."""
    scale = CORNERS[corner]
    resistor = RESISTOR * scale
    return Loop(icp=gain_factor * PUMP_TIMES_R / resistor, kvco=KVCO_PER_HZ * output_hz,
                ratio=output_hz / REFERENCE_HZ, r=resistor, c1=C1 * scale, c2=C2 * scale, delay=DELAY)


def sweep(corners=tuple(CORNERS), outputs=OUTPUT_HZ, gains=GAIN_FACTORS):
    cases = []
    for corner in corners:
        for output_hz in outputs:
            for gain in gains:
                figures = corner_loop(corner, output_hz, gain).summary()
                cases.append(Case(corner, output_hz, gain, figures))
                print(f"  {cases[-1].label}: bandwidth {figures['bandwidth_hz'] / 1e6:.2f} MHz, "
                      f"peaking {figures['peaking_db']:.2f} dB", flush=True)
    return cases


def extremes(cases):
    """Lowest and highest case of every quantity; the first case seen wins a tie."""
    if not cases:
        raise ValueError("no cases to search")
    found = {}
    for key, *_ in QUANTITIES:
        values = [case.figures[key] for case in cases]
        if any(not math.isfinite(value) for value in values):
            raise ValueError(f"{key} is not finite in every case")
        # round to 9 digits so that float noise between equal cases never decides
        rounded = [float(f"{value:.9g}") for value in values]
        low = min(range(len(cases)), key=lambda index: rounded[index])
        high = max(range(len(cases)), key=lambda index: rounded[index])
        found[key] = (cases[low], cases[high])
    return found


def load_limits(path=LIMITS):
    """Bandwidth and peaking rows of the specification, in Hz and dB."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: limits file missing")
    rows = {row["name"]: row for row in tomllib.loads(path.read_text()).get("spec", [])}
    try:
        return {"bandwidth_min_hz": rows["bandwidth"]["min"] * 1e6,
                "bandwidth_max_hz": rows["bandwidth"]["max"] * 1e6,
                "peaking_max_db": rows["peaking"]["max"]}
    except KeyError as error:
        raise KeyError(f"{path}: no bandwidth or peaking limit ({error})") from None


def misses(cases, limits):
    found = []
    for case in cases:
        bandwidth, peaking = case.figures["bandwidth_hz"], case.figures["peaking_db"]
        if not limits["bandwidth_min_hz"] <= bandwidth <= limits["bandwidth_max_hz"]:
            found.append(f"{case.label}: bandwidth {bandwidth / 1e6:.2f} MHz")
        if peaking >= limits["peaking_max_db"]:
            found.append(f"{case.label}: peaking {peaking:.2f} dB")
    return found


def profile_figures(cases, found, spread_pct=0.5):
    """Precompensated and plain tables at tt and at the bandwidth and peaking extremes."""
    chosen = [next(case for case in cases if case.corner == "tt" and case.output_hz == 3.0e9
                   and case.gain_factor == 1.0)]
    for key in ("bandwidth_hz", "peaking_db"):
        chosen += [case for case in found[key] if all(case is not other for other in chosen)]
    rows = []
    for case in chosen:
        loop = corner_loop(case.corner, case.output_hz, case.gain_factor)
        solved = profile.solve(loop, spread_pct)
        _, plain = profile.evaluate(profile.plain_entries(loop.ratio, spread_pct), loop, spread_pct)
        rows.append((case, solved, plain))
        print(f"  profile at {case.label}: deviation error {solved.deviation_error_pct:+.3f}%, "
              f"residual {solved.residual_pct:.4f}% (plain {plain['residual_pct']:.4f}%)", flush=True)
    return rows


def swept_figures(loop, entries, spread_pct):
    """Figures of a table through the frequency-domain closed loop, delay included."""
    import numpy as np

    inputs = profile.interpolation_matrix() @ profile.decode(entries) / loop.ratio
    frequency = np.fft.fftfreq(profile.PERIOD, d=1 / REFERENCE_HZ)
    response = np.ones(profile.PERIOD, dtype=complex)
    response[1:] = loop.closed_loop(np.abs(frequency[1:]))
    response[frequency < 0] = np.conj(response[frequency < 0])
    return profile.measure(np.fft.ifft(response * np.fft.fft(inputs)).real, spread_pct)


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule, *(line(row) for row in rows), rule])


def format_figures(case):
    return [style.format(case.figures[key] * scale) for key, _, scale, style in QUANTITIES]


def write_document(cases, found, limits, failures, profiles, path=DOCUMENT, command="model/corners.py"):
    header = ["corner", "output (GHz)", "gain factor", *(title for _, title, _, _ in QUANTITIES)]
    rows = [[case.corner, f"{case.output_hz / 1e9:.1f}", f"{case.gain_factor:.2f}", *format_figures(case)]
            for case in cases]
    extreme_rows = []
    for key, title, scale, style in QUANTITIES:
        low, high = found[key]
        extreme_rows.append([title, style.format(low.figures[key] * scale), low.label,
                             style.format(high.figures[key] * scale), high.label])
    nominal = next(case for case in cases
                   if case.corner == "tt" and case.output_hz == 3.0e9 and case.gain_factor == 1.0)
    profile_rows = [[case.label, f"{solved.deviation_error_pct:+.2f}", f"{solved.averaged_deviation_error_pct:+.2f}",
                     f"{solved.residual_pct:.3f}", f"{solved.peak_error_pct:.2f}",
                     f"{plain['deviation_error_pct']:+.2f}", f"{plain['averaged_deviation_error_pct']:+.2f}",
                     f"{plain['residual_pct']:.3f}", f"{plain['peak_error_pct']:.2f}"]
                    for case, solved, plain in profiles]
    typical, solved, _ = profiles[0]
    typical_loop = corner_loop(typical.corner, typical.output_hz, typical.gain_factor)
    delayed = swept_figures(typical_loop, solved.entries, solved.spread_pct)
    undelayed = swept_figures(replace(typical_loop, delay=0.0), solved.entries, solved.spread_pct)
    bare = corner_loop("tt", 3.0e9, 1.0)
    bare = Loop(icp=bare.icp, kvco=bare.kvco, ratio=bare.ratio, r=bare.r, c1=bare.c1, delay=bare.delay)
    text = f"""\
..
   Generated by {command} (``.venv/bin/python -m model.corners``).
   Edit the script, not this page.

Loop analysis
=============

These figures come from the model, in the analysis run of ``model.corners``.
The loop is the charge pump with R in series with C1 and C2 shunt, and the
detector delay is half a reference cycle ({DELAY * 1e9:.1f} ns), exact in the
frequency sweep. The natural frequency and damping are the second-order
values with C1 alone. Bandwidth, peaking and phase margin come from the
sweep with C2 and the delay.

Every case is after trim. The pump current tracks 1/R, so Icp x R is
{PUMP_TIMES_R:.4g} V at every corner, and Kvco is {KVCO_PER_HZ} /V times the
output frequency, so Kvco/N is {KVCO_PER_HZ * REFERENCE_HZ / 1e6:.1f} MHz/V on every
band. The gain factor scales Icp x Kvco from -25% to +33% of nominal and
covers what the trim leaves. The corners scale R, C1 and C2 together by
1.0 (tt), 1.2 (ss) and 0.8 (ff), from R = {RESISTOR / 1e3:.1f} kOhm, C1 = {C1 * 1e12:.0f} pF
and C2 = {C2 * 1e12:.1f} pF. Because Kvco/N and the delay do not change with the
output frequency, the rows at 2.4, 3.0 and 3.6 GHz are the same.

At tt, 3.0 GHz and nominal gain the loop has fn = {nominal.figures['fn_hz'] / 1e6:.2f} MHz, damping
{nominal.figures['damping']:.2f}, a bandwidth of {nominal.figures['bandwidth_hz'] / 1e6:.2f} MHz, {nominal.figures['peaking_db']:.2f} dB of peaking and
{nominal.figures['phase_margin_deg']:.1f} degrees of phase margin. The zero is at
{nominal.figures['zero_hz'] / 1e3:.0f} kHz and the third pole at {nominal.figures['third_pole_hz'] / 1e6:.2f} MHz.
Note that C2 widens the loop and adds peaking. Without it the same case gives
{bare.bandwidth() / 1e6:.2f} MHz and {bare.peaking_db():.2f} dB, so a figure quoted without C2 reads low on both.

Extremes
--------

{table(["quantity", "lowest", "case", "highest", "case"], extreme_rows)}

The specification's rows ask for a bandwidth of {limits['bandwidth_min_hz'] / 1e6:g} to
{limits['bandwidth_max_hz'] / 1e6:g} MHz and peaking under {limits['peaking_max_db']:g} dB at every corner after trim.
{"Every case meets both rows." if not failures else "These cases miss a row:"}
{"" if not failures else chr(10).join("- " + failure for failure in failures) + chr(10)}
.. image:: plots/loop_response.png
   :alt: closed-loop response at tt and at the extreme cases

Spread profile
--------------

The table is solved by ``model.profile`` from a state-variable model of the
loop stepped once per divided-clock cycle, with the detector averaged and
linear over +-1 reference cycle. The least-squares fit is made in the
periodic steady state and then corrected on the nonlinear model. You can
write a table for the bring-up driver with, for example::

   .venv/bin/python -m model.profile --spread 0.5 --ratio 12 --icp 27.5e-6 \\
       --kvco 1.35e9 --r 8.5e3 --c1 32e-12 --c2 2.4e-12 --out profile.hex

The table below gives the model's figures at +-0.5% for the precompensated
table and for a plain triangle, both run through the nonlinear model. The
deviation error compares the peak-to-peak output frequency with the
programmed value, the residual is the rms difference from the triangle and
the peak error its largest difference, both as a percentage of the peak
deviation. The averaged columns read the frequency averaged over
{profile.AVERAGE_CYCLES} reference cycles (0.5 us), as the model bench does. Note that this
average shaves {100 * profile.AVERAGE_CYCLES / profile.PERIOD:.2f}% from the peaks of an ideal triangle, so a
table that follows the triangle exactly reads that much low there.

{table(["case", "deviation (%)", "averaged (%)", "residual (%)", "peak error (%)",
        "plain deviation (%)", "plain averaged (%)", "plain residual (%)", "plain peak error (%)"], profile_rows)}

The state model leaves out the detector delay. Swept in the frequency
domain at tt, the precompensated table gives a deviation error of
{undelayed['deviation_error_pct']:+.3f}% and a residual of {undelayed['residual_pct']:.4f}% without the delay, and
{delayed['deviation_error_pct']:+.3f}% and {delayed['residual_pct']:.4f}% with it, so the table does not need it.

All cases
---------

{table(header, rows)}
"""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def plot(cases, found, path=PLOT):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    nominal = next(case for case in cases if case.corner == "tt" and case.gain_factor == 1.0)
    chosen = [(nominal, "nominal")]
    for key, name in (("bandwidth_hz", "bandwidth"), ("peaking_db", "peaking")):
        for case, end in zip(found[key], ("lowest", "highest")):
            if all(case is not other for other, _ in chosen):
                chosen.append((case, f"{end} {name}"))

    frequency = np.logspace(5, 8, 400)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=80)
    for case, role in chosen:
        loop = corner_loop(case.corner, case.output_hz, case.gain_factor)
        axes.semilogx(frequency, 20 * np.log10(np.abs(loop.closed_loop(frequency))),
                      label=f"{case.corner}, gain x{case.gain_factor:.2f} ({role})")
    axes.axhline(-3, color="grey", linewidth=0.6, linestyle=":")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("closed loop (dB)")
    axes.set_ylim(-15, 4)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    axes.set_title(f"Closed-loop response\nloop analysis (python -m model.corners), commit {runs.head_commit()}, model",
                   fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.corners", description="Loop dynamics over corners.")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--document", default=str(DOCUMENT))
    parser.add_argument("--plot", default=str(PLOT))
    args = parser.parse_args(argv)

    # sweep the corners
    try:
        limits = load_limits(args.limits)
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"model.corners: error: {error}", file=sys.stderr)
        return 1
    print("loop analysis over corners (model)", flush=True)
    cases = sweep()
    found = extremes(cases)
    failures = misses(cases, limits)
    print("spread profiles at +-0.5% (model)", flush=True)
    profiles = profile_figures(cases, found)

    # print the extremes
    print("extremes (model, model.corners):")
    for key, title, scale, style in QUANTITIES:
        low, high = found[key]
        print(f"  {title}: {style.format(low.figures[key] * scale)} at {low.label}, "
              f"{style.format(high.figures[key] * scale)} at {high.label}")

    # write the page and the plot
    write_document(cases, found, limits, failures, profiles, Path(args.document))
    plot(cases, found, Path(args.plot))
    print(f"wrote {args.document} and {args.plot}")

    for failure in failures:
        print(f"misses the specification's row: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
