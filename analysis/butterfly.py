"""Hold static noise margin from the butterfly curves that benches/hold_snm.sp writes."""

import math
import os
import sys

# The post runs once for every sample, and OpenBLAS threads only add start-up
# load here, so keep numpy on one thread unless the caller says otherwise.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy  # noqa: E402

DEFAULT_NAME = "butterfly.dat"
COLUMNS = ("q_in", "qb_out", "qb_in", "q_out", "rail_vdd", "rail_vss")

# tolerances, in volts
RAIL_TOLERANCE = 1e-3
LARGEST_STEP = 10e-3
MINIMUM_POINTS = 20
GRID = 0.1e-3
CROSSING_DEADBAND = 0.5e-3
EPSILON = 1e-9


class ButterflyError(Exception):
    pass


def read_curves(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise ButterflyError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise ButterflyError(f"{path} is not a text file") from None

    if not lines:
        raise ButterflyError(f"{path} is empty")

    header = lines[0]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise ButterflyError(f"{path} has no column {', '.join(missing)} in its header")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise ButterflyError(f"{path} line {number} has {len(fields)} fields, the header {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ButterflyError(f"{path} line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise ButterflyError(f"{path} line {number} holds a non-finite value")
        rows.append(values)

    if len(rows) < MINIMUM_POINTS:
        raise ButterflyError(f"{path} has {len(rows)} points, at least {MINIMUM_POINTS} are needed")

    table = numpy.array(rows)
    return {name: table[:, header.index(name)] for name in COLUMNS}


def check_curves(curves, vdd=None):
    rail_vdd = curves["rail_vdd"]
    rail_vss = curves["rail_vss"]
    high = float(numpy.median(rail_vdd))
    low = float(numpy.median(rail_vss))
    middle = 0.5 * (high + low)

    # rails
    if numpy.ptp(rail_vdd) > RAIL_TOLERANCE or numpy.ptp(rail_vss) > RAIL_TOLERANCE:
        raise ButterflyError("the rails move during the sweep")
    if high - low < 0.1:
        raise ButterflyError(f"vdd ({high:.3f} V) is not above the cell ground ({low:.3f} V)")
    if vdd is not None and abs(high - vdd) > RAIL_TOLERANCE:
        raise ButterflyError(f"the sweep ran at vdd = {high:.4f} V, the run at {vdd:.4f} V")

    for forced, response in (("q_in", "qb_out"), ("qb_in", "q_out")):
        inputs = curves[forced]
        outputs = curves[response]
        steps = numpy.diff(inputs)

        # sweep range and steps
        if numpy.any(steps <= 0):
            raise ButterflyError(f"{forced} does not rise at every point")
        if steps.max() > LARGEST_STEP:
            raise ButterflyError(f"{forced} has a step of {steps.max() * 1e3:.1f} mV")
        if inputs[0] > low + RAIL_TOLERANCE:
            raise ButterflyError(f"{forced} starts at {inputs[0]:.4f} V, above the low rail ({low:.4f} V)")
        if inputs[-1] < high - RAIL_TOLERANCE:
            raise ButterflyError(f"{forced} stops at {inputs[-1]:.4f} V, short of vdd ({high:.4f} V)")

        # inverting transfer curve
        # LECTOR curves are not monotonic near the rails (the output level
        # sags while the self-gated pair starves), so we only ask for one
        # clean pass through mid-supply in the falling direction.
        above = outputs > middle
        passes = int(numpy.count_nonzero(above[1:] != above[:-1]))
        if not above[0] or above[-1] or passes != 1:
            raise ButterflyError(f"{response} is not an inverting transfer curve ({passes} passes through {middle:.3f} V)")


def window(values, count, combine):
    """combine() over every run of count neighbours, by doubling."""
    result = values
    span = 1
    while 2 * span <= count:
        result = combine(result[:-span], result[span:])
        span *= 2
    rest = count - span
    return combine(result[:len(result) - rest], result[rest:])


def largest_square(x_grid, y_of_x, y_grid, x_of_y, x_limit, y_limit):
    """Side of the largest square below y_of_x and right of x_of_y.

    Squares are kept left of x_limit and above y_limit. Both grids share the
    step GRID and corners sit on grid points, so the side can come out up to
    two grid steps (0.2 mV) short.
    """
    keep_x = x_grid <= x_limit + EPSILON
    keep_y = y_grid >= y_limit - EPSILON
    xs, tops = x_grid[keep_x], y_of_x[keep_x]
    ys, lefts = y_grid[keep_y], x_of_y[keep_y]

    def fits(steps):
        if steps >= min(len(xs), len(ys)):
            return False
        lowest_top = window(tops, steps + 1, numpy.minimum)
        widest_left = window(lefts, steps + 1, numpy.maximum)
        best_top = numpy.maximum.accumulate(lowest_top[::-1])[::-1]
        first = numpy.searchsorted(xs[:len(lowest_top)], widest_left - EPSILON)
        usable = first < len(lowest_top)
        needed = ys[:len(widest_left)] + steps * GRID - EPSILON
        return bool(numpy.any(best_top[first[usable]] >= needed[usable]))

    if not fits(0):
        return 0.0

    low, high = 0, min(len(xs), len(ys))
    while high - low > 1:
        middle = (low + high) // 2
        if fits(middle):
            low = middle
        else:
            high = middle
    return low * GRID


def sample(inputs, outputs):
    count = int(math.floor((inputs[-1] - inputs[0]) / GRID + 1e-6)) + 1
    grid = inputs[0] + GRID * numpy.arange(count)
    return grid, numpy.interp(grid, inputs, outputs)


def sign_runs(gap):
    signs = numpy.where(gap > CROSSING_DEADBAND, 1, numpy.where(gap < -CROSSING_DEADBAND, -1, 0))
    marked = numpy.flatnonzero(signs)
    runs = []
    for index in marked:
        if runs and runs[-1][0] == signs[index]:
            runs[-1][2] = index
        else:
            runs.append([signs[index], index, index])
    return runs


def crossing(grid, gap, start, stop):
    for index in range(start, stop):
        if (gap[index] > 0) != (gap[index + 1] > 0):
            share = gap[index] / (gap[index] - gap[index + 1])
            return grid[index] + share * (grid[index + 1] - grid[index])
    return grid[stop]


def eye_squares(q_in, qb_out, qb_in, q_out):
    """Sides of the largest squares in the two eyes, as (q low, q high), in volts."""
    q_grid, qb_of_q = sample(numpy.asarray(q_in, float), numpy.asarray(qb_out, float))
    qb_grid, q_of_qb = sample(numpy.asarray(qb_in, float), numpy.asarray(q_out, float))

    # crossings along the qb(q) curve
    # The gap is positive where qb(q) passes right of q(qb), which is the
    # outer edge of the q-low eye, so a fall from + to - marks a metastable
    # point. A deadband keeps numerical touching near the rails from
    # counting as a crossing.
    gap = q_grid - numpy.interp(qb_of_q, qb_grid, q_of_qb)
    runs = sign_runs(gap)
    if not runs:
        raise ButterflyError("the two curves never separate")
    metastable = []
    for previous, following in zip(runs, runs[1:]):
        if previous[0] > 0:
            q_cross = crossing(q_grid, gap, previous[2], following[1])
            metastable.append((q_cross, float(numpy.interp(q_cross, q_grid, qb_of_q))))

    # monostable cell
    if not metastable:
        return 0.0, 0.0

    # eyes split at the metastable point
    # The LECTOR humps near the rails can add a pair of crossings beside a
    # stable point. We split the eyes at the metastable point nearest the
    # diagonal, and every lobe on one side counts for that state, because
    # the state survives while any of them stays open. The q-high eye is the
    # q-low problem mirrored about the diagonal.
    q_split, qb_split = min(metastable, key=lambda point: abs(point[0] - point[1]))
    low = largest_square(q_grid, qb_of_q, qb_grid, q_of_qb, q_split, qb_split)
    high = largest_square(qb_grid, q_of_qb, q_grid, qb_of_q, qb_split, q_split)
    return low, high


def hold_margins(path, vdd=None):
    curves = read_curves(path)
    check_curves(curves, vdd)
    return eye_squares(curves["q_in"], curves["qb_out"], curves["qb_in"], curves["q_out"])


def main(arguments):
    if len(arguments) > 1:
        print("usage: butterfly.py [FILE]", file=sys.stderr)
        return 2

    if arguments:
        path = arguments[0]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], DEFAULT_NAME)
    else:
        print("butterfly: no file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    vdd = os.environ.get("SIGNOFF_VDD")
    try:
        vdd = float(vdd) if vdd else None
    except ValueError:
        print(f"butterfly: SIGNOFF_VDD is not a number: {vdd}", file=sys.stderr)
        return 2

    try:
        low_eye, high_eye = hold_margins(path, vdd)
    except ButterflyError as error:
        print(f"butterfly: {error}", file=sys.stderr)
        return 1

    if max(low_eye, high_eye) == 0.0:
        print("butterfly: both eyes are closed, so the cell holds one state at most", file=sys.stderr)
    print(f"snm_q0_mv = {low_eye * 1e3:.2f}")
    print(f"snm_q1_mv = {high_eye * 1e3:.2f}")
    print(f"snm_mv = {min(low_eye, high_eye) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
