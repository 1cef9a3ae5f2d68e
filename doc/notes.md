# Design notes

## Changes to the plan

alltap_vdc has more ports than planned (VDDA VSS IN OUT VC NB NBC K R X INB TN TP). K is the free plate of the kick capacitor CK, R the chain reset, X the metering node, INB the inverted input, and TN and TP the gates of the recharge gate. X is a port because the metering capacitors differ between the line and the chains. A line stage (`alltap_lstage` in `spice/alltap_line.spice`) adds a second kick plate, its kick driver from VDDA, ten metering plates on X and a wire estimate of 3.4 fF on X, and ties TN to INB and TP to IN, so its cell recharges to VC while its input is low. A chain cell carries two plates on X. Every MIM plate of the lines and the chains is one 1.22 um unit, and the end dummies of the core are whole line stages with their input and VC on VSS. All 124 chain cells recharge to VREF together while the chain reset is high, and then float. Once the reset ends, one driver from VREF lifts the kick node KS of both slow chains from VSS to VREF. A slow cell carries its kick plate and one of its two plates on KS, and a fast cell has all three plates on VSS, so a slow cell waits 2 CK VREF of charge above a fast one, and the step is 2 CK VREF/I0 whenever the cell starts. The lines and the chains take NB from one replica, and the bias has no NBU output. The hold capacitor of the track-and-hold is 0.25 pF rather than 1 pF (see the settling note below). The twelve X nodes are still connected when the switch opens, so the noise frozen on VH is kT over about 1 pF, 63 uV.

alltap_ctl is no longer built from kit cells alone. Its track one-shot is a res_high_po and cap_mim_m3_1 ramp into a long-channel inverter, its reset and start delay is a second, smaller RC, and the CK, CKB and RST drivers are hand-drawn inverters with fingered devices. A 37-stage chain of delay buffers and ten clkbuf_16 cost 736 transistors in every converter run, and their edges set 13 % of the timepoints of a conversion (see the simulation cost note below). The start flop is now a set-reset latch of two kit gates.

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

With PD low the operating point of the converter did not converge in ngspice: dynamic and true gmin stepping and source stepping all failed, and a run spent over five minutes there. Four 31-cell chains alone converged only when VREF was reached through 100 Ohm with a nodeset on VREF, and the arbiters and lines together defeated every nodeset tried. Releasing PD used to raise START at once, so that the lines fired with a half-started bias and the transient crawled (more than 5 min of CPU for 1.5 us). The control now holds START low after a release until the end of the first track pulse, so the lines wait reset while the bias settles, and the benches take their operating point with PD low and the lines reset (see the start latch note below).

### Kick driver of the chains

The slow chains are lifted by a kick driver supplied from VREF. With an hvt pull-up (w = 0.84 um) its gate drive is only VREF, and K rose 0.1 V in 0.5 ns, after the cell had crossed its threshold: the Vernier step of four 31-cell chains was 15 ps instead of about 110 ps. The pull-up is now an lvt pfet of w = 3 um, and `scripts/vdc_table.py` gives a step of 106 to 114 ps and an LSB of 8.93 to 9.31 mV at tt over the supply and temperature extremes.

### Simulation cost

A full conversion costs far more than planned, because every Newton iteration evaluates every kit transistor and one conversion takes about 11,000 iterations at the settings that hold the reference's accuracy. Four 31-cell chains alone took 117 s for 35 ns at tt (time step bounded at 100 ps, trtol 1), and the whole converter with its 63 capture flops takes several CPU minutes a conversion and 3.9 GB. The dc and power benches run in CI, and offset, wake and fsdrift run as make targets (see `doc/cost.md`).

### Settling of the input track-and-hold

The first track bench run (`bench/track.sp`, schematic, tt) held the input 16 mV short of 0.7 V and 22 mV short of 1.3 V at the end of a track pulse that follows a conversion, 2.33 LSB, while the reference was held within 0.8 mV of 1.0 V. Every X node of the input line is at 0 V after a conversion and recharges from VH as the reset ripple reaches it, and a cell resets only once X climbs past the receiving threshold (about 0.65 V), which at 0.7 V is barely exceeded, so the ripple was slow and the 1 kOhm source then had to recharge 1 pF and twelve X nodes late in the pulse. The nominal offset run at tt gave 1.34 LSB from this alone. Each cell now clears its receiving node while its input is low, so the lines reset at once, and the hold capacitor is 0.25 pF instead of 1 pF, so that the source settles it within the pulse. The same bench then gives 0.086 LSB at tt (0.56, 0.80 and 0.79 mV at 0.7, 1.0 and 1.3 V) and 0.062 LSB at ff_hot. At ss_cold it still misses with 0.41 LSB, all of it at 1.0 V (3.8 mV short), where at 1.62 V and -40 C the lvt nfet of the switch is nearly off and the lvt pfet weak; a wider switch is the next step.

### Control cost

The control held 845 transistors, 736 of them in 42 clkdlybuf4s50_1 and ten clkbuf_16, whose kit netlist has one instance per finger. Its 37-stage one-shot rippled through every track pulse, rising and falling. The new control holds 73 transistors, two poly resistors and two MIM capacitors. Its block decks, with two track-and-holds, 80 fF on CK and CKB, the 63 arbiter reset inputs and the start inverter as loads, give a track pulse of 14.6 ns at tt, 20.7 ns at ss_cold and 12.3 ns at ff_hot, and 10.5 to 20.7 ns at the crossings of process against supply, temperature and passives. START follows CK by 1.1 to 2.2 ns, RST rises 2.0 to 4.2 ns after CLK, and CK and CKB cross within 52 ps. Over 680 ns at tt the block deck took 36 s of CPU against 355 s for the old control. These block decks were run during design and are not committed. A minimum-size inverter at the end of the ramp gave a pulse sigma of 0.9 ns under mismatch, so its devices are at l = 0.5 um (sigma 0.06 ns over 10 samples at tt).

### Start latch at the operating point

