"""The model's fitted column bias at its operating point, from the block runs that it needs."""

import subprocess
import sys

from raikol.model_bench import (BOLTZMANN_OVER_Q, BenchError, column_bias,
                                corner_from_environment)
from raikol.model_fit import FitError


def main():
    corner = corner_from_environment()
    ut = BOLTZMANN_OVER_Q * (corner["temp"] + 273.15)
    bias = column_bias(corner, corner["folder"] / "blocks", ut)
    figures = {
        "model_i_b_ua": bias["ib_op"] * 1e6,
        "model_v_op": bias["v_op"],
        "law_rms_pct": 100.0 * bias["pixel"]["rms"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FitError, subprocess.CalledProcessError, subprocess.TimeoutExpired,
            OSError) as error:
        print(f"model bias bench: {error}", file=sys.stderr)
        sys.exit(1)
