"""Write the converter testbenches bench/{dc,power,pd,fsdrift,offset}.sp and the delay cell's
block benches bench/{lsb,stage}.sp.

Every converter deck starts from the operating point with PD low and the clock low, where the
control holds START low until the end of the first track pulse, so that every cell sits
reset and the bias is up. The integration method and the largest time step come from
SETTINGS, which `scripts/accuracy.py` compares against a tight reference (doc/cost.md).
"""

import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
import tdc_netlist  # noqa: E402

ARBITERS = range(1, 64)
LSB = 0.009375
T0 = 20  # ns, first clock edge
PERIOD = 100  # ns
DC_CODES = (2, 9, 17, 24, 32, 39, 46, 54, 61)

# integration method and largest step of every converter deck
SETTINGS = {"method": "trap", "tmax": "20p"}

# the full-scale position moves with the step bound more than the dc codes do, so the fsdrift deck
# takes its own bound, judged against a tighter reference on that position (doc/cost.md)
FSDRIFT_TMAX = "5p"


def level(code):
    """Input at the centre of a code, as a deck expression."""
    return f"{{vref+{code - 31.5:g}*{LSB}}}"


def steps(codes):
    """PWL that holds each code's input from 25 ns before the clock edge that samples it.

    The steps take 1 ns, because with 0.5 ns steps the dc bench stopped with 'timestep too small'
    at the clock edge 25 ns after the second step at every corner, and a core deck did so with gear too.
    """
    points = [f"0 {level(codes[0])}"]
    for i in range(1, len(codes)):
        t = T0 + i * PERIOD - 25
        points.append(f"{t}n {level(codes[i - 1])} {t + 1}n {level(codes[i])}")
    return "PWL(" + " ".join(points) + ")"


def ones(prefix):
    return " + ".join(f"(v({prefix}{j}) gt h)" for j in ARBITERS)


def tran(end, tmax=None):
    """A transient to end (ns) whose step is bounded explicitly."""
    tmax = tmax or SETTINGS["tmax"]
    return f"tran {tmax} {end}n 0 {tmax}"


def sources(vin, pd="0", clock=None):
    """Supplies, the reference and input sources and the buffered clock and PD of every converter deck."""
    clock = clock or f"PULSE(0 {{vdd}} {T0}n 100p 100p 50n 100n)"
    return f"""* supplies
VDDA VDDA 0 {{vdd}}
VDDD VDDD 0 {{vdd}}
VSS VSS 0 0

* reference through 100 ohm, input through 1 kohm
VREFS REFS 0 {{vref}}
RREF REFS VREF 100
VINS INS 0 {vin}
RIN INS VIN 1k

* clock and power-down through kit buffers
VCLKS CLKS 0 {clock}
XCLKB CLKS VSS VSS VDDD VDDD CLK sky130_fd_sc_hd__buf_2
VPDS PDS 0 {pd}
XPDB PDS VSS VSS VDDD VDDD PD sky130_fd_sc_hd__buf_2
"""


DISARMED = """
* the start latch can hold either state with PD low, and a nodeset alone left it at its midpoint or let
* the operating point fail, so it is held disarmed there, as just after a release: START low, cells reset
.ic v(xafe.xctl.armed)=0
"""


def circuit(vin, pd="0", clock=None, disarmed=True):
    """The bench's sources, the converter and its capture register, as every converter deck holds them.

    disarmed holds the start latch at 0 V for the operating point; a deck that starts from saved
    node voltages leaves it out."""
    tports = " ".join(f"T{j}" for j in ARBITERS)
    flops = "\n".join(f"XF{j} CLK T{j} VSS VSS VDDD VDDD Q{j} sky130_fd_sc_hd__dfxtp_1" for j in ARBITERS)
    return f"""{sources(vin, pd, clock)}
XAFE VDDA VDDD VSS VIN VREF CLK PD {tports} alltap_afe
{DISARMED if disarmed else ""}
* capture register
{flops}
"""


def deck(title, vin, pd="0", control="", method=None, clock=None):
    return f"""{title}
* written by scripts/benches.py

.include "../spice/alltap_afe.spice"
.option klu method={method or SETTINGS["method"]}

{circuit(vin, pd, clock)}
.control
set num_threads=1
{control}.endc
.end
"""


