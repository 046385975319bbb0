"""Spread profile precompensation"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.linalg import expm

from model.loop import FILTER_C1, FILTER_C2, FILTER_R, REFERENCE_HZ, Loop, nominal_loop

ENTRIES = 32
NODES = 2 * ENTRIES
CYCLES_PER_NODE = 126
PERIOD = NODES * CYCLES_PER_NODE
FRACTION_BITS = 16
# -32768 has no 16-bit negation for the second half
ENTRY_MIN = -(1 << 15) + 1
ENTRY_MAX = (1 << 15) - 1
AVERAGE_CYCLES = 125
SPREAD_MAX_PCT = 1.0
RATIO_RANGE = (7.0, 27.0)
DEVIATION_LIMIT_PCT = 1.0
TRACKING_MARGIN = 1.1


class ProfileError(ValueError):
    pass


def triangle(cycles=PERIOD):
    """Unit centre-spread triangle, zero and rising at cycle 0."""
    phase = (np.arange(cycles) / cycles + 0.25) % 1.0
    return 1.0 - 4.0 * np.abs(phase - 0.5)


def node_matrix():
    """Divided-clock ratio offsets from the 64 nodes of the period, wrapping at its end."""
    matrix = np.zeros((PERIOD, NODES))
    cycle = np.arange(PERIOD)
    node = cycle // CYCLES_PER_NODE
    weight = (cycle % CYCLES_PER_NODE) / CYCLES_PER_NODE
    matrix[cycle, node] = 1.0 - weight
    matrix[cycle, (node + 1) % NODES] += weight
    return matrix


def half_table_nodes():
    """The 64 nodes from the 32 entries: the first half as written, the second negated."""
    return np.vstack([np.eye(ENTRIES), -np.eye(ENTRIES)])


def interpolation_matrix():
    """Divided-clock ratio offsets from the 32 table entries, as the logic plays them."""
    return node_matrix() @ half_table_nodes()


class StateModel:
    """Loop stepped once per divided-clock cycle.

    States are the C1 voltage, vctrl and the phase error in reference
    cycles. Both voltages are held as relative output-frequency offsets
    (times Kvco over N fref), so every state is of order the spread. The
    input is the ratio offset over N. The linear part is discretized
    exactly over one cycle, and the nonlinear run integrates the same
    equations with the step length n/f_out and the detector clipped at
    +-1 reference cycle.
    """

    def __init__(self, loop: Loop, reference_hz=REFERENCE_HZ):
        if loop.c2 <= 0:
            raise ProfileError("the state model needs a nonzero C2")
        self.loop = loop
        self.reference_hz = reference_hz
        self.gain = loop.kvco / (loop.ratio * reference_hz)
        step = 1.0 / reference_hz

        # build the matrices per reference cycle
        rate1 = step / (loop.r * loop.c1)
        rate2 = step / (loop.r * loop.c2)
        pump = step * self.gain * loop.icp / loop.c2
        self.rates = (rate1, rate2, pump)
        self.a = np.array([[-rate1, rate1, 0.0],
                           [rate2, -rate2, pump],
                           [0.0, -1.0, 0.0]])
        self.b = np.array([0.0, 0.0, 1.0])

        # step exactly over one cycle
        augmented = np.zeros((4, 4))
        augmented[:3, :3] = self.a
        augmented[:3, 3] = self.b
        exponential = expm(augmented)
        self.phi = exponential[:3, :3]
        self.gamma = exponential[:3, 3]

    def periodic_states(self, inputs):
        """Periodic steady state of the linear model, states at the start of every cycle."""
        inputs = np.asarray(inputs, dtype=float)
        cycles = inputs.shape[0]
        z = np.exp(2j * math.pi * np.arange(cycles) / cycles)
        resolvent = z[:, None, None] * np.eye(3) - self.phi
        transfer = np.linalg.solve(resolvent, np.broadcast_to(self.gamma, (cycles, 3))[..., None])[..., 0]
        spectrum = np.fft.fft(inputs, axis=0)
        if inputs.ndim == 1:
            return np.fft.ifft(transfer * spectrum[:, None], axis=0).real
        return np.fft.ifft(transfer[:, :, None] * spectrum[:, None, :], axis=0).real

    def periodic_frequency(self, inputs):
        """Relative output-frequency offset in the periodic steady state."""
        return self.periodic_states(inputs)[:, 1]

    def simulate(self, inputs, periods=2, substeps=2):
        """Nonlinear run of whole periods from the linear steady state, returning the last period's frequency."""
        inputs = np.asarray(inputs, dtype=float)
        start = self.periodic_states(inputs)[0]
        states = self.run(inputs, start, periods, substeps)
        if self.last_mismatch > 1e-6 * max(1e-3, np.max(np.abs(states[:, 1]))):
            raise ProfileError(f"the nonlinear run did not repeat over its last period "
                               f"(mismatch {self.last_mismatch:.3g})")
        return states[:, 1]

    def run(self, inputs, start, periods=1, substeps=2):
        """Nonlinear states at the start of every cycle of the last period."""
        rate1, rate2, pump = self.rates
        w1, w2, error = (float(value) for value in start)
        h = 1.0 / substeps

        def derivative(w1, w2, error, ratio):
            cycle_time = ratio / (1.0 + w2)
            detector = min(1.0, max(-1.0, error))
            return (cycle_time * rate1 * (w2 - w1),
                    cycle_time * (rate2 * (w1 - w2) + pump * detector),
                    cycle_time - 1.0)

        states = np.empty((len(inputs), 3))
        for _ in range(periods):
            first = (w1, w2, error)
            for k, offset in enumerate(np.asarray(inputs, dtype=float).tolist()):
                states[k] = (w1, w2, error)
                ratio = 1.0 + offset
                for _ in range(substeps):
                    k1 = derivative(w1, w2, error, ratio)
                    k2 = derivative(w1 + h / 2 * k1[0], w2 + h / 2 * k1[1], error + h / 2 * k1[2], ratio)
                    k3 = derivative(w1 + h / 2 * k2[0], w2 + h / 2 * k2[1], error + h / 2 * k2[2], ratio)
                    k4 = derivative(w1 + h * k3[0], w2 + h * k3[1], error + h * k3[2], ratio)
                    w1 += h / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
                    w2 += h / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
                    error += h / 6 * (k1[2] + 2 * k2[2] + 2 * k3[2] + k4[2])
        self.last_mismatch = max(abs(w1 - first[0]), abs(w2 - first[1]))
        return states


