"""Writes the synthetic model records beside it for tests/test_plots.py (python3 make_cases.py)."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
STEP_MV = 0.7

# model error planted at a few codes, unequal and of both signs
ERRORS = {"tt": {5: 0.3, 40: -0.35}, "slow_cold": {5: -0.3, 40: 0.35}, "fast_hot": {63: 0.1}}
OFFSETS = {"tt": 0.2, "slow_cold": -0.4, "fast_hot": 0.6}
SIGMAS = {"tt": 0.3, "slow_cold": 0.15, "fast_hot": 0.6}


def trip_points(corner):
    lines = ["code,transistor_mv,model_mv,model_cal_mv"]
    for code in range(64):
        transistor = STEP_MV * (code - 32) + OFFSETS[corner]
        model = transistor + ERRORS[corner].get(code, 0.0)
        lines.append(f"{code},{transistor:.4f},{model:.4f},{model - STEP_MV / 2:.4f}")
    return "\n".join(lines) + "\n"


def residuals(corner, seed):
    draws = np.random.default_rng(seed).normal(0.0, SIGMAS[corner], 400)
    return "residual_mv\n" + "".join(f"{value:.5f}\n" for value in draws)


if __name__ == "__main__":
    for seed, corner in enumerate(ERRORS):
        (HERE / "model" / corner).mkdir(parents=True, exist_ok=True)
        (HERE / "model" / corner / "trip_points.csv").write_text(trip_points(corner))
        (HERE / "records").mkdir(exist_ok=True)
        (HERE / "records" / f"residual_{corner}.csv").write_text(residuals(corner, seed))
