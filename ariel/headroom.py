"""Least Vds - Vdsat over the preamplifier's saturated devices, from an operating point's device table.

The bench writes the table with ngspice's `show m : l id vds vdsat`, which names devices the same way on
the schematic and on the extracted layout, where devices are renumbered. Minimum-length devices are the
power-down switches, which sit off or in triode by design, and devices without current are the drawn
dummies, so both are left out.
"""

import os
import sys
from pathlib import Path

PREFIX = "m.xpre."
SWITCH_LENGTH = 0.16e-6
IDLE_CURRENT = 10e-9


class HeadroomError(Exception):
    pass


def read_table(path):
    """{device: {parameter: value}} from the blocks of a show listing."""
    path = Path(path)
    if not path.is_file():
        raise HeadroomError(f"{path}: no such device table")
    devices, names = {}, []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "device":
            names = fields[1:]
            for name in names:
                devices.setdefault(name, {})
        elif fields[0] in ("l", "id", "vds", "vdsat") and names:
            if len(fields) != len(names) + 1:
                raise HeadroomError(f"{path}:{number}: {len(fields) - 1} values for {len(names)} devices")
            try:
                values = [float(field) for field in fields[1:]]
            except ValueError:
                raise HeadroomError(f"{path}:{number}: not a number in {line.strip()!r}")
            for name, value in zip(names, values):
                devices[name][fields[0]] = value
    return devices


def least(devices, prefix=PREFIX):
    """(margin in V, device) of the saturated device with the least Vds - Vdsat under the prefix."""
    margins = []
    for name, values in devices.items():
        if not name.startswith(prefix):
            continue
        missing = [key for key in ("l", "id", "vds", "vdsat") if key not in values]
        if missing:
            raise HeadroomError(f"{name}: no {', '.join(missing)} in the table")
        if values["l"] < SWITCH_LENGTH or abs(values["id"]) < IDLE_CURRENT:
            continue
        margins.append((abs(values["vds"]) - abs(values["vdsat"]), name))
    if not margins:
        raise HeadroomError(f"no device under {prefix} in the table")
    return min(margins)


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    name = argv[1] if len(argv) > 1 else "headroom.txt"
    try:
        margin, device = least(read_table(folder / name))
    except HeadroomError as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    print(f"least headroom in {device}")
    print(f"headroom_mv = {1000 * margin:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
