#!/usr/bin/env python3
"""Trim solver against the transistors"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bazvi import measure  # noqa: E402
from bazvi.bench import TRIM_TEMP, TRIM_VDD, Part, SimulationError, report, say  # noqa: E402
from bazvi.trim import GT_RANGE, SPAN_TARGET, Z_RANGE, TrimRefused  # noqa: E402

FULL_SCALE = 100e-6

# Figures printed for each code read, in this order
CODE_FIGURES = ("span_ua", "mid_ua", "fs_pct", "zs_ua")


def neighbours(code, allowed):
    """The code and its two neighbours, inside the trim range."""
    return [one for one in (code - 1, code, code + 1) if one in allowed]


def code_name(gt, zt):
    """Figure prefix of a code, such as g14_z0 or g14_zm1 for ZT = -1."""
    return f"g{gt}_z{'m' if zt < 0 else ''}{abs(zt)}"


def code_figures(low, middle, high):
    """Span, midpoint, full-scale and zero-scale errors from IOUT at 1.0, 1.5 and 2.0 V."""
    return {"span_ua": (high - low) * 1e6, "mid_ua": (low + high) / 2 * 1e6,
            "fs_pct": measure.full_scale_error(low, high, FULL_SCALE) * 100, "zs_ua": abs(middle) * 1e6}


def pick_best(grid, solver_gt, solver_zt):
    """The codes nearest the solver's own target over a grid of readings, as (gt, zt).

    grid maps (gt, zt) to figures with span_ua and mid_ua. GT is picked first, by the span at the
    solver's ZT nearest SPAN_TARGET; ZT is then picked at that GT, by the midpoint nearest zero.
    This is the solver's own order, gain before zero. An exact tie keeps the solver's code, since it is
    then as near as any other.
    """
    def reading(gt, zt):
        if (gt, zt) not in grid:
            raise ValueError(f"no reading at GT = {gt}, ZT = {zt}")
        return grid[(gt, zt)]

    # Pick the gain code by span
    target = SPAN_TARGET * 1e6
    gains = neighbours(solver_gt, GT_RANGE)
    best_gt = min(gains, key=lambda gt: (abs(reading(gt, solver_zt)["span_ua"] - target), gt != solver_gt))

    # Pick the zero code by midpoint
    zeros = neighbours(solver_zt, Z_RANGE)
    best_zt = min(zeros, key=lambda zt: (abs(reading(best_gt, zt)["mid_ua"]), zt != solver_zt))
    return best_gt, best_zt


def main(arguments):
    if arguments:
        say("usage: solver_check.py")
        return 2
    try:
        part = Part()
        say(f"solvercheck: trimming at {TRIM_TEMP} C and {TRIM_VDD} V, then reading the neighbouring codes there")
        gt, zt = part.trim()

        # Read the codes around the trim
        grid = {}
        for one_gt in neighbours(gt, GT_RANGE):
            for one_zt in neighbours(zt, Z_RANGE):
                name = code_name(one_gt, one_zt)
                levels = part.levels(one_gt, one_zt, temp=TRIM_TEMP, vdd=TRIM_VDD, name=f"levels_{name}")
                grid[(one_gt, one_zt)] = code_figures(*levels)
                report(**{f"{name}_{key}": grid[(one_gt, one_zt)][key] for key in CODE_FIGURES})

        # Compare the solver's codes with the best ones
        best_gt, best_zt = pick_best(grid, gt, zt)
        solver, best = grid[(gt, zt)], grid[(best_gt, best_zt)]
        report(solver_gt=gt, solver_zt=zt, best_gt=best_gt, best_zt=best_zt,
               solver_is_best=int((gt, zt) == (best_gt, best_zt)),
               solver_fs_error_pct=solver["fs_pct"], solver_zs_error_ua=solver["zs_ua"],
               best_fs_error_pct=best["fs_pct"], best_zs_error_ua=best["zs_ua"])
    except (SimulationError, TrimRefused, measure.MeasureError, ValueError) as error:
        say(f"solvercheck failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