With PD low the start latch of the new control can hold either state, and the operating point of a converter deck is not unique. A nodeset of 0 V on ARMED was not enough: runs at tt left ARMED at 0.79 V, or failed gmin and source stepping and fell back to a transient operating point with ARMED high. That run read the centre of code 32 as code 34, with the lines 234 ps apart, because the bias was still settling during the conversion, and its CPU time doubled. Every converter deck now holds ARMED at 0 V with `.ic` while the operating point is found, which is the state just after a power-down release. The same inputs then read 31 and 32 (OUTI - OUTR of -31.5 and 36.3 ps) and every operating point converged with dynamic gmin stepping.

### The two lines near mid-scale

The review saw the two line edges repel near mid-scale: with gear at 200 ps on the netlist before the control rewrite, the centres of codes 31, 32 and 33 read 31, 33 and 35. `make scan` on commit a37937b's netlist (`scripts/convert.py --codes 28,...,36`, tt, trapezoidal rule at 20 ps, one run a code from the operating point, schematic) reads every centre of codes 28 to 36 as its own code, with OUTI - OUTR of -360.2, -252.4, -143.5, -36.6, 71.5, 177.3, 284.1, 391.6 and 499.3 ps and positions 28.674 to 36.609. The steps from code to code are 105.8 to 108.9 ps (mean 107.4 ps), the smallest between 32 and 33, and the positions step by 0.975 to 1.004 LSB, so whatever pull remains between the lines is within about 0.025 LSB over the range where the edges come closest; that is the figure for the model to carry. The runs here do not reproduce the review's figures, so the cause of its repulsion is not pinned on a coupling in the circuit: two conditions known here move mid-scale codes by that much, an operating point that fell back to a transient one (the centre of code 32 read as 34, above) and gear's integration error (up to 0.57 LSB from the reference in `doc/cost.md`), and both are gone from the decks. The kick of the cells' starved sources on NB was not isolated by a run of its own. The four chains, which share NBU and NBC in the same way, are not checked yet.

### Track-and-hold with the new control

With the new control th_tracking is 0.054 LSB at tt, but 0.88 LSB at ss_cold (the input held 8.2 mV short at 1.0 V) and 0.28 LSB at ff_hot (2.4 mV high at 1.3 V), against 0.41 and 0.062 LSB with the old control (`bench/track.sp`, schematic). The new CK and CKB edges are 96 to 140 ps at tt, where the old kit drivers gave 45 to 55 ps into the same loads, and the two cross 16 to 42 ps apart at ff_hot. A switch of twice the width brought ss_cold to 0.41 LSB, with the error then at 1.3 V (3.9 mV high from charge injection), and CK and CKB drivers of twice the width made ff_hot worse (0.45 LSB). Neither change was kept. In the CI run, with the 40 ps step bound, the same bench gave 0.061, 0.86 and 0.31 LSB. The row stays on the open list, and the injection balance of the switch and its dummies against the edge timing is the next step.

### Timestep too small after an input step

The first dc runs with the new settings stopped at 220 ns, at tt, ss_cold and ff_hot alike, with 'timestep too small' (5e-23 s, trouble with the branch of the PD source). A deck of the core with its bias, control and track-and-holds showed the same stop, with gear as with the trapezoidal rule, with itl4 = 100 and with abstol 1e-11, and with a PWL clock in place of the PULSE. It needed an input PWL with 0.5 ns steps: with one step only, with a constant input, or with 1 ns steps the same deck ran to 930 ns. The cause inside ngspice was not found. The input steps of the converter decks now take 1 ns, 25 ns before the clock edge that samples them.

### Memory of the previous conversion

In the dc bench the first input converted right and the later ones read one to three codes high, while single conversions from the operating point were right. Five conversions of the centre of code 46 in one run (a deck of the form of `scripts/sequence.py`, tt, schematic) read 46, 48, 48, 48, 48. The first conversion starts from the operating point, and every later one follows a track pulse in which all 148 cells reset. Two causes showed in that run.

NBC stood at 1.329 V as the first conversion started and at 1.55 to 1.56 V as the later ones did, and it swung between 1.15 and 1.57 V in every cycle. Each cell parks its cascode source D at VC while reset and lets it fall as it runs, and the gate charge of 148 cascodes at l = 0.5 um moved the 1.15 pF on NBC by 0.4 V. The cell delay depends on NBC through the time that D takes to fall, so the Vernier step went from 150 to 130 ps and the reference line from 10.94 to 9.96 ns between the first conversion and the second. The cascodes are now at l = 0.15 um, which cut their gate charge by three, and NBC has 3.6 pF and four unit legs instead of two, so that start-up at ss_cold stays at 1.13 us (`bench/startup.sp`). With 7.2 pF and two legs the start-up at ss_cold took 3.7 us.

Second, the chains recharged from VREF in a ripple down each chain that ended about 3 ns before the track pulse did, and VHR was held 11.5 mV below VREF, against 0.2 mV in the first conversion. Every chain cell now has a reset input on its input gate (R, held low through RST), so that all 124 recharge together at the start of the track pulse and VREF has settled before the reference track-and-hold opens. The lines tie R high. A first try pulled the chain taps low from outside with RST instead, against each cell's output driver, and active_power rose to 546.6 uW at tt (`bench/power.sp`).

After both changes three conversions of the centre of code 46 in one run (`make sequence`, tt, schematic) gave positions 46.98, 46.95 and 47.00, NBC 1.400, 1.426 and 1.439 V as they started and VHR within 0.31 mV of VREF, and the dc bench met dc_codes_tt (`doc/attempts.md`).

### Step bound that held on one netlist and not on the next

The 40 ps step bound of the converter decks had been chosen on the netlist before the fix of the memory of the previous conversion, where its positions came within 0.129 LSB of the tight reference. Rerun on the present netlist (`scripts/accuracy.py`, tt, schematic, `doc/cost.md`), the same bound read the span of the code positions about 1 % short of the reference's: +0.172 LSB at the centre of code 2, -0.324 LSB at the centre of code 61, where it captured 61 against the reference's 62. The error is a gain error of the simulation, which the dc bench's endpoint fit hides and the fs_drift and offset figures would not. Cause: the settings were judged once and not again after the cells changed. Fix: the converter decks use a 20 ps bound, within 0.038 LSB of the reference with every bit the same, and `make accuracy` is rerun whenever a block of the converter changes. The cost of a conversion nearly doubles.

