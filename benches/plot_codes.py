"""Code against input from a converter run folder's codes.csv, as a PNG."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                      # noqa: E402
import numpy as np                                   # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import adc_measure as measure                        # noqa: E402


def main(folder, output, label):
    path = Path(folder) / "codes.csv"
    if not path.is_file():
        print(f"{path} is missing: run the converter bench first")
        return 1
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    x, code = data[:, 1], data[:, 2]
    line = np.linspace(-1, 1, 3)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True, height_ratios=[2, 1])
    top.plot(line, measure.ideal_code(line), color="0.6", label="ideal")
    top.plot(x, code, "o", label="transistors")
    top.set_ylabel("code")
    top.legend()
    top.set_title(label)
    bottom.plot(x, code - measure.ideal_code(x), "o")
    bottom.axhline(0, color="0.6")
    bottom.set_xlabel("differential input at the sampling instant (V)")
    bottom.set_ylabel("code - ideal (LSB)")
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: plot_codes.py RUN_FOLDER OUTPUT.png LABEL")
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
