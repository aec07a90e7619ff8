# ------------------------------------------------------------------------------
# plot.py    I and Q IF outputs of a conv run
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import measure  # noqa: E402


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: python3 -m atavist.plot RUN_FOLDER OUTPUT.png")
    folder, output = Path(arguments[0]), Path(arguments[1])
    try:
        data = measure.read_columns(folder / "conv.txt", 3)
    except measure.MeasureError as error:
        sys.exit(f"error: {error}")
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(data[:, 0] * 1e9, data[:, 1] * 1e3, label="I (if_ip - if_in)")
    axes.plot(data[:, 0] * 1e9, data[:, 2] * 1e3, label="Q (if_qp - if_qn)")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("differential output (mV)")
    axes.set_title("IF outputs, conv bench, typical, extracted core")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main(sys.argv[1:])