## Track-and-hold at the crossings of the ranges

`make crossings` (`scripts/crossings.py`, schematic) ran `bench/track.sp` at six crossings beside the three corners on commit 4f3eb19, and th_tracking missed at every one of them, up to 2.703 LSB with ss transistors at -40 C and resistors low and capacitors high, where the input was held 25.3 mV short at 1.0 V. Three causes were separated there, one change at a time, in copies of the bench with extra prints (block runs of the schematic). First, the switch's on-resistance: at 1.0 V and ss_cold the lvt nfet is nearly off and the 8 um pfet carried the input alone, about 2 kOhm at the end of the pulse with a settling time constant near 4.5 ns. A pfet three times wider brought that crossing to 4.25 mV short but held 1.3 V 6.8 mV high at ss_cold. Second, the injection depends on the source: through 1 kOhm the clock edges swing the switch's source side and push charge onto VH, which the 100 Ohm reference does not, so larger hold-side dummies mended the input and pulled the reference low (-6.2 mV at ff_hot), and dummies on the source side made the input worse. 0.5 pF on the source side of each switch makes the two inject alike. Third, the track pulse shrank by a quarter with the resistors low (16.2 ns against 20.7 ns at ss_cold), because the one-shot is a poly resistor charging a MIM. The ramp now charges through a long standard-vt pfet in series with a shorter resistor, so that the pulse follows the transistors: 15.2 ns at tt, 24.9 ns at ss_cold, 12.5 ns at ff_hot and 14.7 to 23.8 ns at the crossings (control block decks, not committed). The fix is a 20 um pfet switch, a 9.3 um pfet dummy trimmed at ss_cold with resistors low and capacitors high and at ff_hot, the 0.5 pF source capacitor and the new one-shot. `signoff sim signoff/alltap.toml track` then gives 0.042, 0.058 and 0.092 LSB at tt, ss_cold and ff_hot, and the crossings 0.047 to 0.094 LSB at four of six. It still misses with ff transistors at 1.62 V and 125 C (0.324 LSB, 1.3 V held 3.0 mV high) and at ff_hot with resistors high and capacitors low (0.157 LSB, 1.5 mV high), where the pfet alone carries 1.3 V and is under-compensated; no dummy size suits both these and ff_hot (9.6 um gave ff_hot 0.028 LSB), so the next step is the CK and CKB skew at ff. The wider switch moves the CK and CKB crossing to -5, -32 and +8 ps at tt, ss_cold and ff_hot, RST now follows CLK by 2.57, 4.30 and 2.01 ns, and pd_current at ff_hot is 0.356 uA. The longer pulse at ss_cold takes about 4.2 ns from the margin to the capture edge, which the dc bench in CI then read as 18.2 ns at ss_cold (22.5 ns before). The noise frozen on VH is kT over the hold capacitor and the twelve X nodes, about 1.03 pF at tt, 63 uV, worked out and not simulated; the source capacitor adds nothing to it.

### Delay cell on like capacitor units, first round

A cell whose kick capacitor is one 2.2 um MIM unit, with seven more units on a line stage's X and three on a chain cell's, and the chains on NB from one replica (branch wip_cell, commit 26a75c2), held the block LSB within 3 % of its tt value at 8 of 11 corners and crossings (`lsb_at`; -0.3 % at ff_hot and +0.3 % at ss_cold against -8.7 % and +8.6 %), and `bench/lsb.sp` at 9.442, 9.489 and 9.332 mV at tt, ss_cold and ff_hot. It failed in three ways and was not merged. The input track-and-hold held 1.3 V 30 mV short at tt (`bench/track.sp` on that commit, th_tracking 3.16 LSB), because the line's X grew to about 100 fF a stage, 1.2 pF in all against the 0.25 pF hold capacitor, the reset ripple reached the last stage about 6 ns into the pulse, and the X nodes, still 16 mV below VH when the switch opened, then shared their charge with it. The Vernier step doubled with the larger unit (178 to 189 ps at tt), so the stage mismatch in picoseconds rose to 23.1 ps (`bench/stage.sp`, 30 samples), although relative to the step it fell from 0.18 to 0.128 LSB; 15.9 ps of it moves every stage of a sample together and comes from the shared replica, which scales the lines by the same factor and so cancels in the LSB. The line at code 63 grew 10 ns slower at ss_cold, which with the longer track pulse would leave about 5 ns of the 10 ns margin that the conversion must keep. Along the way, with little capacitance on the chain X the kick current made the plain chain's K sag about 60 mV below VREF while X fell, so that the LSB followed I0 (-4.0 % at ss_cold with resistors low and capacitors high); the plain cell now returns its kick capacitor to VREF through a matched pfet held on, which makes the sag equal in both chains. Kicking the fast chain down instead gave -5.4 % at ss_cold and 1.98 V, where the receiving threshold is 0.73 V and the kicked X starts too close to it. A second round (branch wip_cell2, commit fa4e130) raised the starved current 1.5 times (XMS 12/1 and nine replica legs at the same density), cut the chain cells to two extra units, and widened XIAN, XIRN and XB1N: the line stage at 1.3 V and ss_cold took 1.959 ns against 2.548 ns and the kicked chain cell 0.985 ns against 1.357 ns, an estimated margin of about 24 ns at ss_cold with the longer pulse; tu fell to 137.5 ps, the stage mismatch to 12.4 ps (7.1 ps of it common to a sample, 11.4 ps within one), the block power came to +4.5 uW against the landed cell, and `bench/lsb.sp` read 9.407, 9.379 and 9.336 mV. The LSB still missed 3 % at ss_cold with resistors high and capacitors low (0.934 against tt) and at ff_hot with resistors low and capacitors high (1.036), where the device share of the line's X is largest, and the line-to-chain current ratio moved 2.48 % (1 sigma, 30 seeds), because NBC was left as it was and the cascode at the higher current leaves the source too little headroom (the cells drew 77.6 uA rather than 90 uA). Devices two to three times wider on every timed edge gave 9.95 ps at +105 uW and were not kept. A current twice as large with one chain unit let the kicked X fall to 0.56 V at ff_hot before its kick landed. Its line X is the first round's, and `signoff sim signoff/alltap.toml track --corner tt` on that commit gave 3.40 LSB, so it was not merged either. The X of a line stage must come back to about the landed 65 fF, which on like units means units of about the landed kick capacitor's size and fewer or smaller devices on X to keep their share under about 15 %, and the line's reset ripple, about 6 ns to the last stage, has to shorten, since the hold is only settled once every X node has caught up with VH. A third round (branch wip_cell3, commit d4886ba) did that: two 1.22 um units kick every cell, a line stage carries thirteen more (about 65 fF on X), a chain cell eight, the receiving stage is at half width, the recharge gate wider, and the reset reaches the last line stage 2.5 ns into the pulse instead of 5.7 ns. th_tracking then read 0.076, 0.087 and 0.087 LSB at tt, ss_cold and ff_hot (`signoff sim signoff/alltap.toml track`, on that commit), `bench/lsb.sp` 9.306, 9.386 and 9.139 mV, and the estimated ss_cold margin about 21 ns, but the stage mismatch rose to 19.1 ps on a 98.9 ps step, the LSB missed 3 % at 5 of 11 cases (ss_cold with resistors high and capacitors low 0.903, ff_hot with resistors low and capacitors high 1.060), the line nonlinearity at ss_cold reached 0.36 LSB, where the wide recharge pfet's channel charge bends the curve, and tr reached 224 ps at tt, so it was not merged either. One kick unit over eight line units fixes the device share on X at about 6 %, so X stays near 17 times the device capacitance whatever the plate, which is why the third round kicks through two units. No recharge-gate size suited both ss_cold (the gate barely conducts) and ff_hot (injection on a smaller X). The about 9 fF of devices on X ties the tracking, the LSB spread, the nonlinearity and the mismatch together; the next round takes the receiving gate off X or stops X discharging once the cell has fired, so that the track pulse recharges much less (`doc/attempts.md`).

