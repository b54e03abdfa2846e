"""Statistical eye of the PAM4 link at the slicer inputs, from pulse responses per unit of symbol level.

A sample of symbol n at instant t is

    v = T(sum_k h_t[k] a[n - k]) + sum_k g_t[k] b[n - k] + offset + noise,

with h the victim's cursors, T the CTLE's large-signal transfer, g the aggressors' cursors and a, b independent,
equally likely levels. The victim's cursors other than the main one are convolved into one distribution, the
aggressors enter as their peak sum, the noise and the coupling network's wander as one Gaussian, and the sampling
instant is averaged over a Gaussian jitter. Every voltage is in mV.
"""

from dataclasses import dataclass

import numpy as np
from scipy.special import ndtr

LEVELS = (-3, -1, 1, 3)
SYMBOL_RMS = np.sqrt(5.0)
TARGET = 1e-12
RESOLUTION = 0.05
# Gaussian tails past 8.5 sigma carry under 1e-17, far below any contour that is drawn
REACH = 8.5
JITTER_SPAN = 7.0


class StatisticalEyeError(ValueError):
    pass


@dataclass(frozen=True)
class Transfer:
    """y = T(x): the actual output against the linearly predicted one, both in mV, clamped beyond the ends."""

    x: np.ndarray
    y: np.ndarray

    def __post_init__(self):
        x, y = np.asarray(self.x, dtype=float), np.asarray(self.y, dtype=float)
        if x.ndim != 1 or x.shape != y.shape or x.size < 2:
            raise StatisticalEyeError("a transfer needs equal flat arrays of two points or more")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise StatisticalEyeError("the transfer holds a value that is not finite")
        if np.any(np.diff(x) <= 0):
            raise StatisticalEyeError("the transfer's linear axis does not rise strictly")
        if np.any(np.diff(y) < 0):
            raise StatisticalEyeError("the transfer falls somewhere, so its levels would cross")
        object.__setattr__(self, "x", x)
        object.__setattr__(self, "y", y)

    def __call__(self, value):
        return np.interp(value, self.x, self.y)

    @classmethod
    def linear(cls, span=1e4):
        return cls(np.array([-span, span]), np.array([-span, span]))


@dataclass(frozen=True)
class Link:
    """Pulse responses of one boost code in mV per unit level, sampled uniformly from the far end's symbol edge."""

    victim: np.ndarray
    aggressors: tuple
    samples_per_ui: int
    transfer: Transfer
    offset: float = 0.0
    pre: int = 4
    post: int = 43

    def __post_init__(self):
        victim = np.asarray(self.victim, dtype=float)
        aggressors = tuple(np.asarray(pulse, dtype=float) for pulse in self.aggressors)
        if victim.ndim != 1 or not np.all(np.isfinite(victim)):
            raise StatisticalEyeError("the victim's pulse response is garbled")
        if any(pulse.shape != victim.shape or not np.all(np.isfinite(pulse)) for pulse in aggressors):
            raise StatisticalEyeError("an aggressor's pulse response is garbled or differs in length from the victim's")
        if int(self.samples_per_ui) != self.samples_per_ui or self.samples_per_ui < 1:
            raise StatisticalEyeError("samples per UI must be a whole number")
        if victim.size < (self.pre + self.post + 1) * self.samples_per_ui:
            raise StatisticalEyeError("the pulse response is shorter than its cursors")
        if not np.isfinite(self.offset):
            raise StatisticalEyeError("the offset is not finite")
        if victim.max() <= -victim.min():
            raise StatisticalEyeError("the victim's pulse peaks below zero: it is inverted")
        object.__setattr__(self, "victim", victim)
        object.__setattr__(self, "aggressors", aggressors)

    def cursors(self, pulse, instant):
        """pulse[instant + k UI] for k = -pre .. post, zero before the pulse's first sample and past its last."""
        indices = instant + self.samples_per_ui * np.arange(-self.pre, self.post + 1)
        inside = (indices >= 0) & (indices < pulse.size)
        return np.where(inside, pulse[np.clip(indices, 0, pulse.size - 1)], 0.0)

    def crosstalk(self, instant):
        """Peak sum of the aggressors' cursors at full level."""
        return sum(max(LEVELS) * np.abs(self.cursors(pulse, instant)).sum() for pulse in self.aggressors)


