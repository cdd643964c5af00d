"""Plots for the datasheet and the README, from the tables that the benches write."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from halfrail import waves  # noqa: E402


def loop(table_path, image_path):
    table = waves.read_table(table_path)
    time = 1e6 * waves.column(table, "time")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(time, waves.column(table, "v(vout)"), linewidth=0.8)
    top.axhspan(1.176, 1.224, color="tab:green", alpha=0.12, label="1.200 V +-2%")
    top.set_ylabel("vout (V)")
    top.legend(loc="lower right", fontsize=8)
    bottom.plot(time, waves.column(table, "v(xdut.pass)"), linewidth=0.6, label="pass")
    bottom.plot(time, waves.column(table, "v(xdut.gck)"), linewidth=0.6, label="gck")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper right", fontsize=8, ncol=2)
    top.set_title("halfrail loop, tt, 3.3 V, 1 mA, code 8 (extracted core, schematic power stage)", fontsize=9)
    figure.tight_layout()
    figure.savefig(image_path, dpi=110)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["loop"])
    parser.add_argument("table")
    parser.add_argument("image")
    args = parser.parse_args(argv)
    try:
        loop(args.table, args.image)
    except waves.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