### Delay cell, fourth round: chains that float and are kicked once

The fourth round (branch wip_cell4, commit f838b86) changes how the chains are kicked. Every chain cell's recharge gate now takes its gates from the chain reset (new ports TN and TP; a line stage ties them to its own INB and IN as before), so all 124 chain cells recharge from VREF while RST is high and then float. Two drivers from VREF, four gates after RSTB rises, then lift the kick node KS of both slow chains from VSS to VREF and drop the node KF of both fast chains from VREF to VSS, so that a slow cell waits at about VREF + 0.2 V and a fast one at about VREF - 0.2 V, and the step is 2 CK VREF/I0 whenever each cell starts. The kick no longer races the threshold crossing, the chains need no kick inverter per cell, and their X carries only the kick plate and two 1.22 um units (about 19 fF, against 46 fF in the third round), which is what the threshold mismatch acts through. Four things failed on the way, each in block runs of the schematic (`scripts/vdc_table.py` `lsb_at` at the eleven corners and crossings, and the stage bench):

- A one-sided kick of VREF on a chain X of about 12 fF lifted the slow X to 1.68 V, above VDDA - |Vtp| at 1.62 V and 125 C, and the recharge pfet let it back: the LSB there fell to 0.78 of tt. The kick is now split between the two chains, each by CK VREF on about 19 fF.
- With D parked at VC, the cascode of a chain cell kicked away from VC conducted from D to X or from X to D while the cell waited: the Vernier step at ss_cold fell from 114.2 to 106.3 ps when the cells waited 20 ns after the kick instead of 3 ns. D now follows X through XDP while the cell is idle, and the step no longer depends on the wait (118.8 ps both ways at ss_cold).
- Half-size dummies on the recharge gate did not straighten the low end of the line at ss_cold and were not kept. The line's gain at the low end is about 5 % below the rest at ss_cold (line nonlinearity 0.44 LSB); the probes showed X starting at 0.82 V at the lowest input, where the cascode of XMC (w = 1, l = 0.3 at 84 uA, 1.18 V of gate drive at tt) has left saturation, and XMS itself sits at 0.18 V of drain voltage, in triode. A wider cascode (2/0.15, then 3/0.15 with NBC 0.13 V lower) put XMS in saturation but raised the current by 12 % and cut the step to 60 to 65 ps: the slow and fast cells start from X levels 0.4 V apart, and the start-up of D and S then differs between them. Neither was kept; the starved source's headroom and the start of a kicked cell are the next step.
- A replica XMB of four times the area moved I0 and the step by 11 % at tt and 36 % at ss_cold and was not kept.

The device capacitance on the line's X, about 11 fF out of 64 fF, does not follow the capacitor corner. The line's metering plates are now smaller than the kick plate (22 plates of 0.8 um against a 1.22 um kick plate, with a second 1.22 um plate on the line's kick node). The kit's MIM is ca (w + dw)(l + dw), and dw moves with the corner, so a smaller plate moves more with the capacitor corner, by about as much as the devices move less: with resistors and capacitors both high or both low at tt the LSB moved +0.01 % and -1.3 % (with sixteen plates of 1.0 um in their place, +2.0 % and -3.3 %). The kit's dw is a model parameter, so this holds only as far as the model's geometry term does; a drawn core has to keep the plates' edges as drawn.

The receiving stage gave most of the stage mismatch: with its devices' mismatch switched off (the kit's mult set to 1e12 on XRN, XRP, XRE and XRR, 20 seeds) the within-sample step sigma fell from 8.7 to 5.2 ps; the output buffer, the input phases and the starved source gave about 3, 3 and 2 ps each. XRN is now 3 um (two fingers), XRP 1.5 um and XRE 3 um.

In block runs of commit f838b86 (schematic): the LSB from `lsb_at` is 9.409 mV at tt, 9.336 mV at ss_cold and 9.555 mV at ff_hot, so the project's lsb row (within 3 % of 9.375 mV) would be met at the three corners, and it stays within 3 % of its tt value at 7 of the 11 corners and crossings:

| Corner or crossing | LSB, mV | tu, ps | against tt |
|---|---|---|---|
| tt | 9.409 | 81.3 | 1.000 |
| ss_cold | 9.336 | 116.3 | 0.992 |
| ff_hot | 9.555 | 67.4 | 1.015 |
| ss, 1.98 V, -40 C | 8.681 | 99.1 | 0.923 |
| ff, 1.62 V, 125 C | 9.220 | 70.2 | 0.980 |
| ss_cold, resistors high, capacitors low | 8.777 | 68.3 | 0.933 |
| ss_cold, resistors low, capacitors high | 9.857 | 93.8 | 1.048 |
| ff_hot, resistors high, capacitors low | 9.535 | 80.7 | 1.013 |
| ff_hot, resistors low, capacitors high | 10.063 | 113.1 | 1.069 |
| tt, resistors and capacitors high | 9.410 | 114.1 | 1.000 |
| tt, resistors and capacitors low | 9.289 | 56.8 | 0.987 |

The misses no longer come from the capacitor corner but from the Vernier step against its ideal 2 CK VREF/I0: with I0 measured in the cell at X = 1.0 V, the step times the current is 6.8 fC at tt against 7.5 fC, 6.3 fC at tt and -40 C and 7.0 fC at ff_hot, while the line's gain times the current stays within 2 % of 68 fF at every corner. The slow and fast cells start 0.4 V apart, and the start of the cascode and of XMS, which sits in triode at tt (0.18 V on its drain), then differs between them; this is the next step. The stage bench (`signoff sim signoff/alltap.toml stage --corner tt --samples 30`) gives 6.34 ps at the fourth stage (the row's figure, against at most 6), 7.24 ps over the eight positions, and 6.03 ps about each sample's own mean step, on a mean step of 86.0 ps; the other 4.64 ps move every step of a sample together, come from the bias replica that the lines share, and so cancel against the lines' gain. `scripts/vernier_draw.py` gives 95.2 % of converters within INL 0.75 and DNL 0.5 LSB at 6.34 ps on 86.0 ps and 96.7 % at 6.03 ps, against 98 %. The line cell's starved current against a chain cell's (X held at 0.8 V, 30 seeds at tt) moves 2.04 % (1 sigma) against 1.5 %, and 1.97 % with XMS of 18/1.5, so XMS's area is not the cause; the cell's share of it is the source's headroom above. From the three terms of the issue, the ratio 2.04 %, the stage mismatch averaged over 31 stages (6.03 ps on 86.0 ps, 1.26 %) and the line cells' own current averaged over 12 (1.44 % a cell, 0.42 %), the gain sigma is 2.43 % in root-sum-square against 2 %. With the pfet dummy of the input track-and-hold at 9.45 um, th_tracking is 0.064, 0.069 and 0.059 LSB at tt, ss_cold and ff_hot, and `make crossings` misses it at four crossings (0.210 LSB at ss, 1.98 V, -40 C, 0.316 LSB at ff, 1.62 V, 125 C, 0.105 and 0.131 LSB with the resistors and capacitors crossed) where the landed netlist misses at two; the line nonlinearity is 0.14, 0.44 and 0.24 LSB at tt, ss_cold and ff_hot and up to 0.91 LSB at ss_cold with resistors high and capacitors low, against 0.09, 0.05 and 0.04 LSB on the landed cell.

In the converter (`signoff sim signoff/alltap.toml dc`, power, pd and startup on that commit, schematic) the cell is not ready. dc reads 1.254 LSB at tt (codes 2 8 16 24 32 39 47 55 62), 1.254 LSB at ss_cold (2 9 16 24 32 39 47 55 62) and 0.763 LSB at ff_hot (3 9 17 24 32 39 46 54 60): ff_hot is met for the first time, tt, met on the landed netlist, is missed. The margin to the capture edge grows to 61.5, 36.7 and 68.6 ns (18.2 ns at ss_cold on the landed netlist), and therm_min_delay is 3.149, 5.35 and 2.403 ns. active_power is 420.2 uW against 400 (VDDA 301.4 uW, VREF 118.8 uW; the landed netlist 291.2 and 91.5 uW). A deck of the TDC alone with ideal line edges draws 37.8 uW from VREF against 87.7 uW for the landed TDC, but inside the converter the TDC draws 109.5 uW from VREF (a 0 V source on its VREF pin in a copy of the power bench). The waveform of that pin showed 9.8 pC of the 10.9 pC a cycle within 5 ns of RST rising, with VREF dipping to 0.838 V: the recharge gates took RST and RSTB directly, so they opened while the cells fired in the last conversion still drew I0, until RSTB had stopped them about 1 ns later. In the TDC deck the chains' inputs fell well before RST and stopped the cells first, which is why it did not show. Commit 7b4f151 on the same branch opens the recharge gates two gates after RSTB falls (drivers TGP and TGN) and kicks two gates later than before: active_power is then 359.8 uW at tt (VDDA 313.1 uW, VREF 46.7 uW; `signoff sim signoff/alltap.toml power --corner tt`, schematic), met, 22.9 uW below the landed netlist. On the block bench `bench/lsb.sp` that commit reads 9.416, 9.431 and 9.884 mV at tt, ss_cold and ff_hot, against 9.435, 9.444 and 9.594 mV on commit f838b86, so ff_hot leaves the lsb row's 3 % and the kick's timing against the later recharge gate is to be checked. pd_current (0.349 uA at ff_hot) and startup (1.137 us at ss_cold) are met. The converter's dc at tt on commit 7b4f151 reads 7.475 LSB (codes 0 0 11 20 32 43 53 63 63, margin 61.5 ns; `signoff sim signoff/alltap.toml dc --corner tt`, schematic): the conversion gain is about 1.3 times too high. The Vernier step is therefore much shorter in the converter than on the block bench, most likely because the delayed recharge gates and kicks now overlap the start of the conversion. That commit is not a candidate as it stands. The cell is therefore not merged: it stays on branch wip_cell4 with its block benches, its tests and its row, and the landed converter keeps its cell. Next: the timing of the delayed recharge gates and kicks against START in the converter, the start of a kicked cell and the headroom of XMS.

### Delay cell, fifth round: the converter on the floating chains