@dataclass(frozen=True)
class Slice:
    """The 1e-12 contour at one instant: for each sub-eye, from the lowest up, its top and bottom edges."""

    instant: int
    tops: tuple
    bottoms: tuple

    @property
    def heights(self):
        return tuple(top - bottom for top, bottom in zip(self.tops, self.bottoms))

    @property
    def height(self):
        return min(self.heights)

    @property
    def thresholds(self):
        return tuple((top + bottom) / 2 for top, bottom in zip(self.tops, self.bottoms))


def isi_distribution(cursors, resolution=RESOLUTION):
    """(values, probabilities) of sum_k cursors[k] a[k] on a grid of `resolution`, a equally likely levels.

    Each shifted copy is split between the two grid points around it, which keeps the mean of every cursor exact
    however small it is.
    """
    cursors = np.asarray(cursors, dtype=float)
    if not np.all(np.isfinite(cursors)) or resolution <= 0:
        raise StatisticalEyeError("the cursors or the resolution are garbled")
    half = int(np.ceil(max(LEVELS) * np.abs(cursors).sum() / resolution)) + 2
    probability = np.zeros(2 * half + 1)
    probability[half] = 1.0
    for cursor in cursors[cursors != 0]:
        spread = np.zeros_like(probability)
        for level in LEVELS:
            shift = cursor * level / resolution
            whole = int(np.floor(shift))
            part = shift - whole
            for move, share in ((whole, 1 - part), (whole + 1, part)):
                if move >= 0:
                    spread[move:] += share / len(LEVELS) * probability[:probability.size - move]
                else:
                    spread[:move] += share / len(LEVELS) * probability[-move:]
        probability = spread
    values = resolution * np.arange(-half, half + 1)
    kept = probability > 0
    return values[kept], probability[kept]


def gridded(values, probabilities, resolution):
    """Points moved onto a grid of `resolution`, each split between its two neighbours so that its mean stays."""
    base = np.floor(values.min() / resolution)
    position = values / resolution - base
    whole = np.floor(position).astype(int)
    part = position - whole
    size = whole.max() + 2
    chances = (np.bincount(whole, (1 - part) * probabilities, size) +
               np.bincount(whole + 1, part * probabilities, size))
    kept = chances > 0
    return resolution * (base + np.arange(size))[kept], chances[kept]


def jitter_weights(sigma, step):
    """Offsets in samples and their Gaussian weights, out to 7 sigma."""
    if sigma < 0 or step <= 0:
        raise StatisticalEyeError("jitter and time step must not be negative")
    if sigma == 0:
        return np.array([0]), np.array([1.0])
    reach = int(np.ceil(JITTER_SPAN * sigma / step))
    offsets = np.arange(-reach, reach + 1)
    weights = np.exp(-0.5 * (offsets * step / sigma) ** 2)
    return offsets, weights / weights.sum()


def below(values, probabilities, threshold, sigma):
    """Probability that a sample drawn from the points plus Gaussian noise of sigma falls below threshold."""
    if sigma == 0:
        return probabilities[values < threshold].sum()
    return float((probabilities * ndtr((threshold - values) / sigma)).sum())


