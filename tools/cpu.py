"""==== cpu ================================================================================================
The CPU of a sign-off run, bench by bench: each run folder's span (its first file to its last; one
ngspice thread a run, so the span is its CPU time on an unloaded machine), summed over corners and
samples. Prints one line a bench, then the faults' folders and the total.
"""
import os
import sys


def span(folder):
    times = [os.path.getmtime(os.path.join(r, f)) for r, _, fs in os.walk(folder) for f in fs]
    return (max(times) - min(times)) if times else 0.0


def main(run):
    spec = os.path.join(run, "spec")
    if not os.path.isdir(spec):
        sys.exit(f"cpu: no spec folder in {run}")
    total = 0.0
    for bench in sorted(os.listdir(spec)):
        d = os.path.join(spec, bench)
        if not os.path.isdir(d):
            continue
        runs = sorted(os.listdir(d))
        s = sum(span(os.path.join(d, r)) for r in runs)
        total += s
        print(f"{bench:10s} {len(runs):3d} runs {s / 60:7.1f} CPU-min")
    faults = os.path.join(run, "faults")
    if os.path.isdir(faults):
        for f in sorted(os.listdir(faults)):
            if not os.path.isdir(os.path.join(faults, f)):
                continue
            s = span(os.path.join(faults, f))
            total += s
            print(f"fault {f:20s} {s / 60:7.1f} min (wall of the fault's runs)")
    print(f"total {total / 60:.1f} CPU-min")


if __name__ == "__main__":
    main(sys.argv[1])
