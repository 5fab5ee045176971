"""The tests' one writer of ngspice binary raw files (one real transient plot), for the post scripts' and
the conv bench's cases."""
import numpy as np


def raw_bytes(t, cols, title="written by the tests"):
    """One binary raw plot: 'time' t, then the vectors of cols (name -> array) in their order."""
    names = ["time"] + list(cols)
    head = [f"Title: {title}", "Date: none", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(t)}", "Variables:"]
    head += [f"\t{i}\t{n}\t{'time' if i == 0 else 'voltage'}" for i, n in enumerate(names)]
    head += ["Binary:"]
    data = np.column_stack([t] + [cols[n] for n in cols]).astype("<f8")
    return ("\n".join(head) + "\n").encode() + data.tobytes()


def ac_raw_bytes(f, cols, title="written by the tests"):
    """One binary raw plot of a complex AC analysis: 'frequency' f, then the complex vectors of cols
    (name -> array) in their order, each value (and the scale) as a (re, im) pair, as ngspice writes it."""
    names = ["frequency"] + list(cols)
    head = [f"Title: {title}", "Date: none", "Plotname: AC Analysis", "Flags: complex",
            f"No. Variables: {len(names)}", f"No. Points: {len(f)}", "Variables:"]
    head += [f"\t{i}\t{n}\t{'frequency' if i == 0 else 'voltage'}" for i, n in enumerate(names)]
    head += ["Binary:"]
    z = np.column_stack([np.asarray(f, dtype=complex)] + [np.asarray(cols[n], dtype=complex) for n in cols])
    data = np.stack([z.real, z.imag], axis=-1).astype("<f8")
    return ("\n".join(head) + "\n").encode() + data.tobytes()
