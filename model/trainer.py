# ------------------------------------------------------------------
# trainer.py  Reference of the eye-training rule, for model tests
# ------------------------------------------------------------------
# The bench takes its codes from the logic's harness only; this rule is
# kept to test the model's tables without the logic.
import numpy as np



def whole_windows(passing):
    """Passing runs that touch neither end of the code range."""
    runs = [tuple(int(x) for x in span.split(":")) for span in _spans(passing)]
    return [run for run in runs if run[0] > 0 and run[1] < len(passing) - 1]


def _spans(passing):
    text = []
    start = None
    for code, ok in enumerate(list(passing) + [False]):
        if ok and start is None:
            start = code
        elif not ok and start is not None:
            text.append(f"{start}:{code - 1}")
            start = None
    return text


def reference_strobe_code(byte_windows):
    """Centre of the whole common window with the least delay, or None.
    byte_windows: one passing array per wire."""
    common = np.logical_and.reduce([np.asarray(w) for w in byte_windows])
    runs = whole_windows(common)
    if not runs:
        return None
    low, high = runs[0]
    return (low + high) // 2


def reference_codes(table, byte):
    """Swap 0, the ladder code with the widest whole common window
    (ties to the middle code), and the strobe at that window's centre."""
    best = None
    for vref in range(32):
        windows = [table["window"][byte, wire, 0, vref] for wire in range(9)]
        common = np.logical_and.reduce(windows)
        runs = whole_windows(common)
        if not runs:
            continue
        low, high = runs[0]
        key = (high - low, -abs(vref - 16))
        if best is None or key > best[0]:
            best = (key, vref, (low + high) // 2)
    if best is None:
        return None
    return best[1], best[2]


def write_reference_codes(table_path, out_path):
    """Codes file in the harness's form from the reference rule, with
    no cycle count; for testing the model without the logic."""
    from .tables import read
    table = read(table_path)
    lines = ["# reference rule of model/trainer.py, not the logic", "result trained"]
    picks = [reference_codes(table, byte) for byte in range(2)]
    if None in picks:
        lines[1] = "result failed"
        picks = [pick or (16, 0) for pick in picks]
    for byte, (vref, strobe) in enumerate(picks):
        lines += [f"flags {byte} none", f"swap {byte} 0", f"strobe {byte} {strobe}", f"vref {byte} {vref}"]
    lines += ["cycles 0", "requests 0", "ack_cycles 0"]
    with open(out_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    import sys
    write_reference_codes(sys.argv[1], sys.argv[2])