def dc():
    end = T0 + len(DC_CODES) * PERIOD + 10
    # line outputs and the end taps of the reference pair, in the column order that dcfit.py reads
    edges = " ".join(f"v({node})" for node in ("xafe.outi", "xafe.outr", "xafe.xtdc.rs1", "xafe.xtdc.rf1",
                                               "xafe.xtdc.rs31", "xafe.xtdc.rf31"))
    saves = " ".join(f"v(q{j}) v(t{j})" for j in ARBITERS)
    control = f"""save v(clk) v(vdda) {edges} {saves}
{tran(end)}
meas tran vddv find v(vdda) at=1n
let h = vddv / 2
let qsum = {ones('q')}
let tsum = {ones('t')}
wrdata dc.txt qsum tsum v(clk)
wrdata dc_edges.txt {edges}
"""
    return deck("alltap, nine DC inputs at the centres of codes 2 to 61, one conversion each", steps(DC_CODES),
                control=control)


def power():
    # the first conversion starts from the reset state of the operating point with nothing to
    # recharge, so only the two whole cycles after it are averaged
    codes = (2, 61, 32)
    start, end = T0 + PERIOD, T0 + len(codes) * PERIOD
    control = f"""save i(VDDA) i(VREFS) v(vdda) v(refs)
{tran(end + 2)}
let pva = -v(vdda) * i(VDDA)
let pvr = -v(refs) * i(VREFS)
meas tran pa avg pva from={start}n to={end}n
meas tran pr avg pvr from={start}n to={end}n
let p_active_uw = (pa + pr) * 1e6
echo "p_active_uw = $&p_active_uw"
"""
    return deck("alltap, active power of the analog blocks at 10 MS/s, three conversions", steps(codes),
                control=control)


def pd():
    control = f"""save i(VDDA) i(VREFS)
{tran(420, "1n")}
meas tran ia avg i(VDDA) from=120n to=420n
meas tran ir avg i(VREFS) from=120n to=420n
let i_pd_ua = (abs(ia) + abs(ir)) * 1e6
echo "i_pd_ua = $&i_pd_ua"
"""
    return deck("alltap, power-down current of the analog blocks with the clock running", "{vref}",
                pd="{vdd}", control=control)


def gated_clock(supply, edges):
    """PWL points of a clock that is low but for a 50 ns pulse at each edge (ns)."""
    points = ["0", "0"]
    for t in edges:
        points += [f"{t:g}e-9", "0", f"{t + 0.1:g}e-9", supply, f"{t + 50:g}e-9", supply, f"{t + 50.1:g}e-9", "0"]
    return " ".join(points)


def fsdrift(tmax=None, end=None):
    """The full-scale drift deck; end (ns) cuts each conversion short of its capture, for a reference
    run that reads the edges alone, and its code then prints as -1."""
    nodes = ["xafe.outi", "xafe.outr", "xafe.xtdc.is31", "xafe.xtdc.if31", "xafe.xtdc.rs31", "xafe.xtdc.rf31"]
    saves = " ".join(f"v({n})" for n in nodes) + " " + " ".join(f"v(q{j})" for j in ARBITERS)
    edges = "\n".join(f"meas tran e{k} when v({n})=$&h rise=1 from={T0}n to={T0 + PERIOD}n" for k, n in enumerate(nodes))
    code = f"let qsum = {ones('q')}\nmeas tran code find qsum at={T0 + PERIOD + 5}n" if end is None else "let code = -1"
    run = f"""{tran(end or T0 + PERIOD + 10, tmax or FSDRIFT_TMAX)}
meas tran vddv find v(vdda) at=1n
let h = vddv / 2
{code}
{edges}
"""
    control = f"""save v(clk) v(vdda) {saves}

* the row's supply and temperature
{run}echo "edges row $&code $&e0 $&e1 $&e2 $&e3 $&e4 $&e5"
destroy all

* 1.8 V and 27 C, same process and sample
option temp=27
alter VDDA dc=1.8
alter VDDD dc=1.8
alter @VCLKS[pulse] = [ 0 1.8 {T0}n 100p 100p 50n 100n ]
{run}echo "edges nominal $&code $&e0 $&e1 $&e2 $&e3 $&e4 $&e5"
"""
    return deck("alltap, full-scale code position at the centre of code 63, against 1.8 V and 27 C", level(63),
                control=control)


