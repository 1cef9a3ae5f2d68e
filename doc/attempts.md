# Attempts at missed limits

Each attempt at a limit of the specification that a measured run missed is recorded here with what changed, the figure and the run.

## dc_codes_tt (nine DC inputs within 1 LSB after endpoint fit, tt)

| Attempt | What changed | Figure | Run |
|---|---|---|---|
| 1 | First measurement of the row: the control rewritten with 73 transistors, the converter decks on the trapezoidal rule with a 40 ps step bound, the start latch held disarmed at the operating point, 1 ns input steps | 1.237 LSB, codes 2 9 17 25 34 41 48 57 63 for the centres of codes 2 9 17 24 32 39 46 54 61, margin to the capture edge 46.1 ns | `signoff sim signoff/alltap.toml dc --corner tt` (bench/dc.sp, schematic) |
| 2 | Cascodes at l = 0.15 um, 3.6 pF and four legs on NBC, every chain cell reset through RST at the start of the track pulse (`doc/notes.md`, memory of the previous conversion) | met: 0.881 LSB, codes 1 8 17 24 32 39 47 55 63, margin 50.5 ns | `signoff sim signoff/alltap.toml dc --corner tt` (bench/dc.sp, schematic) |
| 3 | As 2, with the kick capacitor at w = l = 1.61 um (6.2 fF) instead of 1.58 um, since the Vernier step had fallen from 150 to 105 ps with the short cascodes and the gain stood about 3.5 % high | met: 0 LSB, codes 2 9 17 24 32 39 46 54 61, margin 51.8 ns | the same, on a copy of the tree with that change, before it was committed |
| 4 | The fifth-round delay cell (floating chains kicked once from VREF after a gated recharge, the line on eighteen 0.91 um plates against a 1.22 um kick plate; design notes, delay cell, fifth round), merged because it meets dc at ff_hot and every block row but stage_mismatch | missed: 1.119 LSB, codes 2 8 17 24 32 39 46 55 62, margin 61.0 ns | `signoff sim signoff/alltap.toml dc --corner tt` on commit 347ad10 (schematic) |
| 5 | One 1.22 um plate unit with a wire estimate on X, the bias without NBU with NB's replica doubled, 24.8 pF of gate capacitance on NBC so that the thresholds no longer bow (design notes, cascode bias under a firing converter) | met: 0.509 LSB, codes 1 8 16 24 32 39 47 55 62, positions 1.704 8.827 17.011 24.237 32.483 39.718 47.065 55.414 62.429, margin 60.8 ns | `signoff sim signoff/alltap.toml dc --corner tt` on commit 4862933 (schematic) |

