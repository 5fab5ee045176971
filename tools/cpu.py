"""==== cpu ================================================================================================
The cost of a sign-off run (or of a `signoff sim` folder), bench by bench: CPU-minutes and microseconds of
simulated transient.

CPU: each run folder's span (its first file to its last; one ngspice thread a run, so the span is its CPU
time on an unloaded machine), summed over corners and samples.

Transient: every ngspice deck of a run folder (*.sp: run.sp of a deck bench, the decks a command bench
writes) names the raw files it writes (`write NAME.raw`); each transient plot in them counts its simulated
span, last time point minus first. The raw files are read rather than the decks' stop times because a deck
may loop over its tran (tune) or stop it early (startup), so its stop time is only a bound. A run folder
with no deck, a deck that runs a tran but writes no raw file or no transient plot, and a named raw file that
is missing or cannot be read are errors: nothing is counted as zero. Each is printed, and the tool exits 1.

    python3 tools/cpu.py RUN_FOLDER [RUN_FOLDER ...]

RUN_FOLDER is signoff's --out folder (build/signoff/nova for a whole run): spec/BENCH/RUN/ for the benches,
faults/NAME/ (searched for decks at any depth) for the faults. A fault whose entry is a command (F2's model
side: make model-check) runs in a copy of the project that signoff removes afterwards, with the command's
output in faults/NAME/command.log; signoff also runs that command once on a clean copy, its output in
faults/clean-HASH.log. make model-check ends its output with this tool's table of its own run folder, so
for such a fault (no deck at any depth) and for each clean-*.log the CPU-minutes and transient are read
from the last `total` line of the table in its log; a log with no such line is an error. A fault whose
run (run.log.cmd) is `signoff run --only` of layout checks alone (F3: lvs) simulates nothing: 0 us,
said so in its line. Prints one line a bench, then the faults and the folder's total.
"""
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from meas.errors import RawError      # noqa: E402
from meas.raw import read_raw_all     # noqa: E402

WRITE = re.compile(r"^\s*write\s+(\S+\.raw)\b", re.M | re.I)
TRAN = re.compile(r"^\s*\.?tran\s", re.M | re.I)


class CpuError(Exception):
    """A run folder whose transient cannot be counted."""


def span(folder):
    times = [os.path.getmtime(os.path.join(r, f)) for r, _, fs in os.walk(folder) for f in fs]
    return (max(times) - min(times)) if times else 0.0


def decks(folder):
    """The ngspice decks (*.sp) directly in a run folder, sorted."""
    return sorted(os.path.join(folder, f) for f in os.listdir(folder)
                  if f.endswith(".sp") and os.path.isfile(os.path.join(folder, f)))


def transient_s(folder):
    """Seconds of simulated transient in one run folder: the spans of the transient plots in the raw files
    that its decks write. Raises CpuError when the folder holds no deck, when a deck with a tran names no
    raw file or its raw files hold no transient plot, or when a named raw file is missing or unreadable."""
    sps = decks(folder)
    if not sps:
        raise CpuError(f"{folder}: no deck (*.sp)")
    total = 0.0
    seen = set()
    for sp in sps:
        with open(sp, errors="replace") as fh:
            text = fh.read()
        raws = [os.path.join(folder, w) for w in dict.fromkeys(WRITE.findall(text))]
        has_tran = TRAN.search(text) is not None
        if has_tran and not raws:
            raise CpuError(f"{sp}: runs a tran but writes no raw file")
        tran_plots = 0
        for raw in raws:
            if not os.path.isfile(raw):
                raise CpuError(f"{sp}: its raw file {os.path.basename(raw)} is missing")
            try:
                plots = read_raw_all(raw)
            except RawError as exc:
                raise CpuError(f"{sp}: {exc}") from None
            for p in plots:
                if p.plotname.lower().startswith("transient"):
                    tran_plots += 1
                    if raw not in seen:
                        total += float(p.scale[-1] - p.scale[0])
            seen.add(raw)
        if has_tran and tran_plots == 0:
            raise CpuError(f"{sp}: runs a tran but its raw files hold no transient plot")
    return total


TOTAL = re.compile(r"^  total\s+(\S+)\s+(\S+)(.*)$", re.M)