def offset():
    # conversion 1 at VREF estimates the transition from the lines' lag; conversions 2 to 4 bisect
    # between VREF and 0.5 LSB beyond the estimate
    reads = [f"{T0 + (k + 1) * PERIOD - 3}" for k in range(4)]
    chains = "\n".join(line for line in tdc_netlist.chains() if line)
    edges = "\n".join(f"meas tran t{k} when v({n})=$&h rise=1 from={T0}n to={reads[0]}n"
                      for k, n in enumerate(("outi", "outr", "is31", "if31", "rs31", "rf31")))
    steps = ""
    for k in range(1, 4):
        steps += f"""
let mid = (low + high) / 2
let vin = vref + mid * {LSB}
alter VINS dc = $&vin
resume
meas tran q{k} find v(t32) at={float(reads[k]) - 1}n
let bit = q{k} gt h
if bit ne first
  let same = 0
end
if bit
  let high = mid
else
  let low = mid
end
"""
    return f"""alltap, input-referred offset of the mid-scale path, four conversions a sample
* written by scripts/benches.py

.include "../spice/alltap_core.spice"
.include "../spice/alltap_arb.spice"
.option klu method={SETTINGS["method"]}

{sources("{vref}")}
* mid-scale path
XBIAS VDDA VSS PD NB NBC alltap_bias
XCTL VDDD VSS CLK PD CK CKB START RST alltap_ctl
CWCK CK VSS 80f
CWCKB CKB VSS 80f
XTHI VDDA VSS VIN VH CK CKB alltap_th
XTHR VDDA VSS VREF VHR CK CKB alltap_th
XCORE VDDA VSS START VH VHR NB NBC OUTI OUTR alltap_core
XA32 VDDA VSS OUTR OUTI RST T32 alltap_arb
XF32 CLK T32 VSS VSS VDDD VDDD Q32 sky130_fd_sc_hd__dfxtp_1

* the four chains, which load the lines and recharge from VREF while the reference is tracked
* the other 62 arbiters are left out, with their reset inputs and the reset spine on RST
{chains}
CRST RST VSS 180f

.ic v(xctl.armed)=0

.control
set num_threads=1
save v(vdda) v(refs) v(t32) v(outi) v(outr) v(is31) v(if31) v(rs31) v(rf31)
stop when time = {reads[0]}n
stop when time = {reads[1]}n
stop when time = {reads[2]}n
{tran(T0 + 4 * PERIOD - 2)}
meas tran vddv find v(vdda) at=1n
meas tran vref find v(refs) at=1n
let h = vddv / 2

* estimate at VREF
{edges}
let tu = ((t2 - t3) + (t4 - t5)) / 62
let estimate = -(t0 - t1) / tu
meas tran q0 find v(t32) at={float(reads[0]) - 1}n
let first = q0 gt h
if estimate ge 0
  let low = 0
  let high = estimate + 0.5
else
  let low = estimate - 0.5
  let high = 0
end
let same = 1
{steps}
echo "estimate $&estimate LSB, bracket $&low to $&high"
if same
  echo "the bisection bits all equal the first conversion's bit: the transition is outside the bracket"
else
  let vos_lsb = (low + high) / 2
  echo "vos_lsb = $&vos_lsb"
end
.endc
.end
"""


# block benches of the delay cell: end of the chain reset, edge time and run lengths (ns), line stages,
# measured chain stages
RESET_END = 1
EDGE = 4
LSB_END = 10
STAGE_END = 18
LINE_STAGES = 12
STAGE_TAPS = 8


NB_LOAD = """* the starving gates of the rest of the converter's 150 cells on NB, about 58 fF each at tt (kit model, op);
* without them every start in the bench kicks NB far harder than in the converter, and the LSB at ss_cold read 1.6 % low
CNB NB VSS 8.5p
"""


