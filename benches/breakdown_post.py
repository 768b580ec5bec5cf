# ==============================================================================
# breakdown_post.py  Share of each noise source in F - 1
# ==============================================================================

import math
import os
import re
import sys

BOLTZMANN = 1.380649e-23
SOURCE_OHM = 50.0
LISTED = 12


def parse(line):
    """Name and value of a 'name = number' line, None for anything else."""
    match = re.fullmatch(r"(\S+) = (\S+)\s*", line)
    if not match:
        return None
    try:
        value = float(match[2])
    except ValueError:
        return None
    return (match[1], value) if math.isfinite(value) else None


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("breakdown_post: SIGNOFF_DIR is not set")
    try:
        text = open(os.path.join(folder, "breakdown.txt")).read()
    except OSError as error:
        sys.exit(f"breakdown_post: {error}")

    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        figure = parse(line)
        if figure is None:
            sys.exit(f"breakdown_post: line {number} of breakdown.txt is not a finite figure: {line.strip()}")
        values[figure[0]] = figure[1]

    if "onoise_spectrum" not in values or not values.get("inoise_spectrum"):
        sys.exit("breakdown_post: no noise spectrum in breakdown.txt")
    gain = values["onoise_spectrum"] / values["inoise_spectrum"]
    source = 4 * BOLTZMANN * 290 * SOURCE_OHM * gain ** 2

    # totals only: a resistor's _thermal part and a transistor's parts repeat them
    shares = {}
    for name, value in values.items():
        resistor = name.startswith("onoise_r.") and not name.endswith(("_thermal", "_1overf", "_Noverf"))
        transistor = name.startswith("onoise.m.") and re.search(r"(nfet|pfet)_01v8$", name)
        if resistor or transistor:
            device = re.sub(r"^onoise[._][rm]\.xdut\.|\.msky130_fd_pr__[np]fet_01v8$", "", name)
            shares[device.replace(".", "_")] = value ** 2 / source

    # per block: the extracted core lists every finger as a transistor of its own
    groups = {}
    for device, share in shares.items():
        block = device.split("_")[0] if device.startswith("x") else device
        kind = "transistors" if re.search(r"(?i)_x\d+$|_x(m|sw|n|p)\w*$", device) else "resistors"
        key = f"{block}_{kind}" if block != device else device
        groups[key] = groups.get(key, 0.0) + share

    total = values["onoise_spectrum"] ** 2 / source
    print(f"nf_db = {10 * math.log10(1 + total):.4f}")
    print(f"f_minus_1 = {total:.4f}")
    print(f"listed_f_minus_1 = {sum(shares.values()):.4f}")
    listed = sorted(shares.items(), key=lambda item: -item[1])[:LISTED]
    for device, share in listed:
        print(f"share_{device} = {share:.4f}")

    # The gate resistance row reads this share at any rank, and 0 means M1's
    # gate resistor is missing from the netlist.
    if "rgate" not in dict(listed):
        print(f"share_rgate = {shares.get('rgate', 0.0):.4f}")
    for group, share in sorted(groups.items(), key=lambda item: -item[1]):
        print(f"group_{group} = {share:.4f}")


if __name__ == "__main__":
    main()