def lower_edge(values, probabilities, sigma, target=TARGET, tolerance=1e-3):
    """The highest threshold below which the points (values rising) plus noise fall with probability `target` at most."""
    lowest = values[0]
    reach = REACH * sigma

    def chance(threshold):
        count = np.searchsorted(values, threshold + reach, side="right")
        return below(values[:count], probabilities[:count], threshold, sigma)

    gap = max(sigma, tolerance)
    while chance(lowest + gap) <= target:
        gap *= 2
        if gap > 1e7:
            raise StatisticalEyeError("the probabilities do not add up to the target")
    high = lowest + gap
    low = lowest - reach - tolerance
    count = np.searchsorted(values, high + reach, side="right")
    values, probabilities = values[:count], probabilities[:count]
    while high - low > tolerance:
        middle = (low + high) / 2
        if below(values, probabilities, middle, sigma) <= target:
            low = middle
        else:
            high = middle
    return low


def upper_edge(values, probabilities, sigma, target=TARGET, tolerance=1e-3):
    """The lowest threshold above which the points plus noise rise with probability `target` at most."""
    return -lower_edge(-values[::-1], probabilities[::-1], sigma, target, tolerance)


class Eye:
    """The statistical eye of one link, evaluated instant by instant with any noise."""

    def __init__(self, link, jitter=0.0, step=None, target=TARGET, resolution=RESOLUTION):
        """jitter is rms in the units of step, the time between the pulse's samples."""
        if not (np.isfinite(jitter) and jitter >= 0):
            raise StatisticalEyeError("the jitter must be finite and not negative")
        if jitter > 0 and (step is None or step <= 0):
            raise StatisticalEyeError("jitter needs the time between samples")
        if not 0 < target < 0.5:
            raise StatisticalEyeError("the target probability must lie between 0 and 0.5")
        self.link = link
        self.offsets, self.weights = jitter_weights(jitter, step or 1.0)
        self.target = target
        self.resolution = resolution
        self.distributions = {}
        self.last = None

    def distribution(self, instant):
        """(main cursor, isi values, isi probabilities) at one sample, kept for the neighbouring instants."""
        if instant not in self.distributions:
            cursors = self.link.cursors(self.link.victim, instant)
            others = np.delete(cursors, self.link.pre)
            self.distributions[instant] = (cursors[self.link.pre], *isi_distribution(others, self.resolution))
        return self.distributions[instant]

    def points(self, instant):
        """For each level, the distribution of T(level h0 + isi) over the jittered instants, on a rising grid."""
        if self.last is None or self.last[0] != instant:
            found = {}
            for level in LEVELS:
                values, probabilities = [], []
                for offset, weight in zip(self.offsets, self.weights):
                    main, isi, chances = self.distribution(instant + int(offset))
                    values.append(self.link.transfer(level * main + isi))
                    probabilities.append(weight * chances)
                found[level] = gridded(np.concatenate(values), np.concatenate(probabilities), self.resolution)
            self.last = (instant, found)
        return self.last[1]

    def at(self, instant, noise, wander=0.0):
        """The contour of every sub-eye at one sample of the pulse responses; noise and wander in mV rms."""
        if not all(np.isfinite(value) and value >= 0 for value in (noise, wander)):
            raise StatisticalEyeError("noise and wander must be finite and not negative")
        sigma = float(np.hypot(noise, wander))
        instant = int(instant)
        found = self.points(instant)
        crosstalk = self.link.crosstalk(instant)
        tops, bottoms = [], []
        for lower, upper in zip(LEVELS[:-1], LEVELS[1:]):
            tops.append(lower_edge(*found[upper], sigma, self.target) - crosstalk + self.link.offset)
            bottoms.append(upper_edge(*found[lower], sigma, self.target) + crosstalk + self.link.offset)
        return Slice(instant, tuple(tops), tuple(bottoms))


@dataclass(frozen=True)
class Opening:
    """The common instant's contour and the span around it over which every sub-eye stays open."""

    common: Slice
    scan: tuple
    left: int
    right: int

    @property
    def height(self):
        return self.common.height

    def open_across(self, before, after):
        """Whether every sub-eye is open from `before` samples ahead of the common instant to `after` past it."""
        return self.left <= self.common.instant - before and self.right >= self.common.instant + after


