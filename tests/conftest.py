import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

CASES = Path(__file__).parent / "cases"


def write_raw(path, time, vectors, complex_data=False):
    """A binary ngspice raw file with a time scale and the given voltages."""
    names = ["time", *vectors]
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: " + ("complex" if complex_data else "real"),
             f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    lines.append("Binary:")
    columns = [np.asarray(time, dtype=complex if complex_data else float)] + [np.asarray(v) for v in vectors.values()]
    data = np.column_stack(columns)
    if complex_data:
        data = np.stack([data.real, data.imag], axis=2).reshape(len(time), -1)
    Path(path).write_bytes(("\n".join(lines) + "\n").encode() + data.astype("<f8").tobytes())
