# alltap

alltap is a 6-bit, 10 MS/s time-domain ADC hard macro on SKY130 for the built-in self-test of a sub-GHz receiver. It digitizes on-chip RF amplitude-detector outputs over 0.7 to 1.3 V (1 LSB = 9.375 mV), from 1.62 to 1.98 V and -40 to 125 C, with no trim. A track-and-hold sets the stage delay of a 12-stage line of charge-metered current-starved cells, which races a matched line held at VREF = 1.0 V. A Vernier time-to-digital converter of four 31-cell chains and 63 sense-amplifier arbiters counts, in LSB, how far the input edge trails the reference edge.

```
 VIN --1k--[T&H]--VH--+             +--OUTI--+-- fast chain --taps--> arbiters 33..63 (B)
                      |  alltap_    |        +-- slow chain --taps--> arbiters 1..31 (B)
 VREF -----[T&H]--VHR-+  core       |        +------------------------> arbiter 32 (B)
                      |  12 + 12    +--OUTR--+-- slow chain --taps--> arbiters 33..63 (A)
 START (ctl) ---------+  cells               +-- fast chain --taps--> arbiters 1..31 (A)
                                             +------------------------> arbiter 32 (A)
 CLK, PD --[alltap_ctl]-- CK, CKB, START, RST       T[63:1] --> capture register --> ones count
 PD --[alltap_bias]-- NB, NBC                       chain cells recharge to VREF, then float;
                                                    slow chains kicked up, fast chains wait at VREF
```

## How it works

A delay cell discharges its node X, charged to its control voltage VC, with a constant, cascoded current I0 until the receiving stage trips. Its delay is CX (VC - VM)/I0 + tr, so the difference of the two line delays is 12 CX (VH - VHR)/I0 and VM and tr cancel between the lines. The chains are built from the same cell at VREF, with less capacitance on X. Every chain cell recharges to VREF while the chain reset is high and then floats. After the reset, one driver from VREF lifts the kick plate CK and one more unit plate of every slow-chain cell by VREF, while the fast-chain cells keep all their plates on VSS and wait at VREF. The two chains of a pair therefore differ by tu = 2 CK VREF/I0 a stage and the LSB rests on VREF and the ratio of CK to the line's CX, both built from one 1.22 um MIM unit. All 150 cells take their starved current from one bias replica on NB, and their cascode gates share NBC, which carries about 28 pF so that the gate charge of the cells that start does not pull the step along the chains. Arbiter 32 + k sets its bit when the input edge trails the reference edge by more than k tu. The code is the number of set bits.

Each CLK rising edge captures the previous result, then a track pulse of about 15 ns closes the track-and-hold switches, resets the lines through START and resets the arbiters. The pulse is timed by a long pfet and a poly resistor in series charging a MIM capacitor, and START rises about 1.5 ns after it ends. A line cell is lifted by about 0.2 V through its kick capacitor as it starts, so that X begins well above the receiving threshold (0.60 to 0.65 V), which the kit's lvt nfet does not allow below 0.55 V at a useful speed (`doc/notes.md`).

The encoder `alltap_enc` (SystemVerilog, `rtl/`) captures T[63:1] on the rising clock edge that starts the next conversion, counts the set bits in a Wallace tree of 54 full and 14 half adders, and registers the 6-bit code, which appears two clock cycles after its sampling instant. Both registers clear on a synchronous active-low reset.

| Port | Direction | Description |
|---|---|---|
| clk | input | conversion clock, 10 MHz |
| rst_n | input | synchronous reset, active low |
| therm[62:0] | input | arbiter outputs T63 to T1 (T1 is therm[0]) |
| code[5:0] | output | count of set bits, 0 to 63 |

## Results

Every figure below comes from the schematic, with estimated wire loads, in ngspice 45 through the kit's models. None comes from a layout, which is not drawn yet, and none from the model, which is not built yet.

The figures below come from `.ci/run` on a clean clone of commit f4171f5 (`signoff run signoff/alltap.toml`, schematic), unless the row names another run: the fifth-round delay cell with every MIM plate one 1.22 um unit and a wire estimate on each line stage's X, the fast chains unkicked at VREF, and the bias with 24.8 pF of gate capacitance on NBC and no NBU replica. The converter decks use the trapezoidal rule and a 20 ps step bound (`doc/cost.md`), which was last judged against the tight reference on an earlier netlist (commit 563432b) and not on this one.

