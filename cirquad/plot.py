import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from cirquad import measure  # noqa: E402


def main(wave, png):
    data = measure.load_wrdata(wave, ["v(vo1)", "v(vo2)"])
    t = data["time"] * 1e3
    figure, (whole, zoom) = plt.subplots(2, 1, figsize=(7, 5), dpi=100)
    for axis in (whole, zoom):
        axis.plot(t, data["v(vo1)"] * 1e3, label="vo1", lw=0.8)
        axis.plot(t, data["v(vo2)"] * 1e3, label="vo2", lw=0.8)
        axis.set_ylabel("mV")
        axis.grid(True, lw=0.3)
    whole.set_title("cirquad at tt, from the enable edge (extracted core)")
    whole.legend(loc="lower right")
    zoom.set_xlim(2.9, 2.96)
    inside = (t >= 2.9) & (t <= 2.96)
    low = min(data["v(vo1)"][inside].min(), data["v(vo2)"][inside].min()) * 1e3
    high = max(data["v(vo1)"][inside].max(), data["v(vo2)"][inside].max()) * 1e3
    zoom.set_ylim(low - 10, high + 10)
    zoom.set_xlabel("time (ms)")
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py WAVE PNG")
    main(sys.argv[1], sys.argv[2])
