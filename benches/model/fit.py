"""Describing function of the core from its dc transfer surface, and the model's fit."""

import math
import re
import sys

import numpy


class Surface:
    """Current on an even grid of one gate voltage (inner sweep) and xout (outer sweep)."""

    def __init__(self, gate, xout, current):
        self.gate, self.xout, self.current = gate, xout, current

    def __call__(self, gate, xout):
        return bilinear(self.gate, self.xout, self.current, gate, xout)


def read_surface(path):
    """A two-source dc sweep written by wrdata: the inner source's value, then the current."""
    try:
        rows = numpy.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"cannot read the surface {path}: {error}")
    if rows.shape[1] != 2 or len(rows) < 16:
        raise SystemExit(f"the surface {path} has {rows.shape} values, not two columns of a sweep")
    inner = rows[:, 0]
    starts = numpy.flatnonzero(numpy.diff(inner) < 0) + 1
    count = starts[0] if len(starts) else len(inner)
    if count < 2 or len(inner) % count or not numpy.all(numpy.diff(inner[:count]) > 0):
        raise SystemExit(f"the surface {path} is not a whole grid ({len(inner)} points, {count} a line)")
    gate = inner[:count]
    lines = len(inner) // count
    if lines < 2 or not numpy.allclose(inner.reshape(lines, count), gate):
        raise SystemExit(f"the surface {path} is not a whole grid of {count} by {lines}")
    xout = gate[0] + (gate[1] - gate[0]) * numpy.arange(lines)
    return Surface(gate, xout, rows[:, 1].reshape(lines, count))


def bilinear(xs, ys, table, x, y):
    """Table indexed [y, x] on even grids, at points x, y (clipped to the grid)."""
    x = numpy.clip(numpy.asarray(x, float), xs[0], xs[-1])
    y = numpy.clip(numpy.asarray(y, float), ys[0], ys[-1])
    fx = (x - xs[0]) / (xs[1] - xs[0])
    fy = (y - ys[0]) / (ys[1] - ys[0])
    i = numpy.minimum(fx.astype(int), len(xs) - 2)
    j = numpy.minimum(fy.astype(int), len(ys) - 2)
    u, v = fx - i, fy - j
    return ((1 - u) * (1 - v) * table[j, i] + u * (1 - v) * table[j, i + 1]
            + (1 - u) * v * table[j + 1, i] + u * v * table[j + 1, i + 1])


class Core:
    """Conduction current I(xin, gn, xout) of the core. The PMOS sees only xin and the
    NMOS stack only gn, so a sweep of each gate with the other held at xin_hold or
    gn_hold adds up to the whole surface, less the held sweep's share counted twice."""

    def __init__(self, by_xin, by_gn, xin_hold):
        self.by_xin, self.by_gn, self.xin_hold = by_xin, by_gn, xin_hold

    def current(self, xin, gn, xout):
        xout = numpy.asarray(xout, float)
        return self.by_xin(xin, xout) + self.by_gn(gn, xout) - self.by_xin(numpy.full_like(xout, self.xin_hold), xout)

    def slopes(self, xin, gn, xout, step):
        """d/dxin, d/dgn and d/dxout of the current at one point, by central differences."""
        def at(dx, dg, do):
            return float(self.current(numpy.array([xin + dx]), numpy.array([gn + dg]), numpy.array([xout + do]))[0])
        return [(at(step, 0, 0) - at(-step, 0, 0)) / (2 * step),
                (at(0, step, 0) - at(0, -step, 0)) / (2 * step),
                (at(0, 0, step) - at(0, 0, -step)) / (2 * step)]


def balanced(function, low, high, complaint, tolerance=1e-7):
    """Root of a monotonic function between low and high (Illinois false position)."""
    at_low, at_high = function(low), function(high)
    if at_low * at_high > 0:
        raise ValueError(complaint)
    side = 0
    for _ in range(100):
        middle = (low * at_high - high * at_low) / (at_high - at_low)
        at_middle = function(middle)
        if abs(high - low) < tolerance or at_middle == 0:
            return middle
        if at_middle * at_high > 0:
            high, at_high = middle, at_middle
            if side == -1:
                at_low /= 2
            side = -1
        else:
            low, at_low = middle, at_middle
            if side == 1:
                at_high /= 2
            side = 1
    raise ValueError(complaint + " (no convergence)")


def conduction(core, xin, xout, gn, gn_rest, supply, points=128):
    """Harmonics of the core's conduction current into xout, for the harmonic phasors of
    xin, xout and gn (index 0 is the fundamental), at the common mean of xin and xout
    where no mean current flows (rbp carries no dc current, and gn keeps its mean
    through rbn)."""
    theta = 2 * math.pi * numpy.arange(points) / points
    waves = numpy.exp(1j * numpy.outer(numpy.arange(1, len(xin) + 1), theta))
    swing_xin = numpy.real(numpy.asarray(xin) @ waves)
    swing_xout = numpy.real(numpy.asarray(xout) @ waves)
    gate = gn_rest + numpy.real(numpy.asarray(gn) @ waves)

    def mean_current(level):
        return core.current(level + swing_xin, gate, level + swing_xout).mean()

    level = balanced(mean_current, 0.0, supply, f"no balanced mean at {abs(xin[0]):.4g} V on xin")
    current = core.current(level + swing_xin, gate, level + swing_xout)
    return -2 * (waves.conj() @ current) / points, level


