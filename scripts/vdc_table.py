"""Delay table of the charge-metered cell (alltap_vdc) from ngspice.

Prints, for each corner, the cell delay d(VC) at the centres of the nine DC codes with
its endpoint-fit nonlinearity in LSB of a 12-stage line, the static threshold VM and the
delay tr of the receiving stage, and the LSB that the Vernier sets (VLSB) at the four
supply and temperature extremes of the range, or with --spread at the corners and crossings.
"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import kit  # noqa: E402
import spice  # noqa: E402
import tdc_netlist  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CODES = (2, 9, 17, 24, 32, 39, 46, 54, 61)
LSB = 0.6 / 64
STAGES = 12
NMOS = "sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42"
PMOS = "sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26"


def inputs(vref=1.0):
    return [vref + (code - 31.5) * LSB for code in CODES]


def endpoint_nonlinearity(vc, delay):
    """Deviation of each delay from the line through the end points, in LSB of a 12-stage line."""
    vc = np.asarray(vc, dtype=float)
    delay = np.asarray(delay, dtype=float)
    if vc.shape != delay.shape or vc.size < 3:
        raise ValueError("need at least three delays, one for each input")
    gain = (delay[-1] - delay[0]) / (vc[-1] - vc[0])
    if not gain > 0:
        raise ValueError("the delay must rise with the input")
    line = delay[0] + gain * (vc - vc[0])
    return (delay - line) / (gain * LSB)


def vernier_lsb(step, gain):
    """Input LSB of the converter from the Vernier step tu and one cell's delay gain (s/V)."""
    if not (step > 0 and gain > 0):
        raise ValueError("the Vernier step and the cell gain must be positive")
    return step / (STAGES * gain)


def preamble(corner):
    """Models, the cell and the bias, supplies, and a buffered input edge at 8 ns."""
    return f"""{kit.header(corner)}
.include {ROOT}/spice/alltap_vdc.spice
.include {ROOT}/spice/alltap_bias.spice
.include {ROOT}/spice/alltap_line.spice
.option klu
VDD VDDA 0 {{vdd}}
VSS VSS 0 0
XB VDDA VSS VSS NB NBC alltap_bias
CNB NB VSS 8.5p
VIN IN0 0 PULSE(0 {{vdd}} 8n 50p 50p 40n 80n)
XD0N INB0 IN0 VSS VSS {NMOS}
XD0P INB0 IN0 VDDA VDDA {PMOS}
XD1N IN INB0 VSS VSS {NMOS}
XD1P IN INB0 VDDA VDDA {PMOS}
"""


def cell_deck(corner, vc_values):
    """A line stage driving a second one, swept over the inputs."""
    vdd2 = corner.vdd / 2
    values = " ".join(f"{v:.6f}" for v in vc_values)
    return f"""alltap_vdc delay against VC
{preamble(corner)}VVC VC 0 1.0
X1 VDDA VSS IN OUT VC NB NBC alltap_lstage
X2 VDDA VSS OUT OUT2 VC NB NBC alltap_lstage
.control
set num_threads=1
foreach vc {values}
  alter VVC dc = $vc
  tran 5p 14n 0 5p
  meas tran d trig v(in) val={vdd2} rise=1 targ v(out) val={vdd2} rise=1
  meas tran tr trig v(x1.x) val=0.6 fall=1 targ v(out) val={vdd2} rise=1
  echo "cell $vc $&d $&tr"
end
.endc
.end
"""


def vernier_deck(corner):
    """A slow and a fast chain cell, each loaded by the next, after a chain reset as in the converter."""
    vdd2 = corner.vdd / 2
    cells = "\n".join(tdc_netlist.drivers() + tdc_netlist.chain("S", "IN", True, 2)
                      + tdc_netlist.chain("F", "IN", False, 2))
    return f"""alltap_vdc vernier step
{preamble(corner)}VREF VREF 0 {{vref}}
VRST RST 0 PULSE(0 {{vdd}} 1n 100p 100p 4n 100n)
{cells}
.control
set num_threads=1
tran 5p 14n 0 5p
meas tran ts trig v(in) val={vdd2} rise=1 targ v(s1) val={vdd2} rise=1
meas tran tf trig v(in) val={vdd2} rise=1 targ v(f1) val={vdd2} rise=1
echo "vernier $&ts $&tf"
.endc
.end
"""


def receiving_stage():
    """The cell's receiving stage with its pull-up enabled, as lines of a deck."""
    with open(os.path.join(ROOT, "spice", "alltap_vdc.spice")) as handle:
        lines = [line.split("$")[0].strip() for line in handle if line.split()[:1] in (["XRN"], ["XRP"], ["XRE"])]
    if len(lines) != 3:
        raise ValueError("the cell has no receiving stage XRN, XRP and XRE")
    return "\n".join(" ".join("0" if node in ("VSS", "INB") else node for node in line.split()) for line in lines)


