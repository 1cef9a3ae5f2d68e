"""Write the converter testbenches bench/{dc,power,pd,wake,fsdrift}.sp.

Every deck starts from the operating point with PD low and the clock low, where the
control holds START low until the end of the first track pulse, so that every cell sits
reset and the bias is up. The integration method and the largest time step come from
SETTINGS, which `scripts/accuracy.py` compares against a tight reference (doc/cost.md).
"""

import sys

ARBITERS = range(1, 64)
LSB = 0.009375
T0 = 20  # ns, first clock edge
PERIOD = 100  # ns
DC_CODES = (2, 9, 17, 24, 32, 39, 46, 54, 61)

# integration method and largest step of every converter deck
SETTINGS = {"method": "trap", "tmax": "40p"}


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


def deck(title, vin, pd="0", first_edge=T0, control="", method=None):
    tports = " ".join(f"T{j}" for j in ARBITERS)
    flops = "\n".join(f"XF{j} CLK T{j} VSS VSS VDDD VDDD Q{j} sky130_fd_sc_hd__dfxtp_1" for j in ARBITERS)
    return f"""{title}
* written by scripts/benches.py

.include "../spice/alltap_afe.spice"
.option klu method={method or SETTINGS["method"]}

* supplies
VDDA VDDA 0 {{vdd}}
VDDD VDDD 0 {{vdd}}
VSS VSS 0 0

* reference through 100 ohm, input through 1 kohm
VREFS REFS 0 {{vref}}
RREF REFS VREF 100
VINS INS 0 {vin}
RIN INS VIN 1k

* clock and power-down through kit buffers
VCLKS CLKS 0 PULSE(0 {{vdd}} {first_edge}n 100p 100p 50n 100n)
XCLKB CLKS VSS VSS VDDD VDDD CLK sky130_fd_sc_hd__buf_2
VPDS PDS 0 {pd}
XPDB PDS VSS VSS VDDD VDDD PD sky130_fd_sc_hd__buf_2

XAFE VDDA VDDD VSS VIN VREF CLK PD {tports} alltap_afe

* the start latch can hold either state with PD low, and a nodeset alone left it at its midpoint or let
* the operating point fail, so it is held disarmed there, as just after a release: START low, cells reset
.ic v(xafe.xctl.armed)=0

* capture register
{flops}

.control
set num_threads=1
{control}.endc
.end
"""


def dc():
    end = T0 + len(DC_CODES) * PERIOD + 10
    saves = " ".join(f"v(q{j}) v(t{j})" for j in ARBITERS)
    control = f"""save v(clk) v(vdda) {saves}
{tran(end)}
meas tran vddv find v(vdda) at=1n
let h = vddv / 2
let qsum = {ones('q')}
let tsum = {ones('t')}
wrdata dc.txt qsum tsum v(clk)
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
                pd="{vdd}", first_edge=20, control=control)


def wake():
    conversions = 25
    release = T0 + 60
    end = T0 + (conversions + 1) * PERIOD + 10
    saves = " ".join(f"v(q{j})" for j in ARBITERS)
    reads = "\n".join(
        f"meas tran code{k} find qsum at={T0 + (k + 1) * PERIOD + 5}n\necho \"wake code {k} $&code{k} {T0 + (k + 1) * PERIOD}e-9\""
        for k in range(1, conversions + 1))
    control = f"""save v(clk) v(vdda) v(pd) {saves}

* settled code, from the operating point with PD low
{tran(T0 + PERIOD + 10)}
meas tran vddv find v(vdda) at=1n
let h = vddv / 2
let qsum = {ones('q')}
meas tran settled find qsum at={T0 + PERIOD + 5}n
echo "wake settled $&settled"
set supply = "$&vddv"
destroy all

* power-down from the operating point, released between the first two clock edges
alter @VPDS[pwl] = [ 0 $supply {release}n $supply {release + 0.2}n 0 ]
{tran(end)}
meas tran vddv find v(vdda) at=1n
let h = vddv / 2
let qsum = {ones('q')}
meas tran release when v(pd)=$&h fall=1
echo "wake release $&release"
{reads}
"""
    return deck("alltap, power-down release at the centre of code 61 and 25 conversions", level(61),
                pd="PWL(0 0 10u 0)", control=control)


def fsdrift():
    nodes = ["xafe.outi", "xafe.outr", "xafe.xtdc.is31", "xafe.xtdc.if31", "xafe.xtdc.rs31", "xafe.xtdc.rf31"]
    saves = " ".join(f"v({n})" for n in nodes) + " " + " ".join(f"v(q{j})" for j in ARBITERS)
    edges = "\n".join(f"meas tran e{k} when v({n})=$&h rise=1 from={T0}n to={T0 + PERIOD}n" for k, n in enumerate(nodes))
    run = f"""{tran(T0 + PERIOD + 10)}
meas tran vddv find v(vdda) at=1n
let h = vddv / 2
let qsum = {ones('q')}
meas tran code find qsum at={T0 + PERIOD + 5}n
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


BENCHES = {"dc": dc, "power": power, "pd": pd, "wake": wake, "fsdrift": fsdrift}


def main(argv=None):
    folder = (argv or sys.argv[1:] or ["bench"])[0]
    for name, make in BENCHES.items():
        with open(f"{folder}/{name}.sp", "w") as handle:
            handle.write(make())
    return 0


if __name__ == "__main__":
    sys.exit(main())