The fourth round's branch was not recoverable in this checkout, so the fifth round was rebuilt from the note above on branch cell5 and merged. It keeps the fourth round's scheme and changes five things, each found in block runs of the schematic or in the converter decks.

- The recharge gates of the chains now open four gates behind the chain reset (TD1 to TD4, then the TGN and TGP drivers), so that the reset has stopped every fired cell first, and the kicks follow the closing edge of TGP itself (KD1 and KD2). A kick that follows the gates' own edge cannot land while a gate is still half open. `signoff sim signoff/alltap.toml power --corner tt` gave 362.2 uW on commit 339b3ba, where the fourth round's ungated recharge gave 420.2 uW.
- The line's kick driver (one stage's KB and K inverters) was minimum size and lifted K over about 0.5 ns at ss_cold, after the cell had started. At the lowest input the kick then raced the threshold crossing, and the line nonlinearity at ss_cold was 0.74 LSB. With XKAN 0.84, XKAP 1.68, XKBN 1.0 and XKBP 3.0 um it fell to 0.38 LSB (`scripts/vdc_table.py`, kit defaults).
- A recharge gate of 1.68 um on each side bent the line at ff_hot (0.78 LSB). The nfet's channel charge at turn-off depends on VC, and the pfet's the other way. At 0.84 um a side the nonlinearity there was 0.03 LSB, but `bench/track.sp` then held 1.0 V 2.3 mV short at ss_cold (0.243 LSB), because X lagged VH through the weak pfet and shared the deficit with the hold capacitor once the switch opened. The cell's pfet gate is now 1.68 um (th_tracking 0.059 LSB at ss_cold) and its nfet gate 0.84 um. Together with the faster reset ripple below it raised active_power from 362.2 to 391.0 uW (commit 347ad10), much of it on the chains' TGP net, which the wider gate loads with about 0.75 pF. A second pfet in the line stage alone, with the cell's gate at 0.84 um, would save most of that; it was run only together with the wider devices below.
- The reset ripple down the line took about 3.9 ns to reach the last stage at tt, and the input source then had too little of the track pulse left to refill the X nodes: th_tracking was 0.200 LSB at tt with 1.3 V held 1.9 mV short. XIAP 1.68, XRR 0.84, XB1P 1.68 and XB2N 1.26 um bring the last stage's reset to 2.3 ns.
- The pfet dummy of the track-and-hold is 9.4 um. At 9.3 um the new line left 1.3 V held 0.95 mV high at ff_hot (0.101 LSB).

The block benches were wrong in three ways that moved the LSB by 1 to 4 %, and are mended. First, `scripts/vdc_table.py` ran ngspice without signoff's interpreter settings, which alone moved tu by about 7 % (it now uses them). Second, a block deck holds three to six cells on NB where the converter holds 150, whose starving gates (about 58 fF each at tt, kit model) decouple it. Every start in a block deck therefore kicked NB much harder, and the LSB at ss_cold read 1.6 % low. The benches now carry 8.5 pF on NB. Third, a chain tap with no cell after it read tu about 3 % short at tt, because the next cell's XDP gate loads a slow tap more than a fast one. Each measured tap now drives a second chain cell, as in the converter.

`python3 scripts/vdc_table.py --spread` (block runs of the schematic, commit of this note) gives the LSB at the corners and crossings. It holds within 3 % of tt at 6 of 11. The misses follow the resistor corner (I0) and the supply at ff, not the capacitor corner alone:

| Corner or crossing | tu, ps | LSB, mV | against tt |
|---|---|---|---|
| tt | 89.1 | 9.423 | 1.000 |
| ss_cold | 126.6 | 9.597 | 1.018 |
| ff_hot | 72.4 | 9.389 | 0.996 |
| ss, 1.98 V, -40 C | 114.7 | 9.405 | 0.998 |
| ff, 1.62 V, 125 C | 73.4 | 8.972 | 0.952 |
| ss_cold, resistors high, capacitors low | 74.5 | 8.794 | 0.933 |
| ss_cold, resistors low, capacitors high | 95.6 | 9.762 | 1.036 |
| ff_hot, resistors high, capacitors low | 91.6 | 9.479 | 1.006 |
| ff_hot, resistors low, capacitors high | 121.0 | 10.110 | 1.073 |
| tt, resistors and capacitors high | 129.5 | 9.678 | 1.027 |
| tt, resistors and capacitors low | 59.7 | 9.081 | 0.964 |

Smaller metering plates narrow the spread with the capacitor corner (23 plates of 0.8 um gave 1.012 and 0.979 with the passives high and low at tt, and 0.947 and 1.021 at the two ss_cold crossings). They were not taken, because the converter had been run on the 0.91 um plates. `signoff sim signoff/alltap.toml lsb` reads 9.455, 9.622 and 9.421 mV at tt, ss_cold and ff_hot, and the line nonlinearity is 0.20, 0.39 and 0.32 LSB.

The stage bench (`signoff sim signoff/alltap.toml stage --corner tt --samples 30`) gives 9.82 ps at the fourth stage on a mean step of 90.0 ps. Of this, 6.17 ps is about each sample's own mean step and 7.74 ps moves every step of a sample together. The common part comes from the one bias replica that the lines share, so it cancels against the lines' gain. `scripts/vernier_draw.py --stage-ps 6.17 --step-ps 90` puts 97.3 % of converters within INL 0.75 and DNL 0.5 LSB, against 98 %. With the mult of the kit set to 1e12 on one group at a time, the output buffer and the input phases give most of the within-sample part (9.48 to 7.68 ps with them off), the receiving stage less (9.07 ps) and the starved source least (9.34 ps). XIAN, XIRN, XB1N at 2 um, XIBP at 3.36 um and XB2P at 4 um gave 5.02 ps within and 8.61 ps at the fourth stage, but active_power 449.4 uW, so they were not kept. The line-to-chain current ratio and the gain sigma were not measured again on this cell.

