#!/usr/bin/env python3
"""gm/ID look-up on the tables that gmid/sweep.py writes.

    python3 gmid/lookup.py sg13_lv_nmos tt 0.5 16      # device, corner, L in um, gm/ID in 1/V
"""
import pathlib
import sys

import numpy as np

TABLES = pathlib.Path(__file__).resolve().parent / "tables"
WIDTH_UM = 10.0


def load(device, corner):
    path = TABLES / f"{device}_{corner}.csv"
    if not path.exists():
        raise FileNotFoundError(f"no gm/ID table {path}; run 'make gmid'")
    data = np.genfromtxt(path, delimiter=",", skip_header=1, names=True)
    if data.size == 0:
        raise ValueError(f"{path} holds no rows")
    return data


def point(device, corner, length_um, gm_over_id):
    """Current density, self gain, fT, Vgs and Vdsat at one gm/ID and one sweep length."""
    data = load(device, corner)
    rows = data[np.isclose(data["l_um"], length_um)]
    if rows.size == 0:
        raise ValueError(f"L={length_um} um is not a sweep length of {device}")
    ratio = rows["gm"] / rows["id"]
    order = np.argsort(ratio)
    if not ratio.min() <= gm_over_id <= ratio.max():
        raise ValueError(f"gm/ID {gm_over_id} is outside {ratio.min():.1f} to {ratio.max():.1f} at L={length_um} um")

    def at(column):
        return float(np.interp(gm_over_id, ratio[order], column[order]))

    return {
        "gm_over_id": gm_over_id,
        "id_per_um": at(rows["id"] / WIDTH_UM),
        "self_gain": at(rows["gm"] / rows["gds"]),
        "ft_ghz": at(rows["gm"] / (2 * np.pi * rows["cgg"])) / 1e9,
        "vgs": at(rows["vgs"]),
        "vdsat": at(rows["vdsat"]),
    }


def main(argv):
    if len(argv) != 5:
        sys.exit(__doc__)
    result = point(argv[1], argv[2], float(argv[3]), float(argv[4]))
    for name, value in result.items():
        print(f"{name:12s} {value:.4g}")


if __name__ == "__main__":
    main(sys.argv)
