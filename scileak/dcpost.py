import os
import sys

from .measure import MeasureError, read_wrdata, run_counts, sample_codes, sinc2_mean, mean_error_pct

CYCLES = 192
WINDOW = 128
PERIOD = 976.5625e-9


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        expected = float(os.environ["SIGNOFF_XIN_FS"])
    except (KeyError, ValueError) as error:
        print(f"dcpost: missing or unreadable setting {error}", file=sys.stderr)
        return 2
    try:
        time, (clock, bit0, bit1) = read_wrdata(os.path.join(folder, "dout.txt"), 3)
        codes = sample_codes(time, clock, (bit0, bit1), vdd)
        # a run that stopped early would be scored on the wrong cycles
        if len(codes) != CYCLES:
            raise MeasureError(f"{len(codes)} codes, the run has {CYCLES} cycles")
        mean = sinc2_mean(codes[-WINDOW:])
        # the run's cost in clock periods, supply ramp included, from ngspice's own counts
        with open(os.path.join(folder, "run.log")) as log:
            cost = run_counts(log.read(), time[-1] / PERIOD)
    except OSError as error:
        print(f"dcpost: cannot read the run's log: {error.strerror}", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"dcpost: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(folder, "codes.txt"), "w") as out:
        out.write(f"# xin_fs = {expected}\n")
        out.write(" ".join(map(str, codes)) + "\n")
    print(f"mean_fs = {mean:.6f}")
    print(f"mean_error_pct = {mean_error_pct(mean, expected):.4f}")
    print(f"points_per_cycle = {cost['points']:.1f}")
    print(f"iterations_per_cycle = {cost['iterations']:.1f}")
    print(f"rejected_pct = {cost['rejected_pct']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
