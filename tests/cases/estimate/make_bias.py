"""Writes the bias table of the test fit into fit.json beside this script."""

import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))

from model.temtoa.estimate import bias_table  # noqa: E402
from model.temtoa.law import load_fit  # noqa: E402


def main():
    path = HERE / "fit.json"
    data = json.loads(path.read_text())
    data.pop("bias", None)
    path.write_text(json.dumps(data, indent=2) + "\n")
    fit = load_fit(path)
    table = bias_table(fit, fit.lsb_s)
    data["bias"] = {"made_by": "tests/cases/estimate/make_bias.py", "lsb_s": fit.lsb_s,
                    "amplitudes": list(table.amplitudes), "bandwidths": list(table.bandwidths),
                    "residual_s": table.residual_s}
    path.write_text(json.dumps(data, indent=2) + "\n")


if __name__ == "__main__":
    main()