In the converter (`signoff sim signoff/alltap.toml dc` at each corner, commit 347ad10, schematic, with the track-and-hold dummy at 9.3 um) dc reads 1.119 LSB at tt (codes 2 8 17 24 32 39 46 55 62), 0.881 LSB at ss_cold (3 9 17 24 32 39 46 54 61) and 0 LSB at ff_hot (2 9 17 24 32 39 46 54 61). ff_hot, which the landed cell missed at 1.475 LSB, is met, and tt misses by one code at the centre of code 9. The margin to the capture edge is 61.0, 37.6 and 67.5 ns, and the shortest time from a clock edge to a change of T[63:1] is 3.069, 5.17 and 2.323 ns. pd_current is 0.085, 0.050 and 0.282 uA at 125 C, and startup 0.70, 1.13 and 0.91 us. The cause of the miss at tt was not found in this session. The line nonlinearity at tt is -0.15 LSB at code 9, less than the converter's error there, so the chains and the coupling on NB in a conversion are the next place to look.

### Cascode bias under a firing converter

The Vernier step grew along the chains. A bow bench (`bench/bow.sp`, written by `scripts/benches.py`) fires both lines at mid-scale and all four chains from one start edge, with the bias block and nothing else on NB and NBC, and reads how far the 31 thresholds of the reference's slow and fast chains lie from their endpoint line. On the cell as landed, with 3.6 pF on NBC, it read 0.371 LSB at tt, 0.147 LSB at ss_cold and 0.506 LSB at ff_hot, and the step at tt rose from 90.2 ps at the first stage to about 98 ps at the last (`signoff sim signoff/alltap.toml bow --corner ...`, schematic, commit d33a17a). NBC fell 66.7, 60.4 and 73.3 mV while the cells fired. Every cell that starts turns on its cascode XMC, whose channel draws about 1.6 fC from NBC, and it keeps that charge until the reset, because a fired cell runs its X node down to VSS. The starved source XMS sits at about 0.17 V of drain voltage as a cell crosses its threshold at tt, close to triode, so its current follows NBC. A copy of the bench with NBC held by an ideal source read 0.015 LSB at tt, and with 10 and 20 pF more on NBC 0.115 and 0.067 LSB (copies of the deck on the netlist before the plate change).

NBC now carries eight nfet_01v8 gate capacitors of 20 by 20 um (3.1 pF each at tt, 24.8 pF together) beside the two MIM plates. They take 3,200 um2 of thin oxide, a little more than the bias's three MIM plates (2,889 um2) that can sit over them. The bow bench reads 0.057 LSB at tt, 0.035 LSB at ss_cold and 0.070 LSB at ff_hot, with NBC falling 9.9, 9.9 and 10.1 mV and mean steps of 89.0, 126.0 and 73.4 ps (commit 4862933). The gate capacitors are 3,200 um2 of thin oxide. The bench takes about 3.6 CPU minutes a corner.

The larger capacitor slowed NBC at start-up. Its fast charge, the lvt follower XFC, stops a threshold below YC, about 0.25 V under NBC's final value, and the four legs (about 4 uA) then needed about 2 us for the rest: startup read 3.25, 4.67 and 1.62 us at tt, ss_cold and ff_hot. A pfet from VDDA (XFCP, 3 by 0.5 um) now finishes the charge while the detector's output YC is high, through an inverter (XYCIN, XYCIP) whose nfet is weak, because YC settles at 0.5 to 0.7 V rather than at VSS. The first versions left NBC wrong. With a plain inverter, YCB stayed at 0.31 V at ss_cold, the pfet stayed half on and NBC settled at 1.524 V instead of 1.491 V. With the detector's pull-up XYC1 at 0.42 by 1 or 2 um, the detector never tripped at ss_cold and NBC settled at 1.552 and 1.538 V. The detector is now XYC2 and XYC3 at 0.84 um (the channel lengths of XC1 and XC2) under XYC1 at 0.42 by 4 um, so it trips below the final value at every corner. NBC then settles at 1.39898, 1.49176 and 1.29358 V, against 1.39847, 1.49079 and 1.2938 V before, and startup reads 1.19, 1.46 and 0.93 us (`signoff sim signoff/alltap.toml startup --corner ...`, commit 4862933), at least 27 % under the 2 us limit.

The changes of this issue leave the power where it was. Removing the NBU replica saved 3.22 uA (5.79 uW at 1.8 V) and the second NB replica costs 2.98 uA (5.36 uW), both from transients of the bias alone at tt; the gate capacitors draw nothing, and the NBC charge path, whose pfet is off once the detector has tripped, was not measured alone. `signoff sim signoff/alltap.toml power --corner tt` on commit 4862933 gives 391.0 uW (VDDA 342.4 uW, VREF 48.5 uW), as on commit 347ad10, so the plates and the estimate on X did not move it either. The margin to the capture edge at ss_cold is 37.7 ns (dc bench).

### Start-up with the converter's loads

`bench/startup.sp` loaded the bias with 24 stacks of an older cell on NB and 124 on NBU, where the converter puts all 150 cells (24 line stages, 124 chain cells and the two end dummies, XMS 12/1 and XMC 1/0.3) on NB and NBC and nothing on NBU. With the converter's loads on the bias as landed, startup read 1.516, 1.968 and 0.940 us at tt, ss_cold and ff_hot. The NBU replica, its fast charge, its power-down switches and its 33 um plate are gone (10 transistors, 1,089 um2 of MIM, 3.22 uA at tt). A second copy of NB's three-leg replica (XPB4 to XPB6, XCB2, XMB2) doubles NB's charge current at the same current density, so NB keeps its value (0.827868 V against 0.827869 V at tt) and settles twice as fast, for 2.98 uA. With that alone startup read 0.49, 1.14 and 0.34 us (commit 2774398), and the bias draws 0.43 uW less than before. `make wake` on commit 4862933 reads 0.5 us at tt and at ss_cold, where it read 2.0 us on commit a37937b. The planted start-up fault still fails the row at every corner (5.0 to 8.6 us, on a copy of the tree with the patch applied).

### Line stage on one plate unit

