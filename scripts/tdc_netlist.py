"""Write spice/alltap_tdc.spice: four 31-cell Vernier chains and 63 arbiters.

Arbiter 32 + k compares the reference slow chain with the input fast chain at stage k,
arbiter 32 - k the reference fast chain with the input slow chain, and arbiter 32 the
two line outputs.

Every chain cell recharges to VREF while RST is high and then floats. Once the chain reset has
ended, a driver from VREF lifts the kick node KS of both slow chains from VSS to VREF. A slow cell
carries two plates on KS and a fast cell none, so a slow cell waits 2 CK VREF above a fast one's
charge whenever it starts, and the step is 2 CK VREF/I0.
"""

import sys

STAGES = 31
CHAINS = {"RS": ("OUTR", True), "RF": ("OUTR", False), "IS": ("OUTI", True), "IF": ("OUTI", False)}
NMOS = "sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42"
PMOS = "sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26"
RESET_N = "sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58"
RESET_P = "sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58"
KICK_P = "sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48"
KICK_DRIVE_N = "sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58"
KICK_DRIVE_P = "sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58"
KICK_N = "sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16"
UNIT = "sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22"
UNITS = 2


def arbiter_inputs(j):
    """The (A, B) nets of arbiter j, 1 to 63."""
    if not 1 <= j <= 2 * STAGES + 1:
        raise ValueError(f"no arbiter {j}")
    k = j - (STAGES + 1)
    if k == 0:
        return "OUTR", "OUTI"
    if k > 0:
        return f"RS{k}", f"IF{k}"
    return f"RF{-k}", f"IS{-k}"


def inverter(name, out, into, supply="VDDA", n=NMOS, p=PMOS):
    return [f"X{name}N {out} {into} VSS VSS {n}", f"X{name}P {out} {into} {supply} {supply} {p}"]


def drivers():
    """Chain reset, recharge gate and kick drivers of the chains."""
    out = ["", "* chain reset, low while RST is high", *inverter("RB", "RSTB", "RST", n=RESET_N, p=RESET_P),
           "CWRSTB RSTB VSS 60f"]

    # the recharge gates open only once the reset has stopped every fired cell, since a gate open on a
    # running cell draws its starved current from VREF; the kicks follow the gates' own closing edge
    out += ["", "* recharge gates, four gates behind the chain reset"]
    out += inverter("TD1", "TD1", "RSTB") + inverter("TD2", "TD2", "TD1") + inverter("TD3", "TD3", "TD2")
    out += inverter("TD4", "TD4", "TD3")
    out += inverter("TGN", "TGN", "TD4", n=RESET_N, p=RESET_P) + inverter("TGP", "TGP", "TGN", n=RESET_N, p=RESET_P)
    out += ["CWTGN TGN VSS 40f", "CWTGP TGP VSS 40f"]
    # every firing slow cell pulls KS down through two plates, and the slow cells that wait follow it,
    # so the pull-up holds KS within about 20 mV of VREF while the chains run
    out += ["", "* kick of the slow chains from VREF once the gates are shut"]
    out += inverter("KD1", "KD1", "TGP", n=KICK_DRIVE_N, p=KICK_DRIVE_P)
    out += inverter("KS", "KS", "KD1", "VREF", KICK_N, KICK_P)
    out += ["CWKS KS VSS 40f"]
    return out


def plates(slow):
    """The node of the cell's kick plate and of each of its extra plates, for a slow or a fast cell."""
    if slow:
        return "KS", ["KS"] + ["VSS"] * (UNITS - 1)
    return "VSS", ["VSS"] * UNITS


def chain(name, source, slow, stages=STAGES):
    """Lines of one chain of cells, each with its plates on X and a wire estimate on its tap."""
    if stages < 1:
        raise ValueError(f"a chain needs at least one stage, not {stages}")
    kick, units = plates(slow)
    out = ["", f"* chain {name}, {'slow' if slow else 'fast'}"]
    for k in range(1, stages + 1):
        a = source if k == 1 else f"{name}{k - 1}"
        out.append(f"X{name}{k} VDDA VSS {a} {name}{k} VREF NB NBC {kick} RSTB "
                   f"{name}X{k} {name}B{k} TGN TGP alltap_vdc")
        out += [f"X{name}{k}U{u} {name}X{k} {node} {UNIT}" for u, node in enumerate(units, start=1)]
        out.append(f"CW{name}{k} {name}{k} VSS 2f")
    return out


def chains():
    """Lines of the four chains with their drivers."""
    out = drivers()
    for name, (source, slow) in CHAINS.items():
        out += chain(name, source, slow)
    return out


def netlist():
    ports = " ".join(f"T{j}" for j in range(1, 2 * STAGES + 2))
    out = [
        "* vernier time-to-digital converter, written by scripts/tdc_netlist.py",
        "",
        '.include "alltap_vdc.spice"',
        '.include "alltap_arb.spice"',
        "",
        f".subckt alltap_tdc VDDA VSS OUTI OUTR VREF NB NBC RST {ports}",
    ]
    out += chains()
    out += ["", "* arbiters"]
    for j in range(1, 2 * STAGES + 2):
        a, b = arbiter_inputs(j)
        out.append(f"XA{j} VDDA VSS {a} {b} RST T{j} alltap_arb")
    out += ["", "* wire estimate, reset spine", "CWRST RST VSS 60f", "", ".ends", ""]
    return "\n".join(out)


def main(argv=None):
    path = (argv or sys.argv[1:] or ["spice/alltap_tdc.spice"])[0]
    with open(path, "w") as handle:
        handle.write(netlist())
    return 0


if __name__ == "__main__":
    sys.exit(main())