@dataclass
class Profile:
    entries: np.ndarray
    spread_pct: float
    ratio: float
    frequency: np.ndarray
    deviation_error_pct: float
    averaged_deviation_error_pct: float
    residual_pct: float
    peak_error_pct: float
    iterations: int

    def figures(self):
        return {name: getattr(self, name) for name in FIGURES}

    def report(self):
        return format_figures(self.figures()) + f"\niterations {self.iterations}"


FIGURES = ("deviation_error_pct", "averaged_deviation_error_pct", "residual_pct", "peak_error_pct")


def format_figures(figures):
    return "\n".join(f"{name} {figures[name]:{'+' if 'deviation' in name else ''}.4f}" for name in FIGURES)


def check_ratio(ratio):
    # keep the modulator's -3 to +4 inside the divider's 4 to 31
    if not RATIO_RANGE[0] <= ratio <= RATIO_RANGE[1]:
        raise ProfileError(f"ratio {ratio:g} is outside {RATIO_RANGE[0]:g} to {RATIO_RANGE[1]:g}")


def check_spread(spread_pct):
    if not (isinstance(spread_pct, (int, float)) and math.isfinite(spread_pct)):
        raise ProfileError(f"spread must be a number, got {spread_pct!r}")
    if not 0 < spread_pct <= SPREAD_MAX_PCT:
        raise ProfileError(f"spread {spread_pct}% is outside 0 to {SPREAD_MAX_PCT}%")


def encode(offsets):
    """Ratio offsets to signed 16-bit entries in units of 2^-16."""
    entries = np.rint(np.asarray(offsets, dtype=float) * (1 << FRACTION_BITS))
    if not np.all(np.isfinite(entries)):
        raise ProfileError("profile is not finite")
    worst = int(np.argmax(np.abs(entries)))
    if entries[worst] > ENTRY_MAX or entries[worst] < ENTRY_MIN:
        raise ProfileError(f"entry {worst} = {entries[worst]:.0f} overflows 16 bits "
                           f"({entries[worst] / (1 << FRACTION_BITS):+.4f} of the ratio)")
    return entries.astype(np.int64)


def decode(entries):
    return np.asarray(entries, dtype=float) / (1 << FRACTION_BITS)