| Row | Limit | Result | Run |
|---|---|---|---|
| startup | at most 2 us | 1.19 us tt, 1.46 us ss_cold, 0.93 us ff_hot, with the converter's 150 starving stacks on NB and NBC | bench/startup.sp |
| pd_current | at most 20 uA at 125 C | 0.283 uA at ff_hot, the largest of the three corners | bench/pd.sp |
| active_power | at most 400 uW at tt | 397.0 uW (VDDA 344.0 uW, VREF 53.1 uW), met with 3 uW to spare | bench/power.sp |
| dc_codes_tt, dc_codes | within 1 LSB after endpoint fit | nine inputs at the centres of codes 2, 9, 17, 24, 32, 39, 46, 54 and 61, driven through 1 kOhm, judged against the endpoint line of the converter's transfer, drawn through the positions 32 + (OUTI - OUTR)/tu of the first and last inputs: an input's point on that line names its ideal code, and the figure is how far the point lies outside the captured code's interval, so that it passes 1 only for a code more than one code from its ideal one. tt 0.346 LSB (codes 1 8 16 24 32 39 47 55 62), ss_cold 0.473 LSB (codes 4 10 18 24 32 39 45 53 60), ff_hot 0.213 LSB (codes 0 7 16 23 32 40 48 56 63), met. Against the line through the codes of the first and last inputs, printed beside it, 0.509 / 0.881 / 1.017 LSB; at ff_hot both end inputs lie past the first and last transitions (positions -0.172 and 64.137) and read the clipped codes 0 and 63. Every position lies within 0.209 / 0.619 / 0.255 LSB of the transfer's line and within 0.138 / 0.018 / 0.172 LSB of its code's interval; the converter's own LSB from the end positions is 9.196 / 10.03 / 8.601 mV; 59.4 / 36.5 / 65.1 ns from the last arbiter decision to the capture edge; the shortest time from a clock edge to the first change of T[63:1] 3.069 / 5.17 / 2.323 ns | bench/dc.sp, scripts/dcfit.py; `doc/attempts.md` |
| th_tracking (the project's own row) | at most 0.1 LSB | 0.057 LSB tt, 0.047 LSB ss_cold, 0.045 LSB ff_hot (met) | bench/track.sp |
| lsb (the project's own row) | 9.094 to 9.656 mV, within 3 % of 9.375 mV | 9.564 mV tt, 10.314 mV ss_cold, 8.828 mV ff_hot (missed at ss_cold and ff_hot, because one plate unit leaves the devices on X to follow the capacitor corner alone); within 3 % of tt at 1 of the 11 corners and crossings (`python3 scripts/vdc_table.py --spread`, commit 8e8df4c) | bench/lsb.sp; `doc/attempts.md` |
| stage_mismatch (the project's own row) | at most 6 ps sigma at tt, 30 samples | 8.13 ps at the fourth stage on a 90.9 ps mean step (missed) | bench/stage.sp |
| bow (the project's own row) | at most 0.1 LSB | 0.065 LSB tt, 0.041 LSB ss_cold, 0.079 LSB ff_hot (met): the 31 thresholds of the reference's chain pair against their endpoint line, with both lines and all four chains firing | bench/bow.sp |
| offset | within 2 LSB, 3 sigma about the mean | mean 0.016 LSB, sigma 0.551 LSB, mean minus and plus 3 sigma -1.638 and 1.670 LSB over 30 samples at tt (met); samples from -1.200 to 1.064 LSB | `make offset` (bench/offset.sp, outside CI, commit 76238fe's decks) |
| fs_drift | full-scale code position within 2 LSB of its own 1.8 V, 27 C value over 1.62 to 1.98 V and -40 to 125 C | met in all 20 cases of five dies at the four extremes of supply and temperature (table below): at most 0.678 LSB, with slow transistors and the kit's typical resistors and capacitors at 1.62 V and -40 C (64.303 against 63.625 at 1.8 V, 27 C), and 0.484 LSB in the case of the project's row fs_drift_ss_typical, the same die at 1.98 V and -40 C (`signoff sim bench/converter.toml fsdrift --corner ss_typical --at vdd=1.98 --at temp=-40`, commit f4171f5); every case is also within the 1 LSB stretch goal; supplies and temperatures between the extremes were not run | `signoff sim bench/converter.toml fsdrift --corner C --at vdd=V --at temp=T` (the bench of `make fsdrift`, 5 ps step bound, outside CI) and a deck of three conversions a die (table below); `doc/attempts.md` |
| wakeup | at most 2 us from the power-down release to a conversion within 1 LSB of its settled code | 0.5 us at tt, 0.5 us at ss_cold and 0.5 us at ff_hot (met) on commit f4171f5: input at the centre of code 61, samples 0.5, 1.0, 1.5, 2.0 and 3.0 us after the release gave codes 62 62 62 62 62 at tt (settled 62), 59 59 60 60 60 at ss_cold (settled 60) and 63 63 63 63 63 at ff_hot, where the settled code clips at 63 and the figure sees less; the true time lies between the figure's sample and the one before it | `make wake CORNER=...` (`scripts/wake.py` through `signoff sim bench/converter.toml wake`, outside CI) |
| inl, dnl, sndr, model_match | on the model | model not built yet; inl is missed by the built circuit as well: on the schematic at ss_cold, with no mismatch, the code positions of inputs spread over the whole range (where OUTI - OUTR falls among the Vernier thresholds) lie farther from their endpoint line than the 0.75 LSB limit, in a smooth bow that the line's block nonlinearity (0.40 LSB at ss_cold, below) does not show; no bench of the project measures this yet | `signoff/pending` |
| rtl_reset | no unknown output after reset | 0 unknown outputs (met) | `tb/reset.py` in Icarus, command bench rtl |
| flow_violations, flow_setup, flow_hold | routed with no violation, no negative slack at the slow and fast corners with a 5 % derate | 0 violations; worst setup slack 9.18 ns (slow), worst hold slack 0.34 ns (fast) | `flow/enc_flow.py`, the stock OpenROAD flow on sky130hd, command bench flow |
| encoder_power (reported) | | 90.1 uW at 10 MS/s, typical Liberty, activity from a gate-level run of the routed netlist on random thermometer words | `flow/enc_flow.py` |
| rtl_bench | bench around the model | the model is not built yet; the cocotb bench against the reference count passes (all 64 thermometer codes, 186 codes with bubbles, 2,000 fixed-seed random words) | `make rtl-check`, `signoff/pending` |

With the converter's own LSB (9.196, 10.03 and 8.601 mV at tt, ss_cold and ff_hot, from the same dc runs), the positions put code 63 below 1.3 V at tt and ff_hot and code 0 above 0.7 V at tt and ff_hot, so an input nearer either end of the range clips. The endpoint line of the transfer therefore runs through the converter's own end positions, which keep moving where the code clips, and not through clipped end codes; the dc row is judged on that line.

Full-scale drift in LSB at the centre of code 63 (1.2953 V through 1 kOhm), each die against its own conversion at 1.8 V and 27 C, on the schematic at the fsdrift deck's 5 ps step bound; in brackets the position 32 + (OUTI - OUTR)/tu and the captured code at the condition. The cases at 1.98 V are whole runs of `signoff sim bench/converter.toml fsdrift` (two conversions, the condition's and 1.8 V, 27 C) on commit c1285b3, whose netlist and fsdrift deck are the shipped ones; those runs kept only the drift, and the positions of the case marked * (the row fs_drift_ss_typical), which was run again on commit f4171f5 and gave the same positions, 64.109 and 63.625. The cases at 1.62 V ran, one run a die, the deck that `signoff sim` wrote for 1.62 V and -40 C with a second conversion at 125 C put before the 1.8 V, 27 C one, alone in ngspice with signoff's settings, on commit 8e8df4c; the 1.8 V, 27 C position of the slow die with typical passives came out at 63.625 there as in the whole run of commit c1285b3. The supplies and temperatures between the extremes were not run.

| Die (position and code at 1.8 V, 27 C) | 1.62 V, -40 C | 1.62 V, 125 C | 1.98 V, -40 C | 1.98 V, 125 C |
|---|---|---|---|---|
| tt (63.803, 63) | 0.213 (64.017, 63) | 0.266 (63.538, 63) | 0.185 | 0.516 |
| ss_cold (61.547, 61) | 0.175 (61.723, 61) | 0.096 (61.644, 61) | 0.084 | 0.345 |
| ff_hot (66.787, 63) | 0.332 (67.119, 63) | 0.371 (66.416, 63) | 0.584 | 0.596 |
| ss, typical passives (63.625, 63) | 0.678 (64.303, 63) | 0.209 (63.834, 63) | 0.484 (64.109, 63) * | 0.341 |
| ff, typical passives (63.529, 63) | 0.116 (63.413, 63) | 0.313 (63.842, 63) | 0.592 | 0.269 |

With the 40 ps step bound that the decks used before, dc read 1.119 LSB at ss_cold and 2.475 LSB at ff_hot; that bound ran the code positions about 1 % short of the tight reference's, and the 20 ps bound does not (`doc/cost.md`). Three conversions of the centre of code 46 in one run (`make sequence`, tt, 40 ps bound, before the kick capacitor trim) gave positions 46.98, 46.95 and 47.00, so a conversion no longer depends on the one before it (`doc/notes.md`).

Block figures from the design scripts and block runs (schematic):

| Figure | Value | Run |
|---|---|---|
| LSB set by the Vernier, tt at 1.62/1.98 V and -40/125 C | 9.326 to 9.730 mV (9.375 mV ideal) | `scripts/vdc_table.py` (commit 8e8df4c) |
| line nonlinearity, endpoint fit, tt / ss_cold / ff_hot | 0.20 / 0.40 / 0.26 LSB | `scripts/vdc_table.py` (commit 8e8df4c; the same through `make crossings` on commit 4862933) |
| receiving threshold VM, tt / ss_cold / ff_hot | 0.685 / 0.663 / 0.657 V | `scripts/vdc_table.py` (commits 4862933 and 8e8df4c) |
| receiving delay tr, from X at 0.6 V, tt / ss_cold / ff_hot | 140 / 424 / 107 ps | `scripts/vdc_table.py` (commit 8e8df4c; the same through `make crossings` on commit 4862933) |
| track pulse, tt / ss_cold / ff_hot, and at the six crossings | 15.2 / 24.9 / 12.5 ns; 14.7 to 23.8 ns at the crossings (ss_cold_rlch 23.8 ns, where the last control gave 16.2 ns) | block decks of the control with both track-and-holds, run during design and not committed |
| RST after CLK, tt / ss_cold / ff_hot | 2.51 / 4.19 / 1.96 ns | block decks of the control, run during design and not committed |
| arbiter time offset, sigma of 30 mismatch samples at tt; nominal at the two crossings above | 1.17 ps; -0.04 and -0.13 ps | block decks of the arbiter, run during design and not committed |
| centres of codes 28 to 36 at tt, one conversion each | read as 28 to 36; OUTI - OUTR steps by 105.8 to 108.9 ps a code, with no pull between the lines beyond about 0.025 LSB | `make scan` (commit a37937b's netlist, 20 ps step bound) |
| bias current I0, tt / ss_cold / ff_hot | 60.2 / 49.7 / 75.9 uA before the fifth-round cell; its XMS is now 12/1 against the replica's 0.42/1, about 1.5 times that, not remeasured | block decks of the bias, run during design and not committed |

The crossings that the ranges allow, from `make crossings` (`scripts/crossings.py --jobs 2`, schematic, run outside CI on commit 4862933; its benches hold no chain cell, so the fast chains unkicked at VREF since commit 8e8df4c do not reach them). The benches are `scripts/vdc_table.py` for the cell, `bench/track.sp` for the track-and-hold (th_tracking, at most 0.1 LSB) and `bench/startup.sp` for the bias (startup, at most 2 us). The three corners of the specification are run beside them and agree with `signoff sim`:

| Corner or crossing | Process | VDD | T | Resistors, capacitors | VM | tr | Line nonlinearity | Track error | Start-up |
|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical | 0.685 V | 140 ps | 0.20 LSB | 0.057 LSB | 1.19 us |
| ss_cold | ss | 1.62 V | -40 C | high | 0.663 V | 424 ps | 0.40 LSB | 0.047 LSB | 1.46 us |
| ff_hot | ff | 1.98 V | 125 C | low | 0.657 V | 107 ps | 0.26 LSB | 0.045 LSB | 0.93 us |
| ss_cold_1v98 | ss | 1.98 V | -40 C | high | 0.755 V | 79 ps | 0.59 LSB | 0.162 LSB | 1.78 us |
| ff_hot_1v62 | ff | 1.62 V | 125 C | low | 0.602 V | 201 ps | 0.69 LSB | 0.304 LSB | 1.54 us |
| ss_cold_rhcl | ss | 1.62 V | -40 C | resistors high, capacitors low | 0.663 V | 385 ps | 0.67 LSB | 0.041 LSB | 1.43 us |
| ss_cold_rlch | ss | 1.62 V | -40 C | resistors low, capacitors high | 0.663 V | 394 ps | 0.45 LSB | 0.075 LSB | 1.04 us |
| ff_hot_rhcl | ff | 1.98 V | 125 C | resistors high, capacitors low | 0.657 V | 101 ps | 0.35 LSB | 0.131 LSB | 1.43 us |
| ff_hot_rlch | ff | 1.98 V | 125 C | resistors low, capacitors high | 0.657 V | 95 ps | 0.03 LSB | 0.055 LSB | 0.93 us |

Start-up holds at every crossing, within 1.5 us at the corners of the specification and within 1.78 us at the crossings. th_tracking is met at the three corners and three crossings, and missed with ss at 1.98 V and -40 C, with ff at 1.62 V and 125 C, and at ff_hot with resistors high and capacitors low.

## Use

The tools that the project needs are ngspice, the SKY130 kit under `$PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off command (`signoff help`). Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed is on the open list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make convert` | sets up, then converts the nine DC inputs at the typical corner, one single-conversion run each side by side, and prints the codes and the endpoint-fit error (`CORNER=ss_cold` for another corner) |
| `make test` | sets up, then runs the unit tests and `signoff run signoff/alltap.toml`, and prints the open list |
| `make dc`, `make power` | one converter bench of CI at one corner (`CORNER=...`) |
| `make offset`, `make wake`, `make fsdrift` | the converter benches that do not fit in CI yet (`CORNER=...`; fsdrift also at `ss_typical` and `ff_typical`, slow and fast transistors with typical resistors and capacitors) |
| `make restart` | the wake bench's segments against one continuous run (`doc/cost.md`) |
| `make crossings` | the shortest bench of the cell, the track-and-hold and the bias at the crossings of the ranges |
| `make scan` | converts the centres of codes 28 to 36 and prints each code and OUTI - OUTR |
| `make accuracy` | one conversion at a tight reference and at candidate simulator settings, with CPU time and memory (`doc/cost.md`) |
| `make fsdrift-accuracy` | the fsdrift deck at candidate step bounds against a 2.5 ps reference, at one die and condition (`FSDRIFT_CASE=ss:typical:1.98:-40`) |
| `make tables` | gm/ID tables and the delay table of the cell |
| `make rtl-check`, `make rtl-reset` | the encoder's cocotb bench against the reference count, and its reset test, in Icarus |
| `make flow` | the stock OpenROAD flow on the encoder, with its violations, slacks and power |
| `make cosim` | the capture register and encoder through d_cosim in ngspice, on thermometer words driven through real edges (`CORNER=...`) |
| `make dc-mismatch` | the dc bench on two fixed-seed mismatch samples and a nominal run at one corner |

`.ci/run` does what `make test` does, for every configuration in `signoff/`.

## Files

| Folder | Contents |
|---|---|
| `spice/` | one block a file: alltap_vdc, alltap_line, alltap_core, alltap_th, alltap_arb, alltap_tdc (written by `scripts/tdc_netlist.py`), alltap_bias, alltap_ctl, alltap_afe |
| `bench/` | ngspice testbenches; dc, power, pd, fsdrift and offset and the block benches lsb, stage and bow are written by `scripts/benches.py`; the wake bench is a command bench, `scripts/wake.py` |
| `scripts/` | gm/ID and delay tables, bench measurements, netlist writers, the wake bench, the crossings |
| `signoff/` | configuration, locked limits, open list |
| `doc/` | design review, design notes, limit attempts, simulation cost |
| `rtl/` | the encoder alltap_enc (written by `scripts/enc_tree.py`) |
| `tb/` | the encoder's cocotb bench and reset test |
| `flow/` | the stock OpenROAD flow of the encoder, its constraints and report readers |
| `tests/` | unit tests of the measurements, planted faults |
