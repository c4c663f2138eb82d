# ------------------------------------------------------------
# headroom.py  tail and cascode headroom table
# ------------------------------------------------------------
import argparse
import sys
from pathlib import Path

MARGIN = 0.05

# The long sinks are drawn as two series halves. The upper half alone
# reads as saturated and the lower one as triode, so the pair is judged
# as one device: both drops against the larger VDSAT.
SPLIT = {"xmi1a": "xmi1b", "xmi2a": "xmi2b"}


def read_rows(path):
    """(state, block, device, vds, vdsat) from one headroom.txt."""
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) != 6 or fields[0] != "headroom":
            continue
        rows.append((fields[1], fields[2], fields[3], float(fields[4]), float(fields[5])))
    if not rows:
        raise ValueError(f"{path}: no headroom lines")
    return rows


def merge_split(rows):
    """Rows with each split sink folded into one."""
    lower = {(state, block, device): (vds, vdsat) for state, block, device, vds, vdsat in rows}
    merged = []
    for state, block, device, vds, vdsat in rows:
        if device in SPLIT.values():
            continue
        if device in SPLIT:
            low_vds, low_vdsat = lower[(state, block, SPLIT[device])]
            merged.append((state, block, device[:-1], vds + low_vds, max(vdsat, low_vdsat)))
        else:
            merged.append((state, block, device, vds, vdsat))
    return merged


def table(rows):
    lines = [f"{'state':<10} {'block':<7} {'device':<11} {'VDS':>7} {'VDSAT':>7} {'margin':>7}"]
    for state, block, device, vds, vdsat in rows:
        flag = "" if vds - vdsat >= MARGIN else "  under 50 mV"
        lines.append(f"{state:<10} {block:<7} {device:<11} {vds:7.3f} {vdsat:7.3f} {vds - vdsat:7.3f}{flag}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="VDS against VDSAT of every tail and cascode")
    parser.add_argument("folder", help="run folder of the headroom bench")
    args = parser.parse_args(argv)

    paths = sorted(Path(args.folder).rglob("headroom.txt"))
    if not paths:
        print(f"{args.folder}: no headroom.txt", file=sys.stderr)
        return 1
    for path in paths:
        rows = merge_split(read_rows(path))
        print(f"{path.parent.name}  (VDS, VDSAT and margin in V)")
        print(table(rows))
        print()
    return 0


if __name__ == "__main__":
    sys.exit(main())
