# Design notes

## Changes to the plan

alltap_vdc has one port more than planned, K, the free plate of its kick capacitor CK (ports VDDA VSS IN OUT VC NB NBC K). The line drives K from 0 to VDDA as each cell starts, which lifts X above the receiving threshold. In the chains the Vernier kick goes the other way from the plan: the slow chain's K is driven from 0 to VREF as its cell starts, adding CK VREF of charge, and the fast chain's K stays at VSS. Both chains start at VREF, well above the receiving threshold, where a chain kicked down by about 0.12 V would start close to it. The hold capacitor of the track-and-hold is 0.25 pF rather than 1 pF (see the settling note below); the twelve X nodes are still connected when the switch opens, so the noise frozen on VH is kT over about 1 pF, 63 uV. Every chain cell carries the same kick driver, so that every tap sees the same load. The chain cells are line cells at VREF with NBU equal to NB, so m = 1 and CK is set against the whole charge on X.

## Design failures

Each note gives what failed, the figure that showed it, the cause and the fix, with the run that confirmed the fix. Cell figures come from the schematic of one delay cell driving a second cell, with the bias block in place; "line nonlinearity" is the endpoint-fit deviation of the cell delay at 0.7, 0.85, 1.0, 1.15 and 1.3 V, in LSB of a 12-stage line.

### Receiving threshold against the lvt threshold voltage

The plan asked for a receiving threshold below 0.55 V at every corner. The gm/ID tables (`scripts/gmid.py`) give the nfet_01v8_lvt a threshold of 0.49 V at l = 1 um and 0.57 V at l = 0.15 um at tt, so a skewed inverter that trips below 0.55 V runs its nfet in weak inversion and its pull-up at a few microamperes. The first cell with such a stage tripped at 0.28 V and took 490 ps from X = 0.6 V to its output at tt. The cell now lifts X by CK VDDA / CX (about 0.2 V) as it starts, through its kick capacitor driven from the cell input in the line, so that X begins at 0.88 V or more. The receiving stage (nfet_01v8_lvt w = 3, l = 0.15) trips at 0.60 to 0.65 V static over the three corners and takes 159 ps from X = 0.6 V at tt. The chains need no lift because their cells start at VREF.

### Crowbar current in the receiving stage

A static skewed inverter on X conducts from VDDA whenever X sits between its threshold and VDDA less the pfet threshold, which is most of every cycle. With a pull-up strong enough for the delay budget this came to an estimated 240 uW for 148 cells. The pull-up is now in series with a pfet_01v8_hvt gated by the inverted cell input, so it conducts only while the cell discharges.

### Kink from the floating cascode source

With the switch below the cascode and its source node D left floating while idle, D settles at VC or at NBC less a threshold, whichever is lower. The charge that D then gives up at the start depends on VC below about 0.95 V only, and the line nonlinearity was 0.55 LSB at tt, all of it at the low end. An lvt pfet now parks D at VC while the cell is idle, so that this charge is linear in VC. Line nonlinearity fell to 0.03 LSB at tt with ideal bias voltages (NBC at 1.1 V).

### Cascode gate from lvt diodes

The bias sets NBC at 1.32, 1.43 and 1.20 V (tt, ss_cold, ff_hot), which puts the cascode source near 0.45 V and costs linearity at the low end (0.69 LSB at tt with a w = 4 um cascode). Making the two diodes that set NBC nfet_01v8_lvt seemed to bring NBC to 1.13 V, but that figure came from the fast-charge follower on NBC, whose detector no longer turned it off at the lower NBC: NBC then followed VDDA (1.07 to 1.23 V from 1.62 to 1.98 V at tt, from an operating point of the bias alone), and the supply-ramp start-up case took 1.76 us at tt. Without the follower the lvt diodes gave NBC below NB at ff_hot (0.93 V) and a release time of 2.5 us. The regular diodes and the follower are back, and the linearity is recovered by the narrow cascode below.

### Cascode width

A cascode of w = 8 um put a large junction on D, whose charge is not linear in VC. Line nonlinearity was 1.45 LSB at ff_hot. With w = 2 um and the bias as built, `scripts/vdc_table.py` gives 0.23 LSB at tt, 0.18 LSB at ss_cold and 0.23 LSB at ff_hot.

### Leakage of pfet_01v8 at l = 0.15 um