def block_sources(edges=("IN",), nb_load=True):
    """Supplies, VREF, RST, the bias block and the buffered start edges of a block bench."""
    nmos, pmos = tdc_netlist.NMOS, tdc_netlist.PMOS
    buffers = "\n".join(f"X{net}N {net} EDGEB VSS VSS {nmos}\nX{net}P {net} EDGEB VDDA VDDA {pmos}" for net in edges)
    return f"""* supplies, reference and bias
VDDA VDDA 0 {{vdd}}
VSS VSS 0 0
VREF VREF 0 {{vref}}
VRST RST 0 PULSE({{vdd}} 0 {RESET_END}n 100p 100p 100n 200n)
XBIAS VDDA VSS VSS NB NBC alltap_bias

{NB_LOAD if nb_load else ""}
* buffered start {"edges" if len(edges) > 1 else "edge"}
VEDGE EDGE 0 PULSE(0 {{vdd}} {EDGE}n 50p 50p 40n 80n)
XEDGEN EDGEB EDGE VSS VSS {nmos}
XEDGEP EDGEB EDGE VDDA VDDA {pmos}
{buffers}
"""


def lsb():
    # the line cell and the chain cells have a buffer each, because on a shared one the chain cells'
    # load slowed the edge and moved the line cell's gain by 0.35 %
    # each measured tap drives a second chain cell, as in the converter: the next cell's XDP gate loads the
    # slow tap more than the fast one, and a bare tap read tu 3 % short at tt
    chains = tdc_netlist.drivers() + tdc_netlist.chain("S", "INC", True, 2) + tdc_netlist.chain("F", "INC", False, 2)
    return f"""alltap, LSB from a line cell's delay gain between codes 2 and 61 and the Vernier step at VREF
* written by scripts/benches.py

.include "../spice/alltap_vdc.spice"
.include "../spice/alltap_line.spice"
.option klu

{block_sources(("IN", "INC"))}
* line stage loaded by a second one
VVC VC 0 {level(2)}
XL1 VDDA VSS IN OUT VC NB NBC alltap_lstage
XL2 VDDA VSS OUT OUT2 VC NB NBC alltap_lstage
{chr(10).join(chains)}

.control
set num_threads=1
save v(vdda) v(vref) v(in) v(inc) v(out) v(s1) v(f1)

* code 2, and the chain cells
{tran(LSB_END, "5p")}
meas tran vddv find v(vdda) at=1n
meas tran vr find v(vref) at=1n
let h = vddv / 2
meas tran dlow trig v(in) val=$&h rise=1 targ v(out) val=$&h rise=1
meas tran tslow trig v(inc) val=$&h rise=1 targ v(s1) val=$&h rise=1
meas tran tfast trig v(inc) val=$&h rise=1 targ v(f1) val=$&h rise=1
let tu = tslow - tfast
set tu = $&tu
set dlow = $&dlow

* code 61; vectors of the first run are gone with its plot, so its figures travel as variables
let vc = vr + {61 - 31.5:g} * {LSB}
alter VVC dc = $&vc
{tran(LSB_END, "5p")}
meas tran vddv find v(vdda) at=1n
let h = vddv / 2
meas tran dhigh trig v(in) val=$&h rise=1 targ v(out) val=$&h rise=1
let gain = (dhigh - $dlow) / ({61 - 2} * {LSB})
let tu_ps = $tu * 1e12
let gain_ps_mv = gain * 1e9
let lsb_mv = $tu / ({LINE_STAGES} * gain) * 1e3
echo "tu_ps = $&tu_ps"
echo "gain_ps_mv = $&gain_ps_mv"
echo "lsb_mv = $&lsb_mv"
.endc
.end
"""


