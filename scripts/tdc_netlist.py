"""Write spice/alltap_tdc.spice: four 31-cell Vernier chains and 63 arbiters.

The kick pull-up is an lvt pfet because its gate drive is only VREF; an hvt one took
half a nanosecond to lift K, after the cell had already crossed its threshold.

Arbiter 32 + k compares the reference slow chain with the input fast chain at stage k,
arbiter 32 - k the reference fast chain with the input slow chain, and arbiter 32 the
two line outputs. Slow chains are kicked up by CK VREF as each cell starts; fast chains
carry the same driver unloaded, so every tap sees the same load.
"""

import sys

STAGES = 31
CHAINS = {"RS": ("OUTR", True), "RF": ("OUTR", False), "IS": ("OUTI", True), "IF": ("OUTI", False)}
NMOS = "sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42"
PMOS = "sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26"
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
    for chain, (source, slow) in CHAINS.items():
        out += ["", f"* chain {chain}, {'kicked' if slow else 'plain'}"]
        for k in range(1, STAGES + 1):
            a = source if k == 1 else f"{chain}{k - 1}"
            kick = f"{chain}K{k}" if slow else "VSS"
            out.append(f"X{chain}{k} VDDA VSS {a} {chain}{k} VREF NBU NBC {kick} alltap_vdc")
            out.append(f"X{chain}{k}AN {chain}J{k} {a} VSS VSS {NMOS}")
            out.append(f"X{chain}{k}AP {chain}J{k} {a} VDDA VDDA {PMOS}")
            out.append(f"X{chain}{k}BN {chain}K{k} {chain}J{k} VSS VSS {NMOS}")
            out.append(f"X{chain}{k}BP {chain}K{k} {chain}J{k} VREF VREF {KICK}")
            out.append(f"CW{chain}{k} {chain}{k} VSS 2f")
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
