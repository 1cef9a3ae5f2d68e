"""Write spice/alltap_tdc.spice: four 31-cell Vernier chains and 63 arbiters.

The kick pull-up is an lvt pfet because its gate drive is only VREF; an hvt one took
half a nanosecond to lift K, after the cell had already crossed its threshold.

Arbiter 32 + k compares the reference slow chain with the input fast chain at stage k,
arbiter 32 - k the reference fast chain with the input slow chain, and arbiter 32 the
two line outputs. Slow chains are kicked up by CK VREF as each cell starts; fast chains
carry the same driver unloaded, so every tap sees the same load.

Every chain cell is held reset while RST is high, so that all 124 recharge from VREF together
early in the track pulse. Left to ripple down the chains, the recharge ended about 3 ns before
the reference track-and-hold opened and left VHR 11 mV below VREF. Pulling the taps low from
outside did the same, but against each cell's output driver, and cost 160 uW.
"""

import sys

STAGES = 31
CHAINS = {"RS": ("OUTR", True), "RF": ("OUTR", False), "IS": ("OUTI", True), "IF": ("OUTI", False)}
NMOS = "sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42"
PMOS = "sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26"
RESET_N = "sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58"
RESET_P = "sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58"
KICK = "sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58"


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


def drivers():
    """The driver that every chain shares, the chain reset."""
    return ["", "* chain reset, low while RST is high", f"XRBN RSTB RST VSS VSS {RESET_N}",
            f"XRBP RSTB RST VDDA VDDA {RESET_P}", "CWRSTB RSTB VSS 60f"]


def chain(name, source, slow, stages=STAGES):
    """Lines of one chain from source, its cells with their kick drivers and tap wire estimates."""
    if stages < 1:
        raise ValueError(f"a chain needs at least one stage, not {stages}")
    out = ["", f"* chain {name}, {'kicked' if slow else 'plain'}"]
    for k in range(1, stages + 1):
        a = source if k == 1 else f"{name}{k - 1}"
        kick = f"{name}K{k}" if slow else "VSS"
        out.append(f"X{name}{k} VDDA VSS {a} {name}{k} VREF NBU NBC {kick} RSTB alltap_vdc")
        out.append(f"X{name}{k}AN {name}J{k} {a} VSS VSS {NMOS}")
        out.append(f"X{name}{k}AP {name}J{k} {a} VDDA VDDA {PMOS}")
        out.append(f"X{name}{k}BN {name}K{k} {name}J{k} VSS VSS {NMOS}")
        out.append(f"X{name}{k}BP {name}K{k} {name}J{k} VREF VREF {KICK}")
        out.append(f"CW{name}{k} {name}{k} VSS 2f")
    return out


def chains():
    """Lines of the four chains with their kick drivers, reset driver and wire estimates."""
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
        f".subckt alltap_tdc VDDA VSS OUTI OUTR VREF NBU NBC RST {ports}",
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