def openings(eye, instants, noises, wander=0.0):
    """For each noise, the instant of largest smallest sub-eye among `instants` (rising) and its open span.

    The span is counted in the scanned instants on each side of the common one while every sub-eye is open, and a
    span that reaches the end of the scan is cut there.
    """
    instants = [int(instant) for instant in instants]
    if len(instants) < 1 or np.any(np.diff(instants) <= 0):
        raise StatisticalEyeError("the instants must rise")
    scans = list(zip(*[[eye.at(instant, noise, wander) for noise in noises] for instant in instants]))
    found = []
    for scan in scans:
        heights = np.array([part.height for part in scan])
        best = int(np.argmax(heights))
        left = right = best
        if heights[best] > 0:
            while left > 0 and heights[left - 1] > 0:
                left -= 1
            while right < len(scan) - 1 and heights[right + 1] > 0:
                right += 1
        found.append(Opening(scan[best], tuple(scan), instants[left], instants[right]))
    return found


def wander(dc_level, ui, time_constant, first, symbol_rms=SYMBOL_RMS):
    """rms of the coupling network's tail from cursor `first` on, for a path whose cursors sum to dc_level.

    A pulse of area dc_level ui through a high-pass of time constant tau leaves the cursors
    h[k] = -dc_level (ui / tau) exp(-k ui / tau), whose squares sum geometrically from k = first.
    """
    if not (np.isfinite(dc_level) and ui > 0 and time_constant > 0 and first >= 0):
        raise StatisticalEyeError("the wander needs a finite level and positive times")
    ratio = np.exp(-ui / time_constant)
    return float(symbol_rms * abs(dc_level) * ui / time_constant * ratio ** first / np.sqrt(1 - ratio ** 2))


def pattern_samples(link, victim, aggressors, instant):
    """Sample of every symbol of the exact levels sent, by superposition through the large-signal transfer.

    The levels of the victim and of each aggressor are those sent from the same first edge, with 0 before it;
    instant is in samples of the pulse responses after a symbol's edge, and may fall between them.
    """
    victim = np.asarray(victim, dtype=float)
    aggressors = [np.asarray(levels, dtype=float) for levels in aggressors]
    if len(aggressors) != len(link.aggressors):
        raise StatisticalEyeError(f"{len(aggressors)} aggressor patterns for {len(link.aggressors)} aggressors")
    for levels in (victim, *aggressors):
        if levels.ndim != 1 or levels.size != victim.size or not np.all(np.isin(levels, (0, *LEVELS))):
            raise StatisticalEyeError("every pattern must hold as many levels as the victim's, each 0, +-1 or +-3")
    if not np.isfinite(instant) or instant < 0:
        raise StatisticalEyeError("the instant must be a finite time after the edge")

    # symbol n is sampled (n - m) UI + instant after symbol m was launched
    symbols = np.arange(victim.size)
    after = instant + link.samples_per_ui * (symbols[:, None] - symbols[None, :])
    grid = np.arange(link.victim.size)

    def superpose(pulse, levels):
        return np.interp(after, grid, pulse, left=0.0, right=0.0) @ levels

    total = link.transfer(superpose(link.victim, victim))
    for pulse, levels in zip(link.aggressors, aggressors):
        total = total + superpose(pulse, levels)
    return total + link.offset


def pattern_eye(link, victim, aggressors, instant, first=0, count=None):
    """Sub-eyes (lowest first) of the superposed samples of `count` symbols from `first` on."""
    last = None if count is None else first + count
    samples = pattern_samples(link, victim, aggressors, instant)[first:last]
    levels = np.asarray(victim)[first:last]
    edges = []
    for lower, upper in zip(LEVELS[:-1], LEVELS[1:]):
        above, under = samples[levels >= upper], samples[levels <= lower]
        if not above.size or not under.size:
            raise StatisticalEyeError(f"no symbol on one side of the sub-eye between {lower} and {upper}")
        edges.append((above.min(), under.max()))
    return Slice(int(round(instant)), tuple(top for top, _ in edges), tuple(bottom for _, bottom in edges))