An off pfet_01v8 at l = 0.15 um leaks about 220 nA/um at ff_hot (ff, 1.98 V, 125 C), against 0.04 nA/um at l = 0.25 um. The arbiter's first cut leaked 439 nA with RST held high at ff_hot. Every pfet of the arbiter now has l of 0.25 um or more (0.45 nA), and the logic pfets of the delay cell and the kick drivers are pfet_01v8_hvt.

### Arbiter current through the precharge

The first arbiter drew 0.47 pJ in a cycle where A and B stay high 3 ns after RST rises, because current flowed from the precharge pfets through the latch and input devices, and it drew 159 nA for several nanoseconds after each reset while its source nodes crept up. Tail nfets switched off by the inverted reset, and precharge of the source nodes, brought this to 0.119 pJ and under 0.1 nA at tt.

### Bias start-up holding a second state

In the first bias the start-up device pulled PG towards NG, and its pull-up was gated by PD only. At ss_cold the release from power-down took 3.7 us, and at tt the ramp case settled 1.66 us after VDDA reached 1.62 V, because the device stayed on and held PG equal to NG. The start-up device now pulls PG to VSS and its pull-up has an nfet gated by NB in series. Start-up then took 1.38 us at ss_cold and settled at once at tt.

### Track switch drivers

With one clkbuf_16 on each of CK and CKB the CK rise was 396 ps into 400 fF at tt, because of the cell's hvt pull-up. Four clkbuf_16 in parallel give 121 to 128 ps. The delay chain uses clkdlybuf4s50_1, because dlygate4sd3_1 stops ngspice at ss, -40 C with a model-parameter error in its pfet_01v8_hvt of w = 0.42 um and l = 0.5 um.

### Operating point of the whole converter

With PD low the operating point of the converter did not converge in ngspice: dynamic and true gmin stepping and source stepping all failed, and a run spent over five minutes there. Four 31-cell chains alone converged only when VREF was reached through 100 Ohm with a nodeset on VREF, and the arbiters and lines together defeated every nodeset tried. The benches now take the operating point in power-down, where every node is defined (48 s with KLU), and release PD at 10 ns with the clock stopped. Releasing PD used to raise START at once, so that the lines fired with a half-started bias and the transient crawled (more than 5 min of CPU for 1.5 us). The control now holds START low after a release until the end of the first track pulse, and the lines wait reset while the bias settles.

### Kick driver of the chains

The slow chains are lifted by a kick driver supplied from VREF. With an hvt pull-up (w = 0.84 um) its gate drive is only VREF, and K rose 0.1 V in 0.5 ns, after the cell had crossed its threshold: the Vernier step of four 31-cell chains was 15 ps instead of about 110 ps. The pull-up is now an lvt pfet of w = 3 um, and `scripts/vdc_table.py` gives a step of 106 to 114 ps and an LSB of 8.93 to 9.31 mV at tt over the supply and temperature extremes.

### Simulation cost

A full conversion costs far more than planned, because every time point evaluates about 7,000 kit transistors. Four 31-cell chains alone took 117 s for 35 ns at tt (time step bounded at 100 ps, trtol 1), and the whole converter with its 63 capture flops takes several CPU minutes a conversion and about 4 GB. The converter benches therefore run as make targets rather than in CI (see `doc/cost.md`).

### Settling of the input track-and-hold

The first track bench run (`bench/track.sp`, schematic, tt) held the input 16 mV short of 0.7 V and 22 mV short of 1.3 V at the end of a track pulse that follows a conversion, 2.33 LSB, while the reference was held within 0.8 mV of 1.0 V. Every X node of the input line is at 0 V after a conversion and recharges from VH as the reset ripple reaches it, and a cell resets only once X climbs past the receiving threshold (about 0.65 V), which at 0.7 V is barely exceeded, so the ripple was slow and the 1 kOhm source then had to recharge 1 pF and twelve X nodes late in the pulse. The nominal offset run at tt gave 1.34 LSB from this alone. Each cell now clears its receiving node while its input is low, so the lines reset at once, and the hold capacitor is 0.25 pF instead of 1 pF, so that the source settles it within the pulse. The same bench then gives 0.086 LSB at tt (0.56, 0.80 and 0.79 mV at 0.7, 1.0 and 1.3 V) and 0.062 LSB at ff_hot. At ss_cold it still misses with 0.41 LSB, all of it at 1.0 V (3.8 mV short), where at 1.62 V and -40 C the lvt nfet of the switch is nearly off and the lvt pfet weak; a wider switch is the next step.
