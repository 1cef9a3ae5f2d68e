"""gm/ID tables of the devices that alltap sizes, from ngspice through the kit's models.

Each table sweeps VGS at a fixed |VDS| and gives gm/ID, ID/W, gm/gds and the gate
capacitance per width, so that a size reads as W = ID / (ID/W at the chosen gm/ID).
"""

import argparse
import csv
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
import kit  # noqa: E402
import spice  # noqa: E402

DEVICES = {
    "nfet": "sky130_fd_pr__nfet_01v8",
    "nfet_lvt": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet": "sky130_fd_pr__pfet_01v8",
    "pfet_lvt": "sky130_fd_pr__pfet_01v8_lvt",
}
LENGTHS = {"nfet": (0.15, 0.5, 1.0, 2.0), "nfet_lvt": (0.15, 0.5, 1.0), "pfet": (0.15, 0.5, 1.0, 2.0),
           "pfet_lvt": (0.35, 0.5, 1.0)}
WIDTH = 2.0


def deck(device, length, corner, vds=0.6):
    model = DEVICES[device]
    sign = -1 if device.startswith("p") else 1
    inner = f"m.xm.m{model}"
    return f"""gm/id sweep {model} l={length}
{kit.header(corner)}
VD d 0 {sign * vds}
VG g 0 0
XM d g 0 0 {model} w={WIDTH} l={length} ad={WIDTH * 0.29} as={WIDTH * 0.29} pd={2 * WIDTH + 0.58} ps={2 * WIDTH + 0.58}
.control
set num_threads=1
save g @{inner}[gm] @{inner}[id] @{inner}[gds] @{inner}[cgg] @{inner}[vth]
dc VG 0 {sign * 1.8} {sign * 0.01}
wrdata table.txt abs(v(g)) abs(@{inner}[id]) @{inner}[gm] @{inner}[gds] @{inner}[cgg] abs(@{inner}[vth])
.endc
.end
"""


def sweep(device, length, corner, workdir):
    spice.run(deck(device, length, corner), workdir)
    with open(os.path.join(workdir, "table.txt")) as handle:
        rows = spice.table(handle.read(), 12)
    out = []
    for row in rows:
        vgs, i_d, gm, gds, cgg, vth = row[1], row[3], row[5], row[7], row[9], row[11]
        if i_d <= 0:
            continue
        out.append({
            "vgs": vgs, "gm_id": gm / i_d, "id_w": i_d / WIDTH, "gm_gds": gm / gds if gds > 0 else float("inf"),
            "cgg_w": cgg / WIDTH, "vth": vth,
        })
    return out


def lookup(rows, gm_id):
    """ID/W, VGS and gm/gds at a given gm/ID, by linear interpolation on the falling branch."""
    rows = [r for r in rows if r["vgs"] > 0.05][::-1]
    for lo, hi in zip(rows, rows[1:]):
        if (lo["gm_id"] - gm_id) * (hi["gm_id"] - gm_id) <= 0 and lo["gm_id"] != hi["gm_id"]:
            f = (gm_id - lo["gm_id"]) / (hi["gm_id"] - lo["gm_id"])
            return {k: lo[k] + f * (hi[k] - lo[k]) for k in ("vgs", "id_w", "gm_gds", "cgg_w", "vth")}
    raise ValueError(f"gm/ID {gm_id} is outside the sweep")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--device", action="append", choices=sorted(DEVICES))
    parser.add_argument("--length", action="append", type=float)
    args = parser.parse_args(argv)
    corner = kit.CORNERS[args.corner]
    os.makedirs(args.out, exist_ok=True)
    print(f"{'device':10} {'l':>5} {'gm/id':>6} {'id/w uA/um':>11} {'vgs':>6} {'gm/gds':>7} {'cgg fF/um':>9}")
    for device in args.device or sorted(DEVICES):
        for length in args.length or LENGTHS[device]:
            rows = sweep(device, length, corner, os.path.join(args.out, "runs", f"{device}_{length}_{corner.name}"))
            path = os.path.join(args.out, f"gmid_{device}_l{length}_{corner.name}.csv")
            with open(path, "w", newline="") as handle:
                writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
                writer.writeheader()
                writer.writerows(rows)
            for target in (5, 10, 15):
                try:
                    point = lookup(rows, target)
                except ValueError:
                    continue
                print(f"{device:10} {length:5.2f} {target:6.1f} {point['id_w'] * 1e6:11.3f} {point['vgs']:6.3f} "
                      f"{point['gm_gds']:7.1f} {point['cgg_w'] * 1e15:9.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