The line metered on eighteen plates of 0.91 um, under the kit's minimum MIM width of 1.0 um, and the LSB had held over the capacitor corner only because those small plates moved more with it than the 1.22 um kick plate and so made up for the devices on X. Every plate of the lines and the chains is now one 1.22 um unit: the cell's kick plate, the line stage's second kick plate, ten metering plates as one instance with m=10 (the kit's MIM honours m, 41.29 fF for eleven plates either way at tt) and two plates on each chain cell. A wire estimate of 3.4 fF on X stands for the plates' met3 in a 4 by 3 array at 2.06 um pitch (2.3 fF from the area and fringe values of the kit's Magic file) and about 13 um of met1 from the devices up to them (1.1 fF). A line stage's X then holds about 57 fF at tt (45.0 fF of MIM, the estimate and 7.4 to 10.9 fF of devices over the swing) and a chain cell's about 18.7 fF.

With one unit the ratio of CK to the line's X follows the capacitor corner only through the devices and wiring on X, about 20 % of it, against the unit's swing of +27.5 % and -23 %. `signoff sim signoff/alltap.toml lsb` read 9.386 mV at tt, 9.917 mV at ss_cold and 8.977 mV at ff_hot on the kicked fast chain, so the lsb row missed at both extremes, and `python3 scripts/vdc_table.py --spread` held 3 % at 1 of 11 corners and crossings (commit 54b0e5f); with the fast chain unkicked at VREF (commit 8e8df4c) they read 9.564, 10.314 and 8.828 mV and 1 of 11. Units of 1.0 um with eight or nine metering plates, 1.22 um with eleven, 1.5 um with eleven and 1.6 um with twelve all missed at one extreme or both. Units of 1.63 and 1.65 um with twelve plates met the row at all three corners (9.288, 9.613 and 9.134 mV at 1.63 um), but their X of about 100 fF left th_tracking at 0.93 LSB at tt, because the track pulse cannot refill twelve larger X nodes through the 1 kOhm source. On the 1.22 um unit th_tracking reads 0.057, 0.047 and 0.045 LSB at tt, ss_cold and ff_hot. The spread can come down only with less device capacitance on X or a cell that stops X discharging once it has fired, so that the track pulse refills less charge. Note for the drawing: the netlists put X on the kit MIM's first pin, which Magic's device draws as the top plate, while the plan puts X on the met3 bottom plates.

The stage bench on the new bias reads 8.48 ps at the fourth stage on a mean step of 88.9 ps (`signoff sim signoff/alltap.toml stage --corner tt --samples 30`). Taken over stages 2 to 8, 5.57 ps lies about each sample's own mean step and 7.00 ps is common to a sample, and `scripts/vernier_draw.py --stage-ps 5.57 --step-ps 88.9` holds 98.7 % of converters within INL 0.75 and DNL 0.5 LSB.

### Encoder bench and the d_cosim bridge

The first cocotb run failed every word, because the bench read the code one cycle early: the capture register and the output register put the code two clock edges after the word, as the converter's timing says. In the d_cosim deck the digital nodes t1 to t63 were the analog T1 to T63, since ngspice ignores case, and T read 3.2 V until they were renamed. Icarus's bridge packs each port into one 32-bit word, so a 65-bit input vector never reached the Verilog; the deck now has three input vectors (clock and reset, T[63:33], T[32:1]) and one output vector, in declared order, which Icarus keeps. At a 1 ps timescale the bridge printed time-reversal errors, so the encoder uses 1 ns / 100 ps. In a clone whose path held capitals, `make cosim` read code 0 for every word, because ngspice lowers the case of d_cosim's sim_args and so could not open the compiled encoder by its absolute path. The deck now names it relative to the run folder. OpenSTA's vectorless power estimate of the routed encoder, with every input toggling half the cycles, gave 397 uW, because it adds toggle rates through the adder tree as if glitches were free; the flow bench reports 90.1 uW from the activity of a gate-level run of the routed netlist on random thermometer words.

### Vernier step against the lines' gain over supply and temperature

With slow transistors and the kit's typical resistors and capacitors, the full-scale position at the centre of code 63 moves 2.32 LSB from 1.8 V and 27 C to 1.98 V and -40 C, against the 2 LSB of fs_drift (`make fsdrift CORNER=ss_typical` on commit d93fbf4, schematic, 5 ps step bound). The lines' lag OUTI - OUTR falls 2.0 % (2677 to 2623 ps) and the Vernier step 8.7 % (84.4 to 77.1 ps). The project's corners pair slow transistors with high passives, where the same supply and temperature stay under the limit, and the drift runs had not been repeated since the fifth-round cell.

The fast chain was kicked down from VREF and waited 0.14 to 0.17 V below it, only about 80 mV above the receiving threshold at ss, 1.98 V and -40 C (0.755 V). A cell's current does not start at I0. While the cell is idle its source node S sits at VSS, so when the switch closes the cascode first charges S, and the current out of X peaks at 90 to 115 uA and settles to about 80 uA some 100 to 150 ps later (a deck of one slow and one fast chain cell with the cascode's drain current saved, run during design and not committed). The fast cell crossed the threshold inside this surge, so the step followed the surge, which grows with the supply and at the cold end, rather than the metered charge 2 CK VREF. The line cells carry three times the capacitance on X and cross long after it.

Fix: the fast chain keeps all its plates on VSS and waits at VREF, and the slow chain is kicked through its kick plate and one unit plate on KS, with a pull-up of KS four times wider (32/0.35 um), so both start at least 0.24 V above the threshold and the pair still differs by 2 CK VREF (commit 8e8df4c, first tried as commit c1285b3). The case reads 0.484 LSB, and the 20 cases of five dies at the four extremes of supply and temperature read 0.084 to 0.678 LSB (the table under Results in the README). This chain was first taken back (commit a636b0f) because dc_codes read 1.017 LSB at ff_hot, but that figure came from the line through the clipped end codes: both end inputs lie past the first and last transitions there (positions -0.172 and 64.137, `.ci/run` on commit f4171f5). The dc row is now judged against the endpoint line of the transfer, through the end inputs' positions (commit f4171f5). Without the surge in the step the LSB follows the capacitor corner more closely (the converter's own LSB 9.196 / 10.03 / 8.601 mV at tt, ss_cold and ff_hot on commit c1285b3, against 9.109 / 9.697 / 8.888 mV on the kicked chains), so the lsb row, already open, moves further from its band; holding the step to the lines' capacitor corner stays the work of that row (design notes, line stage on one plate unit).
