"""Model bench: block simulations at the corner and sample, then the real-number model over every code."""

import os
import sys
import time
from pathlib import Path

import characterise
import column_model
import measure


def figures(parameters, linearity):
    unit = parameters["C_BIT0"]
    bank = sum(parameters[f"C_BIT{bit}"] for bit in range(8)) + parameters["C_DUMMY"]
    result = dict(linearity)
    result |= {
        "vos_a_mv": 1e3 * parameters["VOS_A"],
        "vos_b_mv": 1e3 * parameters["VOS_B"],
        "kr": parameters["KR"],
        "k": bank / parameters["C_TOP"],
        "c_top_ff": parameters["C_TOP"],
    }
    result |= {f"ratio_b{bit}": parameters[f"C_BIT{bit}"] / unit for bit in range(7, 0, -1)}
    result["ratio_bd"] = parameters["C_DUMMY"] / unit
    return result


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist = os.environ["SIGNOFF_NETLIST"]

    start = time.monotonic()
    parameters = characterise.run(folder, os.environ["SIGNOFF_HEADER"], netlist, vdd)
    seconds = time.monotonic() - start
    _, linearity = column_model.solve(folder, parameters)

    for name, value in figures(parameters, linearity).items():
        print(f"{name} = {value:.6g}")
    print(f"characterise_s = {seconds:.1f}")
    sample = os.environ.get("SIGNOFF_SEED") or "none"
    print(f"model: real-number model with noise off, parameters from the {characterise.core_view(netlist)} "
          f"at corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}, mismatch sample {sample}")


if __name__ == "__main__":
    try:
        main()
    except (characterise.CharacteriseError, column_model.ModelError, measure.MeasureError, KeyError) as failure:
        sys.exit(f"model: {failure}")