def nested_total(log):
    """(CPU-minutes, tran us) from the last `total` line of this tool's table inside a log (a command that
    ran the tool on its own run folder); CpuError when the log is missing, holds no such line, or the
    table it printed was incomplete."""
    try:
        with open(log, errors="replace") as fh:
            text = fh.read()
    except OSError:
        raise CpuError(f"{log}: missing") from None
    found = TOTAL.findall(text)
    if not found:
        raise CpuError(f"{log}: no table of tools/cpu.py in it")
    cpu, us, rest = found[-1]
    if rest.strip():
        raise CpuError(f"{log}: its table's transient is incomplete")
    try:
        return float(cpu), float(us)
    except ValueError:
        raise CpuError(f"{log}: unparsed total line") from None


ONLY = re.compile(r"--only\s+=?(\S+)")
NO_SIM = {"lvs", "drc", "pex", "lef", "lock", "abutment", "original"}


def layout_only(fault):
    """The checks of a fault's `signoff run --only ...` (its run.log.cmd) when every one is a layout or
    lock check, which simulates nothing (F3: lvs); else None."""
    try:
        with open(os.path.join(fault, "run.log.cmd"), errors="replace") as fh:
            m = ONLY.search(fh.read())
    except OSError:
        return None
    if not m:
        return None
    checks = [c for c in m.group(1).split(",") if c]
    return ",".join(checks) if checks and all(c in NO_SIM for c in checks) else None


def report(run, out=sys.stdout):
    """Print the table of one run folder; returns the list of errors (empty: every figure counted)."""
    spec = os.path.join(run, "spec")
    if not os.path.isdir(spec):
        return [f"{run}: no spec folder"]
    errors = []
    total_cpu = total_us = 0.0
    print(f"{run}", file=out)
    print(f"  {'bench':28s} {'runs':>4s} {'CPU-min':>8s} {'tran us':>8s}", file=out)

    def count(folders):
        us = 0.0
        for f in folders:
            try:
                us += 1e6 * transient_s(f)
            except CpuError as exc:
                errors.append(str(exc))
                return None
        return us

    for bench in sorted(os.listdir(spec)):
        d = os.path.join(spec, bench)
        if not os.path.isdir(d):
            continue
        runs = [os.path.join(d, r) for r in sorted(os.listdir(d)) if os.path.isdir(os.path.join(d, r))]
        cpu = sum(span(r) for r in runs)
        us = count(runs)
        total_cpu += cpu
        total_us += us or 0.0
        print(f"  {bench:28s} {len(runs):4d} {cpu / 60:8.1f} {_us(us)}", file=out)
    faults = os.path.join(run, "faults")
    if os.path.isdir(faults):
        for name in sorted(os.listdir(faults)):
            f = os.path.join(faults, name)
            if os.path.isfile(f) and name.startswith("clean-") and name.endswith(".log"):
                try:
                    cpu_min, us = nested_total(f)
                except CpuError as exc:
                    errors.append(str(exc))
                    cpu_min, us = 0.0, None
                total_cpu += 60 * cpu_min
                total_us += us or 0.0
                print(f"  {'fault ' + name:28s} {'':4s} {cpu_min:8.1f} {_us(us)}  (a command on a clean copy, "
                      "from its log)", file=out)
                continue
            if not os.path.isdir(f):
                continue
            folders = sorted({os.path.dirname(os.path.join(r, x)) for r, _, xs in os.walk(f)
                              for x in xs if x.endswith(".sp")})
            if folders:
                cpu, us, how = span(f), count(folders), "(wall of its runs)"
            elif only := layout_only(f):
                cpu, us, how = span(f), 0.0, f"(no simulation: signoff run --only {only})"
            else:
                log = os.path.join(f, "command.log")
                try:
                    cpu_min, us = nested_total(log)
                    cpu, how = 60 * cpu_min, "(a command in a removed copy, from its log)"
                except CpuError as exc:
                    errors.append(f"{f}: no deck (*.sp) at any depth, and {exc}")
                    cpu, us, how = span(f), None, "(wall of its runs)"
            total_cpu += cpu
            total_us += us or 0.0
            print(f"  {'fault ' + name:28s} {len(folders):4d} {cpu / 60:8.1f} {_us(us)}  {how}", file=out)
    print(f"  {'total':28s} {'':4s} {total_cpu / 60:8.1f} {total_us:8.2f}"
          + ("  (transient incomplete: errors below)" if errors else ""), file=out)
    return errors


def _us(us):
    return f"{'error':>8s}" if us is None else f"{us:8.2f}"


def main(argv):
    if not argv:
        sys.exit("usage: python3 tools/cpu.py RUN_FOLDER [RUN_FOLDER ...]")
    errors = []
    for run in argv:
        errors += report(run)
    for e in errors:
        print(f"cpu: error: {e}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