Before attempt 5: the lower three inputs convert exactly and the upper five read high by one to three codes. Single conversions of the same netlist from the operating point read the centres of codes 30 to 34, 46 and 61 as 30 to 34, 46 and 61 (`scripts/accuracy.py`, `scripts/convert.py`). Within the dc bench each conversion follows another. A deck of the core with its bias, control, track-and-holds and the first cell of each chain gave, at the centre of code 46, lines 1733.9 ps apart in the first conversion from the operating point, and 1659.6 ps and 1661.4 ps in a second conversion after one at code 46 and one at code 2. In that deck the previous input leaves almost nothing behind, but the first conversion from the operating point differs by about 0.6 LSB from the ones after it, so single conversions from the operating point do not stand for the dc bench. The next step is a two-conversion deck of the whole converter that saves NB, NBU, NBC, VREF, VH and VHR, since the chains and arbiters are what that core deck leaves out (among them the chains' recharge from VREF while the reference is tracked, design review row 10).

## dc_codes (the same at every corner)

| Attempt | What changed | Figure | Run |
|---|---|---|---|
| 1 | as for dc_codes_tt | 1.237 LSB at tt, 3.881 LSB at ss_cold (codes 3 14 21 27 35 42 49 57 63, margin 16.0 ns), 2.475 LSB at ff_hot (codes 0 6 15 23 33 41 49 58 63, margin 55.9 ns) | `signoff sim signoff/alltap.toml dc --corner ...` (bench/dc.sp, schematic) |
| 2 | as attempt 2 of dc_codes_tt | 0.881 LSB at tt, 1.237 LSB at ss_cold (codes 4 10 17 24 32 39 46 53 60, margin 21.8 ns), 3.475 LSB at ff_hot (codes 0 4 15 23 33 41 49 59 63, margin 61.1 ns) | `signoff sim signoff/alltap.toml dc --corner ...` (schematic) |
| 3 | as attempt 3 of dc_codes_tt | 0 LSB at tt, 1.119 LSB at ss_cold (codes 4 11 18 24 32 38 45 53 60, margin 20.1 ns), 2.475 LSB at ff_hot (codes 0 6 16 24 32 40 48 58 63, margin 61.0 ns) | the same, on a copy of the tree with that change |

The same netlist as attempt 3, remeasured with the converter decks on a 20 ps step bound instead of 40 ps (the 40 ps bound read the code positions about 1 % short of the tight reference, `doc/cost.md`); no change to the circuit, so not an attempt: 0 LSB at tt (codes 2 9 17 24 32 39 46 54 61, margin 52.0 ns), 0.525 LSB at ss_cold (codes 4 11 18 24 32 39 45 53 59, margin 22.5 ns, met), 1.475 LSB at ff_hot (codes 0 7 16 24 32 40 48 57 63, margin 61.2 ns), schematic, `.ci/run` on a clean clone of commit 76238fe. The best figure at ff_hot is 1.475 LSB.

At ff_hot the gain is about 10 % high and code 61 clips at 63, and at ss_cold the low end reads high. The row stays on the open list after three attempts; the next step is the gain of the Vernier against the lines over the corners. At ss_cold the input track-and-hold holds 1.0 V 8.2 mV short (th_tracking), which accounts for part of the error there.

The cause is now known from block runs of the landed netlist: the LSB is CK VREF/(12 CX) with CK a 1.61 um MIM plate and the bulk of CX a 4 um plate, whose edge terms move differently with the capacitor corner, and about 15 fF of the 56 fF on X are device capacitances that do not follow it, so the LSB moves +8.6 % at ss_cold and -8.7 % at ff_hot (`scripts/vdc_table.py`, `lsb_at`).

| Attempt | What changed | Figure | Run |
|---|---|---|---|
| 4 | The delay cell on like MIM units: the kick capacitor one 2.2 um unit, seven more units on a line stage's X and three on a chain cell's, smaller devices on X, the chains on NB from one replica (branch wip_cell, commit 26a75c2) | block LSB against tt -0.3 % at ff_hot and +0.3 % at ss_cold (was -8.7 % and +8.6 %), within 3 % at 8 of 11 corners and crossings; no dc figure, because the converter runs were stopped once the same netlist held 1.3 V 30 mV short at tt in `bench/track.sp` (th_tracking 3.16 LSB), and the cell was not merged | `lsb_at` of `scripts/vdc_table.py` at each corner (block runs of the schematic); `signoff sim signoff/alltap.toml track --corner tt` on that commit |
| 5 | The fourth-round cell: the chain cells recharge under the chain reset and float, the slow and fast chains kicked once by two drivers from VREF, D tied to X, X on shared drains, a wider receiving stage, the line's 22 metering plates of 0.8 um against a 1.22 um kick plate so that the capacitor corner leaves the LSB alone, the track-and-hold's pfet dummy at 9.45 um (branch wip_cell4, commit f838b86) | ff_hot met at 0.763 LSB (codes 3 9 17 24 32 39 46 54 60); tt 1.254 LSB (codes 2 8 16 24 32 39 47 55 62) and ss_cold 1.254 LSB (codes 2 9 16 24 32 39 47 55 62) missed; active_power 420.2 uW, missed (359.8 uW, met, on commit 7b4f151, whose recharge gates open after the fired cells have stopped, but whose dc at tt reads 7.475 LSB); not merged | `signoff sim signoff/alltap.toml dc` and `power --corner tt` on that commit (schematic) |
| 6 | The fifth-round cell, as attempt 4 of dc_codes_tt | tt 1.119 LSB, missed; ss_cold 0.881 LSB (codes 3 9 17 24 32 39 46 54 61, margin 37.6 ns) and ff_hot 0 LSB (codes 2 9 17 24 32 39 46 54 61, margin 67.5 ns), met; active_power 391.0 uW, met | `signoff sim signoff/alltap.toml dc` at each corner and `power --corner tt` on commit 347ad10 (schematic) |

The fifth-round cell is merged: ff_hot is met at 0 LSB and ss_cold at 0.881 LSB, and tt, met on the cell before, misses by one code at the centre of code 9 (1.119 LSB). Its cause is not found yet (design notes, delay cell, fifth round).

| Attempt | What changed | Figure | Run |
|---|---|---|---|
| 7 | As attempt 5 of dc_codes_tt | met at every corner: tt 0.509 LSB; ss_cold 0.746 LSB (codes 3 10 17 24 32 39 46 54 61, margin 37.7 ns); ff_hot 0.525 LSB (codes 0 8 16 24 32 40 47 56 63, margin 66.2 ns); active_power 391.0 uW | `signoff sim signoff/alltap.toml dc` at each corner and `power --corner tt` on commit 4862933 (schematic) |

The dc bench now prints each conversion's position. Every position lies within 0.011 LSB of its captured code at tt, 0.059 LSB at ss_cold and 0.167 LSB at ff_hot, so the thresholds sit where the mean step puts them. The converter's own LSB from the end positions is 9.109, 9.697 and 8.888 mV, and at ff_hot the end inputs land at positions 0.84 and 63.07, at the edges of the range, because one plate unit lets the LSB follow the capacitor corner (lsb, below).

The fast chains unkicked at VREF for fs_drift (commit 8e8df4c) steepen the transfer at ff_hot, where the end inputs then lie past the first and last transitions (positions -0.172 and 64.137) and read the clipped codes 0 and 63, so the line through the end codes reads 1.017 LSB. Since commit f4171f5 the row is judged against the endpoint line of the transfer, through the end inputs' positions, as the requirement's endpoint fit asks: 0.346, 0.473 and 0.213 LSB at tt, ss_cold and ff_hot (codes 1 8 16 24 32 39 47 55 62, 4 10 18 24 32 39 45 53 60 and 0 7 16 23 32 40 48 56 63; 0.509, 0.881 and 1.017 LSB against the end codes; margin 36.5 ns at ss_cold; active_power 397.0 uW), `.ci/run` on a clean clone of commit f4171f5 (schematic). That is a change of the judged line, not of the circuit, so it is not counted as an attempt.

## th_tracking (the project's own row: held input and reference within 0.1 LSB of their sources)

| Attempt | What changed | Figure | Run |
|---|---|---|---|
| 1 | A switch of twice the width, with the control of 73 transistors | 0.41 LSB at ss_cold, the error moved to 1.3 V (3.9 mV high from charge injection) | `bench/track.sp`, schematic (`doc/notes.md`) |
| 2 | CK and CKB drivers of twice the width | 0.45 LSB at ff_hot | the same |
| 3 | The pfet switch 20 um wide, its dummy trimmed to 9.3 um, 0.5 pF on the switch's source side so that the 1 kOhm input and the 100 Ohm reference see the same injection, and a track one-shot that charges through a long pfet in series with a shorter poly resistor, so that the pulse follows the transistors and no longer shrinks with the resistors | met at the three corners: 0.042 LSB tt, 0.058 LSB ss_cold, 0.092 LSB ff_hot; at the crossings 0.047 to 0.094 LSB at four and missed at two, 0.324 LSB with ff at 1.62 V and 125 C and 0.157 LSB at ff_hot with resistors high and capacitors low | `signoff sim signoff/alltap.toml track --corner ...`; the crossings with a copy of the bench with extra prints (block runs of the schematic) |

## Vernier stage mismatch (the project's target: 6 ps sigma at tt, 30 samples of `bench/stage.sp`)

The landed cell measures 18.7 ps on a 103.7 ps step (design review). None of the attempts below is in the converter: the first three left the line's X at about 100 fF a stage, and the input track-and-hold then held 1.3 V about 30 mV short at tt; the fourth mends that at the cost of the mismatch and the LSB spread (`doc/notes.md`).

| Attempt | What changed | Figure | Run |
|---|---|---|---|
| 1 | The cell on like 2.2 um MIM units, three on a chain cell's X and seven on a line stage's, smaller devices on X, the chains on NB (branch wip_cell, commit 26a75c2) | 23.1 ps on a 178 to 189 ps step (0.128 LSB); 15.9 ps common to a sample, from the shared replica; block power about -1 uW against the landed cell; LSB within 3 % at 8 of 11 corners and crossings | `signoff sim signoff/alltap.toml stage --corner tt --samples 30` on that commit (block runs of the schematic) |
| 2 | The starved current 1.5 times larger, two units on a chain cell's X, XIAN, XIRN and XB1N wider (branch wip_cell2, commit fa4e130) | 12.4 ps on a 137.5 ps step (0.090 LSB), 7.1 ps of it common to a sample; +4.5 uW; LSB within 3 % at 9 of 11 | the same on that commit |
| 3 | As 2 with every timed device two to three times wider and a 6 um kick pull-up | 9.95 ps at +105 uW against attempt 1 | the same, on a copy not committed |
| 4 | Two 1.22 um kick units, thirteen more on a line stage's X (about 65 fF) and eight on a chain cell's, the receiving stage at half width, a wider recharge gate and a faster reset ripple (branch wip_cell3, commit d4886ba) | 19.1 ps on a 98.9 ps step (0.19 LSB), 6.1 ps common to a sample; th_tracking met at the three corners (0.076 / 0.087 / 0.087 LSB); LSB within 3 % at 6 of 11; block power about +9.7 uW (estimate from one chain pair and one line stage) | the same on that commit |
| 5 | The fourth-round cell: chain cells that float after the chain reset and are kicked once by two drivers from VREF, about 19 fF on a chain X, the receiving stage at XRN 3 um, XRP 1.5 um and XRE 3 um after a split showed it gave most of the mismatch (branch wip_cell4, commit f838b86) | 6.34 ps at the fourth stage on an 86.0 ps step (0.074 LSB); 7.24 ps over the eight positions; 6.03 ps about each sample's own mean step, 4.64 ps common to a sample from the shared replica; `scripts/vernier_draw.py` 95.2 % of converters within INL and DNL at 6.34 ps (98 % wanted); not merged, because the converter misses dc at tt and ss_cold and active_power (420.2 uW) | `signoff sim signoff/alltap.toml stage --corner tt --samples 30` on that commit (block runs of the schematic) |
| 6 | The fifth-round cell (design notes), on the stage bench with the converter's load on NB | 9.82 ps at the fourth stage on a 90.0 ps step; 6.17 ps about each sample's own mean step, 7.74 ps common to a sample; vernier_draw 97.3 % at 6.17 ps | `signoff sim signoff/alltap.toml stage --corner tt --samples 30` (schematic) on the merged cell |
| 7 | As 6 with XIAN, XIRN and XB1N at 2 um, XIBP at 3.36 um and XB2P at 4 um | 8.61 ps at the fourth stage, 5.02 ps within a sample (99.5 % in vernier_draw); active_power 449.4 uW, missed, so not kept | the same bench and `power --corner tt`, on a copy of the tree |

The row stays open at 9.82 ps. Most of the remainder is common to a sample and comes from the bias replica that the lines share, so it does not reach INL and DNL, but the row counts it. The next round takes the replica's own mismatch and the power of the timed devices (design notes, delay cell, fifth round).

## lsb (the project's own row: the LSB within 3 % of 9.375 mV at every corner)

The row was met on the fifth-round cell (9.455, 9.622 and 9.421 mV) with metering plates of 0.91 um, which the kit's MIM rules do not allow. Every attempt below draws every plate of the lines and the chains from one unit of at least 1.0 um, with the 3.4 fF wire estimate on X. Figures are tt / ss_cold / ff_hot from `signoff sim signoff/alltap.toml lsb --corner ...` on copies of the tree on branch plates (block runs of the schematic).

| Attempt | What changed | Figure | Run |
|---|---|---|---|
| 1 | 1.0 um units, eight metering plates | 9.421 / 10.238 / 8.641 mV, missed at both extremes | lsb at the three corners |
| 2 | 1.0 um units, nine metering plates | 8.871 / 9.595 / 8.188 mV, missed at tt and ff_hot | the same |
| 3 | 1.22 um units, ten metering plates (kept) | 9.379 / 9.914 / 8.961 mV, missed at both extremes; th_tracking 0.058 / 0.047 / 0.044 LSB | the same, and track at the three corners |
| 4 | 1.22 um units, eleven metering plates | 8.741 / 9.229 / 8.361 mV, missed | lsb at the three corners |
| 5 | 1.5 um units, eleven metering plates | 9.573 / 9.971 / 9.337 mV, missed at ss_cold | the same |
| 6 | 1.6 um units, twelve metering plates | 9.230 / 9.562 / 9.066 mV, missed at ff_hot | the same |
| 7 | 1.63 and 1.65 um units, twelve metering plates (X about 100 fF) | met: 9.288 / 9.613 / 9.134 mV at 1.63 um; but th_tracking 0.934 / 0.858 / 0.722 LSB, missed, so not kept | lsb and track at the three corners |

On the merged netlist (commit 4862933, with the gate capacitors on NBC) the row read 9.386 / 9.917 / 8.977 mV. With the fast chain unkicked at VREF for fs_drift (commit 8e8df4c, below) it reads 9.564 / 10.314 / 8.828 mV (`.ci/run` on a clean clone of commit f4171f5), since the kicked fast chain's turn-on surge had partly made up for the capacitor corner. With one unit the spread is the share of X that is not MIM (about 20 %) times the unit's swing with the capacitor corner, and only a larger X narrows it within the tracking limit's reach of about 70 fF. The next round takes device capacitance off the line's X or stops X discharging once a line cell has fired (design notes, line stage on one plate unit).

Attempt 8, at block level only: on a copy of the tree of commit c1285b3 (the fast chain unkicked), each slow chain cell gained a pfet_01v8 in accumulation as a second kind of kick capacitor, gate on X and source, drain and body on KS, so that part of the step's charge follows the transistor corner as the devices on the line's X do, and the line stage gained metering plates to bring the LSB back. `scripts/vdc_table.py --spread` (block decks, schematic) then held 3 % of tt at 5 of 11 corners and crossings with a 0.42/0.6 um pfet and thirteen metering plates, and at 5 of 11 with 0.42/0.5 um and fourteen plates, against 1 of 11 without it. With 0.42/0.5 um and fourteen plates the capacitor corner moved the LSB by +2.2 / -2.3 % instead of +7.5 / -8.4 % (tt with the passives high and low), but the transistor corner now moved it by +5.4 % at ss_cold and -4.3 % at ff_hot. The same pfet on the fast cells, tied to VREF or VSS, did not narrow it. Neither the lsb bench nor the converter was run on it, and th_tracking with thirteen or fourteen plates is not known; it is a lead for the next attempt, not a change of the netlist.

## fs_drift (the full-scale position within 2 LSB of its own 1.8 V, 27 C value)

Figures are the drift of the position 32 + (OUTI - OUTR)/tu at the centre of code 63, slow transistors with the kit's typical resistors and capacitors at 1.98 V and -40 C against 1.8 V and 27 C, at the fsdrift deck's 5 ps step bound (schematic).

| Attempt | What changed | Figure | Run |
|---|---|---|---|
| 1 | First measurement of this die and condition, on the netlist of commit bf8114c: the fast chain kicked down from VREF, the slow chain up, one plate each | missed: 2.320 LSB (positions 66.026 and 63.706); the lines' lag fell 2.0 % and the Vernier step 8.7 % | `signoff sim bench/converter.toml fsdrift --corner ss_typical --at vdd=1.98 --at temp=-40` on commit d93fbf4 |
| 2 | The fast chain unkicked at VREF, the slow chain kicked through its kick plate and one unit plate, the KS pull-up as before (8/0.35 um) | met: 0.928 LSB (positions 66.004 and 65.076); the step fell 4.7 % | a deck of the form of `scripts/accuracy.py --fsdrift` at 5 ps, on a copy of the tree before commit c1285b3 |
| 3 | As 2, with the KS pull-up at 32/0.35 um and its driver KD1 at 1/2 um, since KS sagged 61 mV while the chains fired | met: 0.484 LSB (positions 64.109 and 63.625); the step fell 3.5 %; not kept (below) | `signoff sim bench/converter.toml fsdrift --corner ss_typical --at vdd=1.98 --at temp=-40` on commit c1285b3 |
| 4 | Attempt 3's chains put back in the shipped netlist (commit 8e8df4c, the netlist of commit c1285b3 unchanged), and the dc row judged against the endpoint line of the converter's transfer, through the end inputs' positions, instead of the line through their clipped codes (commit f4171f5) | met in all 20 cases of five dies at the four extremes of supply and temperature: at most 0.678 LSB (slow transistors, typical passives, 1.62 V and -40 C), 0.484 LSB in the row's case; dc_codes met at 0.346 / 0.473 / 0.213 LSB against the transfer's line, active_power 397.0 uW | the row's case again by `signoff sim bench/converter.toml fsdrift --corner ss_typical --at vdd=1.98 --at temp=-40` on commit f4171f5 (positions 64.109 and 63.625, as in attempt 3); the other 1.98 V cases from attempt 3's runs; the 1.62 V cases from one run a die of the deck that `signoff sim` wrote, with a 125 C conversion added, on commit 8e8df4c (the README, table under Results); dc and power from `.ci/run` on a clean clone of commit f4171f5 |

Attempt 3 held the row at the ten dies and conditions at 1.98 V that were run on its netlist (commit c1285b3, `signoff sim bench/converter.toml fsdrift --corner C --at vdd=1.98 --at temp=T`, 5 ps, schematic): 0.084 to 0.596 LSB. It was taken back (commit a636b0f) because dc_codes read 1.017 LSB at ff_hot (`signoff sim signoff/alltap.toml dc --corner ff_hot`, commit c1285b3), against the line through the codes of the first and last dc inputs. On that netlist at ff_hot both end inputs lie past the converter's first and last transitions (positions -0.172 and 64.137 in the dc run of `.ci/run` on commit f4171f5, the same netlist) and read the clipped codes 0 and 63, so that line carried the converter's gain error into the middle codes; against the line through the end positions every code lies within one code of its ideal one. The specification sets no limit on gain error, and the other losses named then, the converter's own LSB at 9.196 / 10.03 / 8.601 mV at tt, ss_cold and ff_hot (from 9.109 / 9.697 / 8.888) and the project's lsb row at 9.564 / 10.314 / 8.828 mV, bind no row of the specification; the lsb row stays open.

Attempt 4 put the chains back and judges the dc row as the requirement asks, against the endpoint line of the transfer (`scripts/dcfit.py`, README, dc row). The ten cases at 1.62 V were run on it; every one of the 20 cases is within the 1 LSB stretch goal as well.
