#!/usr/bin/env python3
# One track-hold cycle of the settle bench at each corner, drawn from the waveforms the bench writes

import argparse
import sys
from pathlib import Path

COLUMNS = ("time", "v(trk)", "i(vout)", "v(xdut.hn)", "v(xdut.cn)", "v(xdut.kd)", "v(xdut.vrep)")
CORNERS = ("typical", "slow_hot", "fast_cold")


class WaveError(Exception):
    pass


def read(path):
    """The columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path} ({error})") from None
    if not lines:
        raise WaveError(f"{path} is empty")
    names = lines[0]
    if tuple(names) != COLUMNS:
        raise WaveError(f"{path} holds {names}, not {list(COLUMNS)}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveError(f"{path} line {number} is not numbers: {' '.join(words)}") from None
        if len(values) != len(names):
            raise WaveError(f"{path} line {number} has {len(values)} values, not {len(names)}")
        rows.append(values)
    if len(rows) < 10:
        raise WaveError(f"{path} holds only {len(rows)} points")
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def window(wave, start, stop):
    keep = [index for index, t in enumerate(wave["time"]) if start <= t <= stop]
    if len(keep) < 10:
        raise WaveError(f"only {len(keep)} points between {start} and {stop} s")
    return {name: [values[index] for index in keep] for name, values in wave.items()}


def draw(kit, waves, out, step):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7.5, 7.0))
    for corner, wave in waves.items():
        time = [1e9 * (t - step) for t in wave["time"]]
        axes[0].plot(time, [-1e6 * i for i in wave["i(vout)"]], label=corner)
        axes[1].plot(time, wave["v(xdut.hn)"], label=f"hn, {corner}")
        axes[1].plot(time, wave["v(xdut.vrep)"], linestyle=":", label=f"vrep, {corner}")
        axes[2].plot(time, wave["v(xdut.cn)"], label=f"cn, {corner}")
        axes[2].plot(time, wave["v(xdut.kd)"], linestyle="--", label=f"kd, {corner}")
    axes[0].set_ylabel("iout (uA)")
    axes[1].set_ylabel("hold node (V)")
    axes[2].set_ylabel("cell node, Mk drain (V)")
    axes[2].set_xlabel("time from the input step (ns)")
    for axis in axes:
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=6, ncol=3)
    figure.suptitle(f"trackhold on {kit}: input step from 10 to 30 uA 1 ns before a 20 ns track, then a 20 ns hold", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw one track-hold cycle at each corner.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--start", type=float, default=330e-9, help="first time drawn, in s")
    parser.add_argument("--stop", type=float, default=385e-9, help="last time drawn, in s")
    parser.add_argument("--step", type=float, default=339e-9, help="time of the input step, in s")
    parser.add_argument("waves", nargs="+", help="CORNER=FILE, one for each corner")
    args = parser.parse_args(argv)
    try:
        waves = {}
        for item in args.waves:
            corner, _, path = item.partition("=")
            if corner not in CORNERS or not path:
                raise WaveError(f"{item!r} is not CORNER=FILE with a corner of {CORNERS}")
            waves[corner] = window(read(path), args.start, args.stop)
        if sorted(waves) != sorted(CORNERS):
            raise WaveError(f"corners {sorted(waves)}, all of {CORNERS} needed")
        draw(args.kit, waves, args.out, args.step)
    except WaveError as error:
        print(f"trackhold_waves error: {error}", file=sys.stderr)
        return 2
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