class Balance:
    """Harmonic balance of the core in its network. The network without the core's
    conduction answers a motional current across the pins at the overtone with the
    phasors pins (xin, xout, gn) per amp, and a current into xout at each harmonic with
    output[k] per amp. The motional arm passes the overtone alone."""

    def __init__(self, core, pins, output, gn_rest, supply):
        self.core, self.gn_rest, self.supply = core, gn_rest, supply
        self.pins = numpy.array(pins)
        self.output = numpy.array(output)

    def _phasors(self, motional, currents):
        phasors = self.output * currents[:, None]
        phasors[0] += self.pins * motional
        return phasors

    def _residual(self, motional, currents):
        phasors = self._phasors(motional, currents)
        found, _ = conduction(self.core, phasors[:, 0], phasors[:, 1], phasors[:, 2], self.gn_rest, self.supply)
        return found - currents

    def solve(self, motional, guess):
        """Conduction harmonics at one motional current, by Newton steps from guess."""
        currents = numpy.array(guess, complex)
        size = len(currents)
        for _ in range(40):
            residual = self._residual(motional, currents)
            if numpy.max(numpy.abs(residual)) < 1e-9 + 1e-6 * numpy.max(numpy.abs(currents)):
                return currents
            step = 1e-6 * max(numpy.max(numpy.abs(currents)), 1e-6)
            jacobian = numpy.zeros((2 * size, 2 * size))
            for column in range(2 * size):
                nudged = currents.copy()
                nudged[column // 2] += step if column % 2 == 0 else 1j * step
                change = (self._residual(motional, nudged) - residual) / step
                jacobian[0::2, column], jacobian[1::2, column] = change.real, change.imag
            right = numpy.empty(2 * size)
            right[0::2], right[1::2] = -residual.real, -residual.imag
            change = numpy.linalg.solve(jacobian, right)
            currents = currents + 0.7 * (change[0::2] + 1j * change[1::2])
        raise ValueError(f"no balance at {motional:.4g} A of motional current")

    def sweep(self, motionals, stop):
        """Re z across the pins, the xin amplitude and the mean of the pins at each motional
        current, until re z rises past stop."""
        rows, currents = [], numpy.full(len(self.output), 1e-9, complex)
        for motional in motionals:
            if rows and rows[-1][0] > stop:
                break
            currents = self.solve(motional, currents)
            phasors = self._phasors(motional, currents)
            level = conduction(self.core, phasors[:, 0], phasors[:, 1], phasors[:, 2], self.gn_rest, self.supply)[1]
            xin, xout = phasors[0, 0], phasors[0, 1]
            rows.append(((xout - xin).real / motional, abs(xin), level))
        return numpy.array(rows)


def crossing(xs, ys, target):
    """First x where the falling curve ys reaches target, by linear interpolation."""
    for index in range(1, len(xs)):
        if ys[index] <= target <= ys[index - 1] and ys[index] != ys[index - 1]:
            share = (ys[index - 1] - target) / (ys[index - 1] - ys[index])
            return xs[index - 1] + share * (xs[index] - xs[index - 1])
    raise ValueError(f"the curve never falls to {target:.4g}")


LINE = re.compile(r"(?m)^response (pins|output) (\d) xin = (\S+) (\S+) xout = (\S+) (\S+) gn = (\S+) (\S+)\s*$")


def read_responses(text, harmonics=3):
    """The network's pin response at the overtone and its output response at each
    harmonic, as phasors of xin, xout and gn."""
    found = {}
    for name, harmonic, *numbers in LINE.findall(text):
        values = [float(number) for number in numbers]
        found[name, int(harmonic)] = [complex(values[0], values[1]), complex(values[2], values[3]), complex(values[4], values[5])]
    wanted = {("pins", 1), *(("output", harmonic) for harmonic in range(1, harmonics + 1))}
    if set(found) != wanted:
        raise SystemExit(f"the network printed responses {sorted(found)}, not {sorted(wanted)}")
    return found["pins", 1], [found["output", harmonic] for harmonic in range(1, harmonics + 1)]


def knee_fit(currents, factors, steady):
    """KNEE and ORDER of c = 1 / (1 + (A / KNEE)^ORDER) through the half point and the
    steady point (steady is c there), and the motional current at the steady point."""
    knee = crossing(currents, factors, 0.5)
    at_steady = crossing(currents, factors, steady)
    if abs(math.log(at_steady / knee)) < 1e-3:
        raise ValueError("the steady point sits on the knee; the order is undefined")
    order = math.log(1 / steady - 1) / math.log(at_steady / knee)
    return knee, order, at_steady


def crossing_pair(passes, target):
    """Drive at which re z equals target, from the two passes nearest to it."""
    if len(passes) < 2:
        raise ValueError("fewer than two passes")
    (d1, z1), (d2, z2) = sorted(passes, key=lambda item: abs(item[1] - target))[:2]
    if d1 == d2 or z1 == z2:
        raise ValueError("two passes at one drive or one resistance")
    return d1 + (target - z1) * (d2 - d1) / (z2 - z1)


if __name__ == "__main__":
    sys.exit("fit.py is a module of benches/model.py")