def stage():
    taps = range(1, STAGE_TAPS + 1)
    chains = tdc_netlist.drivers() + tdc_netlist.chain("S", "IN", True, STAGE_TAPS + 1)
    chains += tdc_netlist.chain("F", "IN", False, STAGE_TAPS + 1)
    arbiters = "\n".join(f"XA{k} VDDA VSS S{k} F{k} RST T{k} alltap_arb" for k in taps)
    saves = " ".join(f"v(s{k}) v(f{k})" for k in taps)
    edges = "\n".join(f"meas tran ts{k} when v(s{k})=$&h rise=1 from={EDGE}n\n"
                       f"meas tran tf{k} when v(f{k})=$&h rise=1 from={EDGE}n" for k in taps)
    steps = "\n".join(f"let step{k}_ps = ((ts{k} - tf{k}) - (ts{k - 1} - tf{k - 1})) * 1e12\n"
                       f"echo \"step{k}_ps = $&step{k}_ps\"" for k in range(2, STAGE_TAPS + 1))
    return f"""alltap, Vernier stage mismatch: a slow and a fast chain from one edge, eight taps with their arbiters
* written by scripts/benches.py

.include "../spice/alltap_vdc.spice"
.include "../spice/alltap_arb.spice"
.option klu

{block_sources()}{chr(10).join(chains)}

* arbiters, the slow tap on A as in the upper half of the converter
{arbiters}

.control
set num_threads=1
save v(vdda) {saves}

* the run stops once the last measured tap is high (1.3 V is above half of every corner's supply), and
* ngspice then logs the stop as too many iterations without convergence, which is not a failure
stop when v(s{STAGE_TAPS}) > 1.3
{tran(STAGE_END, "5p")}
meas tran vddv find v(vdda) at=1n
let h = vddv / 2
{edges}

* steps, each the growth of the slow chain's lag over one stage
let step1_ps = (ts1 - tf1) * 1e12
echo "step1_ps = $&step1_ps"
{steps}
let mean_step_ps = (ts{STAGE_TAPS} - tf{STAGE_TAPS}) / {STAGE_TAPS} * 1e12
echo "mean_step_ps = $&mean_step_ps"
.endc
.end
"""


# the last slow tap fires about 41 ns into the run at ss_cold
BOW_END = 50


def bow():
    # the whole core and all four chains fire as in a conversion, since every starting cell kicks NBC
    taps = range(1, tdc_netlist.STAGES + 1)
    saves = " ".join(f"v(rs{k}) v(rf{k})" for k in taps)
    edges = "\n".join(f"meas tran ts{k} when v(rs{k})=$&h rise=1 from={EDGE}n\n"
                       f"meas tran tf{k} when v(rf{k})=$&h rise=1 from={EDGE}n\n"
                       f"echo \"tap {k} $&ts{k} $&tf{k}\"" for k in taps)
    return f"""alltap, bow of the 31 Vernier thresholds of one chain pair with both lines and all four chains firing
* written by scripts/benches.py

.include "../spice/alltap_core.spice"
.option klu

{block_sources(("START",), nb_load=False)}
* both lines at mid-scale, as at the centre of code 32
VVH VH 0 {{vref}}
VVHR VHR 0 {{vref}}
XCORE VDDA VSS START VH VHR NB NBC OUTI OUTR alltap_core
{chr(10).join(tdc_netlist.chains())}

* arbiter input on every tap, 1.5 fF at the pin
{chr(10).join(f"CA{name}{k} {name}{k} VSS 1.5f" for name in tdc_netlist.CHAINS for k in taps)}

.control
set num_threads=1
save v(vdda) v(nbc) {saves}

* the run stops once the last slow tap is high
stop when v(rs{tdc_netlist.STAGES}) > 1.3
{tran(BOW_END, "5p")}
meas tran vddv find v(vdda) at=1n
let h = vddv / 2
meas tran nbc_start find v(nbc) at={EDGE}n
meas tran nbc_low min v(nbc) from={EDGE}n
let nbc_droop_mv = (nbc_start - nbc_low) * 1e3
echo "nbc_droop_mv = $&nbc_droop_mv"
{edges}
.endc
.end
"""


BENCHES = {"dc": dc, "power": power, "pd": pd, "fsdrift": fsdrift, "offset": offset, "lsb": lsb, "stage": stage, "bow": bow}


def main(argv=None):
    folder = (argv or sys.argv[1:] or ["bench"])[0]
    for name, make in BENCHES.items():
        with open(f"{folder}/{name}.sp", "w") as handle:
            handle.write(make())
    return 0


if __name__ == "__main__":
    sys.exit(main())
