"""Linearity of converters drawn from the Vernier's stage mismatch.

Each converter gets four independent 31-stage chains: arbiter 32 + k trips at k tu plus the
walk of k stage errors of the reference slow and input fast chains, arbiter 32 - k at -k tu
plus the walk of the other pair, and every arbiter adds its own time offset. The code is the
count of set bits, so the transitions are the sorted thresholds. INL and DNL come from an
endpoint fit of the transitions.
"""

import argparse
import sys

import numpy as np

STAGES = 31
ARBITERS = 2 * STAGES + 1
INL_LIMIT = 0.75
DNL_LIMIT = 0.5
SEED = 20261223


def thresholds(stage_errors_low, stage_errors_high, arbiter_offsets):
    """Thresholds of the 63 arbiters in LSB, from the stage errors of the two chain pairs and the
    arbiter offsets, all in LSB. Rows are converters."""
    low = np.atleast_2d(np.asarray(stage_errors_low, dtype=float))
    high = np.atleast_2d(np.asarray(stage_errors_high, dtype=float))
    offsets = np.atleast_2d(np.asarray(arbiter_offsets, dtype=float))
    if low.shape[1] != STAGES or high.shape[1] != STAGES or offsets.shape[1] != ARBITERS:
        raise ValueError(f"need {STAGES} stage errors a chain pair and {ARBITERS} arbiter offsets")
    if not (low.shape[0] == high.shape[0] == offsets.shape[0]):
        raise ValueError("every converter needs both chain pairs and its arbiter offsets")
    k = np.arange(1, STAGES + 1)
    below = -(k + np.cumsum(low, axis=1))[:, ::-1]
    above = k + np.cumsum(high, axis=1)
    middle = np.zeros((low.shape[0], 1))
    return np.hstack([below, middle, above]) + offsets


def linearity(levels):
    """Worst INL and DNL in LSB after an endpoint fit of each row of thresholds."""
    levels = np.sort(np.atleast_2d(np.asarray(levels, dtype=float)), axis=1)
    if levels.shape[1] < 3 or not np.all(np.isfinite(levels)):
        raise ValueError("need at least three finite thresholds a converter")
    step = (levels[:, -1] - levels[:, 0]) / (levels.shape[1] - 1)
    if not np.all(step > 0):
        raise ValueError("the end thresholds must differ")
    ideal = levels[:, :1] + step[:, None] * np.arange(levels.shape[1])
    inl = (levels - ideal) / step[:, None]
    dnl = np.diff(levels, axis=1) / step[:, None] - 1
    return np.max(np.abs(inl), axis=1), np.max(np.abs(dnl), axis=1)


def draw(stage_sigma, step, arbiter_sigma, count, seed=SEED):
    """Worst INL and DNL of count converters; sigmas and the Vernier step in the same unit."""
    if not (step > 0 and stage_sigma >= 0 and arbiter_sigma >= 0 and count >= 1):
        raise ValueError("need a positive step, sigmas of zero or more and at least one converter")
    rng = np.random.default_rng(seed)
    low = rng.normal(0, stage_sigma / step, (count, STAGES))
    high = rng.normal(0, stage_sigma / step, (count, STAGES))
    offsets = rng.normal(0, arbiter_sigma / step, (count, ARBITERS))
    return linearity(thresholds(low, high, offsets))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--stage-ps", type=float, required=True, help="sigma of a stage's step")
    parser.add_argument("--step-ps", type=float, required=True, help="mean Vernier step tu")
    parser.add_argument("--arbiter-ps", type=float, default=1.17, help="sigma of an arbiter's time offset")
    parser.add_argument("--count", type=int, default=10000)
    parser.add_argument("--share", type=float, default=0.98, help="share that must hold both limits")
    args = parser.parse_args(argv)
    inl, dnl = draw(args.stage_ps, args.step_ps, args.arbiter_ps, args.count)
    both = np.mean((inl <= INL_LIMIT) & (dnl <= DNL_LIMIT))
    print(f"{args.count} converters, stage {args.stage_ps:g} ps, step {args.step_ps:g} ps, arbiter {args.arbiter_ps:g} ps")
    print(f"worst INL median {np.median(inl):.3f} LSB, {np.mean(inl > INL_LIMIT):.1%} above {INL_LIMIT} LSB")
    print(f"worst DNL median {np.median(dnl):.3f} LSB, {np.mean(dnl > DNL_LIMIT):.1%} above {DNL_LIMIT} LSB")
    print(f"holding both: {both:.1%} (at least {args.share:.0%} wanted)")
    return 0 if both >= args.share else 1


if __name__ == "__main__":
    sys.exit(main())