def measure(frequency, spread_pct):
    """Deviation error, residual and peak error of a relative frequency against the triangle, in percent."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.shape != (PERIOD,) or not np.all(np.isfinite(frequency)):
        raise ProfileError("frequency record must be one finite period of 8064 cycles")
    peak = spread_pct / 100
    target = peak * triangle()
    kernel = np.zeros(PERIOD)
    kernel[:AVERAGE_CYCLES] = 1.0 / AVERAGE_CYCLES
    averaged = np.fft.ifft(np.fft.fft(frequency) * np.fft.fft(kernel)).real
    return {
        "deviation_error_pct": 100 * ((frequency.max() - frequency.min()) / (2 * peak) - 1),
        "averaged_deviation_error_pct": 100 * ((averaged.max() - averaged.min()) / (2 * peak) - 1),
        "residual_pct": 100 * math.sqrt(np.mean((frequency - target) ** 2)) / peak,
        "peak_error_pct": 100 * np.max(np.abs(frequency - target)) / peak,
    }


def evaluate(entries, loop: Loop, spread_pct, nonlinear=True):
    """Run table entries through the model and measure the output against the triangle."""
    entries = np.asarray(entries)
    if entries.shape != (ENTRIES,):
        raise ProfileError(f"profile must have {ENTRIES} entries, got shape {entries.shape}")
    check_ratio(loop.ratio)
    model = StateModel(loop)
    inputs = interpolation_matrix() @ decode(entries) / loop.ratio
    frequency = model.simulate(inputs) if nonlinear else model.periodic_frequency(inputs)
    return frequency, measure(frequency, spread_pct)


def solve(loop: Loop, spread_pct, iterations=4, nonlinear=True):
    """Least-squares table whose output frequency follows the triangle in the periodic steady state."""
    check_spread(spread_pct)
    check_ratio(loop.ratio)
    model = StateModel(loop)
    basis = interpolation_matrix()
    peak = spread_pct / 100
    target = peak * triangle()

    # solve the linear model directly
    response = model.periodic_frequency(basis)
    weights, *_ = np.linalg.lstsq(response, target, rcond=None)
    encode(weights * loop.ratio)

    # correct for the nonlinear model
    done = 0
    if nonlinear:
        for done in range(1, iterations + 1):
            frequency = model.simulate(basis @ weights)
            step, *_ = np.linalg.lstsq(response, frequency - target, rcond=None)
            weights = weights - step
            if np.max(np.abs(step)) < 1e-3 * peak / (1 << 6):
                break

    entries = encode(weights * loop.ratio)
    frequency, figures = evaluate(entries, loop, spread_pct, nonlinear=nonlinear)
    return Profile(entries=entries, spread_pct=spread_pct, ratio=loop.ratio, frequency=frequency,
                   iterations=done, **figures)


def check(entries, loop: Loop, spread_pct, nonlinear=True):
    """Judge a table on a loop against the least-squares optimum for that loop.

    The deviation error must stay within 1%. At the plan's bandwidth a
    factor of 2 in loop gain moves the deviation by under 0.5%, so the rms
    residual is also held within 10% of the optimum, which it exceeds by
    18% or more for such an error.
    """
    check_spread(spread_pct)
    _, figures = evaluate(entries, loop, spread_pct, nonlinear=nonlinear)
    optimum = solve(loop, spread_pct, nonlinear=False)
    failures = []
    if abs(figures["deviation_error_pct"]) > DEVIATION_LIMIT_PCT:
        failures.append(f"deviation error {figures['deviation_error_pct']:+.3f}% beyond "
                        f"+-{DEVIATION_LIMIT_PCT}%")
    if figures["residual_pct"] > TRACKING_MARGIN * optimum.residual_pct:
        failures.append(f"residual {figures['residual_pct']:.4f}% above {TRACKING_MARGIN} x "
                        f"the optimum {optimum.residual_pct:.4f}%")
    return failures, figures, optimum


def plain_entries(ratio, spread_pct):
    """Uncompensated triangle at the table nodes."""
    check_spread(spread_pct)
    nodes = triangle()[:PERIOD // 2:CYCLES_PER_NODE]
    return encode(ratio * spread_pct / 100 * nodes)


def compute(spread_pct=0.5, ratio=12.0, icp=27.5e-6, kvco=1.35e9, r=FILTER_R, c1=FILTER_C1, c2=FILTER_C2,
            nonlinear=True):
    """Solved table for the given loop, as a Profile with its entries and figures."""
    loop = Loop(icp=icp, kvco=kvco, ratio=ratio, r=r, c1=c1, c2=c2)
    return solve(loop, spread_pct, nonlinear=nonlinear)


def write_hex(path, entries):
    entries = np.asarray(entries)
    if entries.shape != (ENTRIES,):
        raise ProfileError(f"profile must have {ENTRIES} entries")
    lines = []
    for value in entries.tolist():
        if not ENTRY_MIN <= value <= ENTRY_MAX:
            raise ProfileError(f"entry {value} overflows 16 bits")
        lines.append(f"{value & 0xFFFF:04x}\n")
    Path(path).write_text("".join(lines))


def read_hex(path):
    path = Path(path)
    if not path.is_file():
        raise ProfileError(f"{path}: no such profile file")
    lines = path.read_text().splitlines()
    if len(lines) != ENTRIES:
        raise ProfileError(f"{path}: {len(lines)} lines, expected {ENTRIES}")
    entries = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if len(text) != 4 or any(ch not in "0123456789abcdefABCDEF" for ch in text):
            raise ProfileError(f"{path}:{number}: {line!r} is not four hex digits")
        value = int(text, 16)
        if value == 0x8000:
            raise ProfileError(f"{path}:{number}: 8000 has no negation for the second half")
        entries.append(value - (1 << 16) if value & 0x8000 else value)
    return np.array(entries, dtype=np.int64)


def positive(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text!r} must be a positive number")
    return value


def spread_value(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    try:
        check_spread(value)
    except ProfileError as error:
        raise argparse.ArgumentTypeError(str(error)) from None
    return value


VALUE_OPTIONS = ("--spread", "--ratio", "--icp", "--kvco", "--r", "--c1", "--c2", "--out", "--check")


def parse(argv):
    # join each option to its value so that a negative value reaches the checks
    argv = list(sys.argv[1:] if argv is None else argv)
    joined = []
    while argv:
        item = argv.pop(0)
        if item in VALUE_OPTIONS and argv:
            item = f"{item}={argv.pop(0)}"
        joined.append(item)
    argv = joined

    nominal = nominal_loop()
    parser = argparse.ArgumentParser(prog="model.profile",
                                     description="Least-squares precompensated spread profile for the table.")
    parser.add_argument("--spread", type=spread_value, default=0.5, help="peak deviation in percent")
    parser.add_argument("--ratio", type=positive, default=nominal.ratio)
    parser.add_argument("--icp", type=positive, default=nominal.icp, help="pump current in A")
    parser.add_argument("--kvco", type=positive, default=nominal.kvco, help="oscillator gain in Hz/V")
    parser.add_argument("--r", type=positive, default=nominal.r, help="filter resistor in Ohm")
    parser.add_argument("--c1", type=positive, default=nominal.c1, help="series capacitor in F")
    parser.add_argument("--c2", type=positive, default=nominal.c2, help="shunt capacitor in F")
    parser.add_argument("--linear", action="store_true", help="skip the nonlinear correction")
    parser.add_argument("--plain", action="store_true", help="write the uncompensated triangle instead")
    output = parser.add_mutually_exclusive_group(required=True)
    output.add_argument("--out", help="hex file for $readmemh")
    output.add_argument("--check", help="hex file to run through the model")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv)
    try:
        loop = Loop(icp=args.icp, kvco=args.kvco, ratio=args.ratio, r=args.r, c1=args.c1, c2=args.c2)
        print(f"loop: icp {loop.icp:.4g} A, kvco {loop.kvco:.4g} Hz/V, ratio {loop.ratio:g}, "
              f"r {loop.r:.4g}, c1 {loop.c1:.4g}, c2 {loop.c2:.4g}, spread {args.spread:g}%", flush=True)

        # check an existing table
        if args.check:
            entries = read_hex(args.check)
            failures, figures, optimum = check(entries, loop, args.spread, nonlinear=not args.linear)
            print(f"{args.check} through the model:")
            print(format_figures(figures))
            print(f"optimum residual_pct {optimum.residual_pct:.4f}")
            for failure in failures:
                print(f"model.profile: {args.check} fails: {failure}", file=sys.stderr)
            print(f"{args.check}: {'fails' if failures else 'follows the triangle'}")
            return 1 if failures else 0

        # solve and write the table
        if args.plain:
            entries = plain_entries(loop.ratio, args.spread)
            frequency, figures = evaluate(entries, loop, args.spread, nonlinear=not args.linear)
            summary = format_figures(figures)
        else:
            profile = solve(loop, args.spread, nonlinear=not args.linear)
            entries = profile.entries
            summary = profile.report()
        write_hex(args.out, entries)

        # read the file back
        if not np.array_equal(read_hex(args.out), entries):
            raise ProfileError(f"{args.out}: read-back differs from the written table")
        print(f"wrote {args.out}: entries {entries.min()} to {entries.max()}")
        print("predicted by the model:")
        print(summary)
        return 0
    except (ProfileError, ValueError, OSError) as error:
        print(f"model.profile: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