def threshold_deck(corner):
    """Static threshold of the receiving stage, pull-up enabled."""
    return f"""alltap_vdc receiving threshold
{kit.header(corner)}
VDD VDDA 0 {{vdd}}
VX X 0 0.5
{receiving_stage()}
.control
set num_threads=1
dc VX 0 1.5 0.001
meas dc vm find v(x) when v(y)={corner.vdd / 2}
echo "threshold $&vm"
.endc
.end
"""


def rows(text, tag, width):
    found = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            if len(fields) != width + 1:
                raise ValueError(f"unparsed line: {line!r}")
            found.append([float(f) for f in fields[1:]])
    if not found:
        raise ValueError(f"no '{tag}' lines in the simulation output")
    return found


def run_text(deck, folder):
    spice.run(deck, folder, settings=True)
    with open(os.path.join(folder, "run.log")) as handle:
        return handle.read()


def corner_table(corner, folder):
    cells = rows(run_text(cell_deck(corner, inputs()), os.path.join(folder, "cell")), "cell", 3)
    if len(cells) != len(CODES):
        raise ValueError(f"{len(cells)} cell delays for {len(CODES)} inputs")
    vc = [c[0] for c in cells]
    delay = [c[1] for c in cells]
    tr = cells[len(cells) // 2][2]
    vm = rows(run_text(threshold_deck(corner), os.path.join(folder, "vm")), "threshold", 1)[0][0]
    return vc, delay, endpoint_nonlinearity(vc, delay), vm, tr


def lsb_at(corner, folder):
    cells = rows(run_text(cell_deck(corner, [inputs()[0], inputs()[-1]]), os.path.join(folder, "gain")), "cell", 3)
    gain = (cells[1][1] - cells[0][1]) / (cells[1][0] - cells[0][0])
    slow, fast = rows(run_text(vernier_deck(corner), os.path.join(folder, "vernier")), "vernier", 2)[0]
    return vernier_lsb(slow - fast, gain), slow - fast


def spread_cases():
    """The corners, the crossings of the ranges, and tt with the resistors and capacitors high and low."""
    cases = dict(kit.CORNERS)
    cases.update(kit.CROSSINGS)
    cases["tt_rc_high"] = kit.Corner("tt_rc_high", "tt", 1.8, 27, "high")
    cases["tt_rc_low"] = kit.Corner("tt_rc_low", "tt", 1.8, 27, "low")
    return cases


def spread(folder, limit=0.03):
    """Print the LSB at every case against its tt value; return the cases outside the limit."""
    found = {name: lsb_at(corner, os.path.join(folder, "spread", name)) for name, corner in spread_cases().items()}
    typical = found["tt"][0]
    outside = []
    for name, (value, step) in found.items():
        ratio = value / typical
        if abs(ratio - 1) > limit:
            outside.append(name)
        print(f"  {name:14s} tu {step * 1e12:6.1f} ps  VLSB {value * 1e3:.3f} mV  against tt {ratio:.3f}")
    print(f"within {limit:.0%} of tt: {len(found) - len(outside)} of {len(found)}")
    return outside


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--corner", action="append", choices=sorted(kit.CORNERS))
    parser.add_argument("--spread", action="store_true", help="the LSB at the corners and crossings against tt")
    args = parser.parse_args(argv)
    if args.spread:
        print("VLSB at the corners and crossings:")
        spread(args.out)
        return 0
    for name in args.corner or ("tt", "ss_cold", "ff_hot"):
        corner = kit.CORNERS[name]
        vc, delay, nl, vm, tr = corner_table(corner, os.path.join(args.out, "vdc", name))
        print(f"{name}: VM {vm:.3f} V, tr {tr * 1e12:.0f} ps, line nonlinearity {np.max(np.abs(nl)):.2f} LSB")
        for v, d, n in zip(vc, delay, nl):
            print(f"  VC {v:.4f} V  d {d * 1e9:.4f} ns  nonlinearity {n:+.3f} LSB")
    print("VLSB at tt, the four supply and temperature extremes:")
    for vdd, temp in kit.EXTREMES:
        corner = kit.Corner(f"tt_{vdd}_{temp}", "tt", vdd, temp)
        value, step = lsb_at(corner, os.path.join(args.out, "vdc", corner.name))
        print(f"  {vdd:.2f} V {temp:4d} C  tu {step * 1e12:.1f} ps  VLSB {value * 1e3:.3f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
