# Simulation cost

Every figure here was taken on this project's 8-core, 24 GB machine with ngspice 45, one thread for each run, and several runs side by side as noted. The CPU time of one run depends on the load: the same gear run at the centre of code 17 took 411 s and 517 s beside different runs, so figures from different loads are compared only roughly.

## What one conversion costs

A single-conversion run of the whole converter (alltap_afe with its 63 capture flops) at tt spends its CPU in three parts. With the trapezoidal rule and a 40 ps step bound, after the control rewrite below, these were about 30 s to read and expand the netlist (every kit transistor is a subcircuit with its own copy of the model bins), about a minute for the operating point, and the rest in the transient of 126 ns (20 ns of idle time, one conversion and its capture). Every Newton iteration evaluates every transistor, at 20 to 27 ms an iteration for the whole converter, so the cost of a conversion is its iteration count. Memory follows the transistor count: 4.44 GB a run before the control rewrite and 3.94 GB after it.

## Integration settings

The settings were judged by the fractional code position 32 + (OUTI - OUTR)/tu, with tu the mean Vernier step of the four chains of the same conversion, and by every arbiter decision and captured bit, against a tight reference: the trapezoidal rule, trtol 1 and a 20 ps step bound. A setting holds where the position is within 0.1 LSB of the reference and every bit is the same at the centres of codes 2, 17, 46 and 61.

The first search ran on the netlist with the previous control (845 transistors), with decks of the same form as `scripts/accuracy.py`, two to five runs side by side. Each cell gives the position and, in brackets, the captured code.

| Setting | Code 2 | Code 17 | Code 46 | Code 61 | CPU s | Transient iterations |
|---|---|---|---|---|---|---|
| reference: trap, trtol 1, 20 ps | 8.625 (2) | 20.728 (17) | 43.255 (46) | 55.143 (60) | 856 to 929 | 26,300 to 27,300 |
| gear, 200 ps | 8.255 (1) | 20.811 (17) | 43.621 (47) | 55.711 (61) | 411 to 517 | 12,000 to 12,300 |
| gear, 100 ps | | | | 56.284 (63) | 475 | 15,248 |
| gear, 50 ps | | | | 55.293 (61) | 423 | 13,233 |
| gear, 500 ps | | 20.638 (16) | | | 406 | 11,879 |
| trap, 200 ps | | 22.244 (19) | | | 294 | 7,678 |
| trap, 100 ps | | | | 54.450 (59) | 294 | 8,630 |
| trap, 70 ps | | | | 55.839 (61) | 427 | 10,089 |
| trap, 50 ps | 8.741 (2) | 20.603 (17) | 43.347 (46) | 55.121 (60) | 364 to 454 | 10,900 to 11,100 |
| trap, 40 ps | 8.580 (2) | 20.623 (17) | | | 489 to 507 | 13,000 |
| trap, trtol 3, 50 ps | 8.504 (2) | 20.936 (17) | | | 519 to 542 | 14,000 |

Gear at 200 ps, which had looked usable on a single input near mid-scale, moved the code at three of the four inputs. Gear does not converge towards the reference as its step bound shrinks (100 ps was worse than 200 ps), while the trapezoidal rule does, and with few rejected timepoints (60 of 2,600 at 50 ps, against 730 of 2,500 for gear at 200 ps). The trapezoidal rule at 50 ps came within 0.125 LSB and at 40 ps within 0.105 LSB at the inputs run, which is about the scatter between the settings near the reference itself (trtol 3 at 50 ps was further off than trtol 7). The converter decks then used the trapezoidal rule with a 40 ps step bound, set once in `scripts/benches.py`.

On the netlist before the fix of the memory of the previous conversion, `make accuracy` (`scripts/accuracy.py --settings reference,trap_40p`, two runs side by side) gave:

| Setting | Code 2 | Code 17 | Code 46 | Code 61 | CPU s, each of four or five runs side by side |
|---|---|---|---|---|---|
| reference: trap, trtol 1, 20 ps | 8.708 (2) | 20.870 (17) | 43.317 (46) | 55.222 (60) | 738 to 763 |
| trap, 40 ps | 8.694 (2) | 20.910 (17) | 43.398 (46) | 55.351 (61) | 306 to 389 |
| trap, 30 ps | | | 43.227 (46) | 55.314 (61) | 446 to 471 |

At the trapezoidal rule with 40 ps the positions are within 0.129 LSB of the reference and the bar is missed at the centre of code 61, where arbiter 61 decides the other way (code 61 against 60). The reference's input there sits at that arbiter's transition: at 30 ps the position is within 0.093 LSB and the same arbiter still differs, at 30 % more CPU. The converter decks kept 40 ps, with the miss stated; the table below, on the present netlist, replaced it. Every run took 3.94 GB.

On the netlist with the reset input on every cell, the short cascodes and the 6.2 fF kick capacitor (commit 6e55c4e), `scripts/accuracy.py --settings reference,trap_40p,trap_trtol1_1n,trap_trtol1_200p --jobs 5` and then `--settings reference,trap_trtol1_40p,trap_20p --reuse --jobs 5` gave, with the position 32 + (OUTI - OUTR)/tu, the captured code in brackets, its difference from the reference, and whether every arbiter bit and captured bit is the reference's. Five runs side by side, tt, one conversion from the operating point each; the transient timepoints and iterations come from ngspice's `rusage all`:

| Setting | Code 2 | Code 17 | Code 46 | Code 61 | Every bit the same | CPU s | Accepted (rejected) timepoints | Transient iterations |
|---|---|---|---|---|---|---|---|---|
| reference: trap, trtol 1, 20 ps | 2.530 (2) | 17.711 (17) | 46.573 (46) | 61.701 (62) | | 601 to 662 | 6,550 to 6,590 | 20,600 to 22,700 |
| trap, 40 ps | 2.702 (2), +0.172 | 17.738 (17), +0.027 | 46.424 (46), -0.149 | 61.378 (61), -0.324 | no, at code 61 | 323 to 378 | 3,179 (4) | 10,800 to 11,400 |
| trap, trtol 1, 40 ps | 2.621 (2), +0.091 | 17.726 (17), +0.015 | 46.443 (46), -0.130 | 61.724 (62), +0.023 | yes | 494 to 534 | | |
| trap, trtol 1, 200 ps | 2.664 (2), +0.134 | 17.857 (17), +0.146 | 46.524 (46), -0.049 | 61.656 (61), -0.046 | no, at code 61 | 383 to 405 | 2,280 to 2,380 (770 to 820) | 12,400 to 13,100 |
| trap, trtol 1, 1 ns | 2.809 (2), +0.279 | 17.837 (17), +0.125 | 46.544 (46), -0.029 | 61.417 (61), -0.284 | no, at code 61 | 373 to 393 | 1,990 to 2,080 (about 820) | 11,900 to 12,500 |
| trap, 20 ps | 2.557 (2), +0.027 | 17.715 (17), +0.003 | 46.535 (46), -0.038 | 61.721 (62), +0.019 | yes | 592 to 659 | | |
| trap, 25 ps | 2.572 (2), +0.042 | | | 61.604 (61), -0.097 | no, at code 61 (arbiter 62) | 553 to 572, two runs beside the end of a CI run | | |

On this netlist the 40 ps bound misses the bar by more than before: its positions run about 1 % short of the reference's span (+0.17 LSB at code 2, -0.32 at code 61), so it reads the gain low, and at code 61 it captures 61 where the reference captures 62. Tightening the truncation error instead of the step (trtol 1 with a 200 ps or 1 ns bound) gives fewer accepted timepoints, but about a third of all timepoints are rejected and each accepted one takes six iterations, so the cost is no lower and the positions are no better. trtol 1 with the 40 ps bound comes within 0.130 LSB with every bit the same, at 1.5 times the CPU. A 25 ps bound, run afterwards at the two ends (`--settings reference,trap_25p --codes 61,2 --reuse --jobs 2`), misses at code 61, where arbiter 62 decides the other way, at only about 10 % less CPU. The trapezoidal rule with a 20 ps bound and the default trtol holds: every position within 0.038 LSB of the reference and every bit the same, at about the reference's cost. **The converter decks use the trapezoidal rule with a 20 ps step bound** (`SETTINGS` in `scripts/benches.py`), chosen by this table and not by cost; the 40 ps bound that the decks used before is kept in the table as the measured miss.

Where the CPU goes (`rusage all`, trap 40 ps at the centre of code 17, one of two runs side by side): 286 s in all, of which 19 s expand the subcircuits, 7 s parse the netlist, about 6 s find the operating point and 261 s run the transient. Of the transient, 202 s (77 %) load the matrix, that is, evaluate every device at every Newton iteration (18.6 ms an iteration for 34,620 equations), 19 s factor it and 6 s solve it. The decks already use KLU (`.option klu`); the same deck on Sparse 1.3, ngspice's default on this machine, had not finished its transient when the KLU run was done. Every timepoint at 40 ps is set by the step bound (3,179 accepted, 4 rejected), so the cost of a conversion is its length in time over the step bound, times about 3.4 Newton iterations, times one evaluation of every transistor.

## The fsdrift step bound

The full-scale position moves with the step bound more than the dc codes do, so `bench/fsdrift.sp` takes its own bound (`FSDRIFT_TMAX` in `scripts/benches.py`). It was judged on the netlist of commit bf8114c with slow transistors and typical passives at 1.98 V and -40 C against 1.8 V and 27 C, the case that failed the row there, against a 2.5 ps reference whose conversions stop at 85 ns, after the last chain taps and before the capture. Four runs side by side, decks of the form that `scripts/accuracy.py --fsdrift` writes (`make fsdrift-accuracy`), schematic:

| Step bound | Position at 1.98 V, -40 C | Position at 1.8 V, 27 C | Drift, LSB | Worst difference from the reference | CPU s, two conversions |
|---|---|---|---|---|---|
| 2.5 ps, reference | 66.003 | 63.699 | 2.304 | | 6,445 (to 85 ns) |
| 5 ps | 66.026 | 63.706 | 2.320 | 0.023 | 4,943 |
| 10 ps | 66.090 | 63.716 | 2.374 | 0.087 | 2,699 |
| 20 ps | 65.685 | 63.766 | 1.920 | 0.384 | 1,388 |

The 20 ps bound of the other converter decks reads the drift 0.38 LSB low here. The deck uses 5 ps, which holds within 0.023 LSB; 10 ps holds within 0.087 LSB, too close to the 0.1 LSB bar to carry to the next netlist. A run of two conversions at 5 ps costs about 80 CPU minutes with five runs side by side.

On the chains of commit c1285b3 (the fast chain unkicked) the same case read 64.101, 63.618 and 0.483 LSB at the reference (`python3 scripts/accuracy.py --fsdrift ss:typical:1.98:-40 --bounds 2.5p`, 5,528 CPU s) against 64.109, 63.625 and 0.484 LSB from `make fsdrift` at 5 ps, so the bound held within 0.008 LSB there too. The fsdrift runs of that netlist, two conversions at 5 ps with five converter runs side by side, took 69 to 84 minutes of wall time each. That netlist is the shipped one again since commit 8e8df4c. The ten cases at 1.62 V ran on it as five runs, one a die, of the deck that `signoff sim` wrote for 1.62 V and -40 C with a conversion at 125 C put before the 1.8 V, 27 C one: three conversions at 5 ps each, five runs side by side and nothing else on the machine, took 5,560 s of CPU and wall time each, about 1,850 CPU s a conversion, and held 3.85 GB each.

## The wake bench in segments

A run of ngspice keeps one step bound from start to end (a control `tran` fixes it, and options changed before a `resume` do not reach it), so a single wake run at the converter's 20 ps bound would spend on its 3 us of idle time about as much as 30 conversions. The wake bench (`scripts/wake.py`, a command bench of `bench/converter.toml`) therefore runs in segments, each a run of its own: every idle stretch, with the clock held low, at a 1 ns bound, and every sampled conversion at the converter's 20 ps bound, from 2 ns before its clock edge to 10 ns after the edge that captures it. Each segment writes every node voltage over its last nanosecond (`save all` with a start time, an ASCII raw file), and the next one starts from the last of them as `.ic` of every circuit node without `uic`, so that its operating point holds them; only the devices' internal body nodes are left to that operating point.

`make restart` (`scripts/restart.py --idle 1n,200p --jobs 3`, tt, three runs side by side beside two fsdrift runs) compared the first sampled conversion, 0.5 us after the release at the centre of code 61, with one continuous run from the power-down operating point at the 20 ps bound throughout:

| Run | Position | Captured code | CPU s (idle stretch, conversion) | Every bit the same |
|---|---|---|---|---|
| reference: one run, 20 ps throughout | 56.129 | 56 | 2386 | |
| idle stretch at 1 ns, conversion restarted from its node voltages | 56.093, -0.036 | 56 | 81, 649 | yes |
| idle stretch at 200 ps, conversion restarted from its node voltages | 56.118, -0.011 | 56 | 237, 729 | yes |

Both hold the accuracy bar of the table above (within 0.1 LSB, every bit the same) at a conversion taken while the bias is still moving, where a wrong restart or idle step would show most. **The idle stretches run at 1 ns** (`IDLE_TMAX` in `scripts/wake.py`): 598 ns of idle time, with the power-down release in it, cost 81 CPU s, against about 1,740 s in the continuous run (its 2,386 s less the 649 s of the restarted conversion, an estimate), so the idle time no longer costs as much as the conversions.

`make wake` on commit a37937b (`signoff sim bench/converter.toml wake --corner C`, the three corners side by side beside two fsdrift runs) took 4,550 CPU s at tt (1 h 16 min of wall time), 4,698 CPU s at ss_cold (1 h 18 min) and 4,344 CPU s at ff_hot (1 h 12 min). Of each, six conversions (the settled one and five samples) took 480 to 685 CPU s apiece and the five idle stretches 110 to 360 CPU s apiece, the longest for the 888 ns from 2.2 to 3.1 us; a run holds one converter's memory at a time. Its three runs would need three more memory slots for 72 to 78 minutes beside dc's three runs and power's, on a machine with five, which would take CI well past the 100 minutes that every landing must stay under, so it stays outside.

## Block benches of the delay cell

The lsb and stage benches run in CI beside dc and power, at a 5 ps step bound. The lsb bench (two transients of 10 ns) takes about 4 CPU s at each corner, signoff included. A stage sample (two nine-cell chains, eight arbiters and the bias, about 630 transistors) takes 10 to 16 CPU s alone, depending on the load of the machine, and its transient stops once the eighth slow tap is high, which saves about a fifth against running on to 18 ns. The 30 samples at tt took 366 CPU s in all (about 12 s a sample), two side by side, and 3 min 8 s of wall time (commit a88ccf2).

## Levers

| Lever | What it gave |
|---|---|
| control rewritten: RC one-shot and hand-drawn drivers instead of 42 delay buffers and ten clkbuf_16 (845 to 73 transistors) | memory from 4.44 to 3.94 GB a run; CPU of a single-conversion run at trap 40 ps from 489 and 507 s to 333 and 306 s (codes 17 and 2, four or five runs side by side each time) |
| start latch held at 0 V by `.ic` at the operating point | the operating point converges by dynamic gmin stepping; with a nodeset alone one run in two fell back to a transient operating point and doubled its CPU time (`doc/notes.md`) |
| `bypass=1` from 1 ns into the transient (set after a `stop`) | gear at 200 ps: no fewer iterations (11,927 against 12,054), and a position 0.43 LSB from the same setting without it; not used |
| `itl4=30` | the same iterations and result to the last digit; not used |
| trtol 3 instead of the default 7 (trap, 50 ps) | 26 % more iterations and a larger error; not used |
| the capture flops replaced by capacitors | not tried here; the benches must keep them, and an earlier measurement gave 5 % of time and 0.8 GB |
| KLU in place of Sparse 1.3 | already in every converter deck (`.option klu`); on Sparse 1.3 the same conversion had not finished its transient when the KLU run had |
| truncation error tightened instead of the step bound (trtol 1 with a 200 ps or 1 ns bound) | a third fewer accepted timepoints, but a third of all timepoints rejected and about six iterations each: 12,000 to 13,000 iterations against 11,000 at 40 ps, and positions no closer to the reference; not used |
| kick drivers folded into the delay cell (344 transistors) | not tried; every chain cell takes its kick from one of the two drivers outside the cells, so that every tap sees the same load, and a cell-internal driver would load the two chains' input phases differently |

The bow bench (both lines, all four chains and their drivers, the bias, about 3,200 transistors and no arbiters, at a 5 ps step bound until the last slow tap is high) took 3 min 36 s of CPU at tt, one run alone (commit of the bench, `signoff sim signoff/alltap.toml bow --corner tt`). Its three corners run in CI beside the dc runs and add no wall time there.

## Budget

The dc runs in `signoff sim` (nine conversions from one operating point, five runs side by side) took 37.7 min of CPU at tt, 42.2 min at ss_cold and 37.8 min at ff_hot, and the power run (three conversions at tt) 11.9 min. One conversion inside a bench therefore costs about 240 s at tt with the machine shared five ways, and about 215 s in the power run. Against the plan's budget of about 6300 + 150 t process seconds this gives about 42,000 process seconds, or about 160 minutes on five memory slots with the plan's 15 % for packing, beyond the CI limit of 120 minutes.

The plan's target of at most 110 s of CPU for one conversion at tt is not met: with the settings chosen above, a conversion costs about 240 s. The converter benches therefore go into CI in part: dc (three runs of nine conversions), the first in the plan's order, and power (one run of three conversions at tt), which is cheap, are in `signoff/alltap.toml`. offset, wake and fsdrift stay outside CI as make targets (`make offset`, `make wake`, `make fsdrift`, from `bench/converter.toml`), with their rows on the open list. The offset bench still has to be rebuilt with the chains' draw on VREF and the bracketed bisection, and the wake bench with gated conversions past 2 us, before their cost can be set against the budget.

With the 20 ps bound that the table above now requires, a conversion costs about as much as the reference, 590 to 660 CPU s with five runs side by side against 320 to 380 s at 40 ps, so the target of 110 s is missed by a factor of five to six. The levers that remain are transistors: the 63 capture flops (1,512 transistors, which the benches must keep) and the chains' kick drivers (496). Together they are under a third of the iterations' cost, so no lever measured or left would bring a conversion to the target; the plan's budget does not hold with this circuit and these settings. dc at the three corners and power at tt stay in CI, which then takes 71 to 91 minutes (below, with and without other runs beside it); offset, wake and fsdrift stay outside it, since any one of them would take CI to or past the 100 minutes that every landing must stay under (fsdrift's twelve runs of about 18 minutes each, for instance, would fill the two slots beside dc's three for about 70 minutes and still leave about half of them).

## CI

`.ci/run` on a clean clone of main (commit db83c51), with an empty HOME, took 44 min 57 s of wall time and 138 min of CPU, with `signoff run -j 5`: the unit tests, then `signoff run signoff/alltap.toml` with dc at the three corners, power at tt, pd, startup and track at the three corners, and the planted start-up fault. The three dc runs set the wall time. It ends in SIGNOFF OPEN, with every failing row on the open list.

After the fix of the memory of the previous conversion (commit 52e6e6d: reset input on every cell, short cascodes, 3.6 pF on NBC), `.ci/run` on a clean clone with an empty HOME took 36 min 28 s of wall time and 116 min of CPU with `signoff run -j 5`, with the same benches as above. A converter run now holds 4.14 GB. Three conversions in one run (`make sequence`, tt, one run beside three dc runs and a power run) took 804 CPU s with the operating point, so one conversion still costs about 240 CPU s, against the plan's 110 s.

The rebuilt offset bench (the mid-scale path with all four chains, four conversions a sample) took 972 CPU s for two samples at tt, about 8 minutes a sample, so its 30 samples would add about 4 CPU hours and it stays outside CI. `signoff sim` runs the samples of a row side by side on every core unless given `-j`: eight samples of 2.4 GB each started at once and the kernel killed two dc runs beside them, so `make offset` must be run with the machine otherwise idle. The rebuilt wake bench holds 3 us of idle time under the 40 ps step bound, which would cost about as much as 15 conversions; it has not been run.

With the 20 ps step bound (commit 76238fe), `.ci/run` on a clean clone with an empty HOME took 91 min 23 s of wall time and 295 min of CPU with `signoff run -j 5`, the same benches as above, and ended SIGNOFF OPEN with exit 0. The three dc runs set the wall time, at about 85 to 91 CPU minutes each (nine conversions, about 570 s each), and the power run took about 33 minutes. The machine was not idle throughout: for the last 50 minutes three offset samples and then two single-conversion runs of `scripts/accuracy.py` ran beside it, so the wall time alone would be somewhat shorter. This is 9 minutes under the 100 minutes that every landing must stay under and 31 minutes over the 60 minutes aimed at, with only dc and power of the converter benches in it.


`.ci/run` on a clean clone of commit eca18b8 (the same netlist and converter decks, with the wake bench rebuilt outside CI), with an empty HOME, took 71 min 14 s of wall time and 234 min of CPU with `signoff run -j 5`, ended SIGNOFF OPEN with exit 0, and gave the same figures as the run above. Beside it ran only five single conversions of `make scan`, one at a time, so this is close to the wall time of CI alone: 29 minutes under the 100 minutes that every landing must stay under, and 11 minutes over the 60 minutes that the plan allows, with only dc and power of the converter benches in it.

`make offset` on commit 76238fe's decks (`signoff sim bench/converter.toml offset --corner tt -j 8`, the machine otherwise idle) ran the 30 samples eight at a time in about 82 minutes of wall time, about 20 CPU minutes a sample at the 20 ps bound; each run held about 2.4 GB. In CI it would add about 600 CPU minutes, or about two hours on five memory slots, so it stays outside.

`make fsdrift` on commit a37937b's decks (`signoff sim bench/converter.toml fsdrift --corner C`, four runs a corner of two conversions each, one at the row's supply and temperature and one at 1.8 V and 27 C) took 4,042 CPU s at tt (four runs side by side, 17 min 25 s), 4,653 CPU s at ss_cold (two side by side, 39 min 28 s) and 4,320 CPU s at ff_hot (two invocations of two runs one after the other, `--at vdd=1.62` and `--at vdd=1.98`, beside the wake runs), about 217 CPU minutes for the twelve runs, or about 540 s a conversion. In CI it would add about 45 minutes of wall time on five memory slots beside dc and power, so it stays outside.

`.ci/run` on a clean clone of commit 54356ae (the mended track-and-hold and control, the encoder with its rtl and flow benches and the d_cosim deck, the same cell, bias and TDC), with an empty HOME, took 71 min 2 s of wall time with `signoff run -j 5` and ended SIGNOFF OPEN with exit 0. The three dc runs set it, at 65 to 71 minutes each; the power run took 27 minutes, the flow bench about 1.5 minutes (the stock flow 89 s), the rtl bench and the d_cosim deck (10.5 s) seconds. The helpers' block runs of the delay cell ran beside it on two cores, so the wall time alone would be a little shorter. The new benches cost CI almost nothing; the bound is still the nine-conversion dc run.

`.ci/run` on a clean clone of commit 759ac61 (the same netlists as 54356ae; documents only since), with an empty HOME, took 69 min 20 s of wall time and ended SIGNOFF OPEN with exit 0, with the same dc figures (0, 0.509 and 1.475 LSB at tt, ss_cold and ff_hot). Beside it ran converter runs of the cell branch (a power run in its first 10 minutes, another from its 33rd to its 58th minute, a dc run at tt from its 59th) and a few block runs, so the wall time alone would be a little shorter; 31 minutes under the 100 minutes that every landing must stay under.

`make accuracy` on commit 563432b's netlist (the mended track-and-hold and control, `python3 scripts/accuracy.py --settings reference,trap_20p --jobs 5`, tt, schematic, five runs side by side beside two block runs) at the centres of codes 2, 9, 17, 46, 54 and 61:

| Input, centre of code | Reference position | 20 ps position | Captured code, both | Reference CPU s | 20 ps CPU s |
|---|---|---|---|---|---|
| 2 | 2.490 | 2.521 | 2 | 543 | 482 |
| 9 | 9.563 | 9.571 | 9 | 550 | 479 |
| 17 | 17.554 | 17.593 | 17 | 551 | 492 |
| 46 | 46.491 | 46.471 | 46 | 575 | 503 |
| 54 | 54.492 | 54.473 | 54 | 574 | 530 |
| 61 | 61.512 | 61.510 | 61 | 551 | 527 |

The 20 ps bound holds: every position within 0.039 LSB of the reference and every bit the same. A conversion costs about 480 to 530 CPU s at it, with the operating point, and a run holds 4.14 GB.


`.ci/run` on a clean clone of commit 7506794 (the fifth-round delay cell, the lsb and stage benches in CI), with an empty HOME, took 87 min 58 s of wall time with `signoff run -j 5` and ended SIGNOFF OPEN with exit 0. It gave the same figures as the `signoff sim` runs: dc 1.119, 0.881 and 0 LSB at tt, ss_cold and ff_hot, active_power 391.0 uW, lsb 9.455, 9.622 and 9.421 mV, th_tracking 0.054, 0.059 and 0.067 LSB, and stage_mismatch 9.82 ps. The three dc runs set the wall time: they started 1 minute into the run and ended after 86 to 91 minutes, against about 65 minutes on the cell before. The new netlist holds about 480 more MIM instances and the chains' recharge and kick drivers, but the CPU of one conversion was not measured on it. That leaves 12 minutes under the 100 minutes that every landing must stay under, so the next cell change has to be costed before it is merged. Nothing else ran on the machine.

On commit 4862933 (one plate unit, the bias without NBU and with the gate capacitors on NBC) the sampled conversions of `make wake` took 467 to 634 CPU s at tt and 536 to 676 CPU s at ss_cold, each with its operating point or restart, beside the three dc runs and a power run, and each wake run took 4,194 CPU s at tt and 4,523 CPU s at ss_cold. One conversion therefore still costs about 500 to 600 CPU s, against the plan's 110 s. The dc runs of the same commit, five converter runs side by side, took 60 to 62 minutes of wall time, with two wake runs and block runs beside them.

`.ci/run` on a clean clone of commit 31a7b3f (the netlist of commit 4862933, with the bow bench in CI), with an empty HOME, took 69 min 39 s of wall time with `signoff run -j 5` and ended SIGNOFF OPEN with exit 0. It reproduced the `signoff sim` figures: dc 0.509, 0.746 and 0.525 LSB at tt, ss_cold and ff_hot, active_power 391.0 uW, startup at most 1.46 us, bow at most 0.070 LSB, lsb and stage_mismatch missed as listed. The spec group took 4,146 s, set by the three dc runs, which ran about 70 minutes from the start. Nothing else ran on the machine. Its CPU time was not recorded. That leaves 30 minutes under the 100 minutes that every landing must stay under.

The landing's CI of commit ce6600f (the chains of commit c1285b3, taken back by commit a636b0f and put back by commit 8e8df4c) took 6,580 s, 110 minutes, and ended SIGNOFF FAIL on dc_codes at ff_hot, then judged against the line through the end codes; its spec group took 6,508 s. That is 10 minutes over the 100 minutes that every landing must stay under. It does not come from these chains: one conversion of the centre of code 46 at tt (the deck of `scripts/accuracy.py`, trap, 20 ps bound, five runs side by side) took 620 CPU s on the kicked chains of commit d93fbf4 and 632 CPU s on the unkicked ones, with the same 6,326 timepoints and 19,520 and 19,732 Newton iterations. On the same machine and day the dc runs of the unkicked chains, with two fsdrift runs beside them, took 5,294, 5,403 and 5,475 s at tt, ss_cold and ff_hot (`signoff sim signoff/alltap.toml dc --corner C`), against 60 to 71 minutes for the dc runs of commit 4862933's netlist on other days, so on that day the machine ran conversions about 30 % slower than on those days.

`.ci/run` on a clean clone of commit a8bd98a (the kicked chains again, the netlist of commit 4862933, with the fsdrift bench's own step bound outside CI), with an empty HOME, took 4,936 s, 82 min 16 s, of wall time and ended SIGNOFF OPEN with exit 0; its spec group took 4,891 s. `make jobs` gave 4, since an fsdrift run held one converter's memory when it started, so dc's three runs shared the machine with one slot that ran power, pd, the flow, rtl, lsb, stage, bow, startup and track one after another, and the dc runs set the wall time at about 83 minutes. Beside it ran two fsdrift runs one after the other and, for about 15 minutes, block runs of `scripts/vdc_table.py`. It reproduced the figures of the README: dc 0.509, 0.746 and 0.525 LSB at tt, ss_cold and ff_hot (worst 0.7458), active_power 391.0 uW, startup at most 1.460 us, pd_current at most 0.283 uA, th_tracking at most 0.057 LSB, bow at most 0.070 LSB, and lsb and stage_mismatch missed as listed. That leaves 18 minutes under the 100 minutes that every landing must stay under, on a day when a conversion cost 620 CPU s.

On commit 56a93ac (the netlist of commit d93fbf4) a whole fsdrift run of tt at 1.98 V and -40 C (`signoff sim bench/converter.toml fsdrift`, two conversions at 5 ps) took 51.6 minutes of wall time with five converter runs side by side. The condition's conversion of the same deck run alone in ngspice (the deck that `signoff sim` wrote, with the nominal conversion cut, the README's fs_drift table) took 1,370 to 1,760 CPU s, 23 to 29 minutes of wall time, five side by side, and held 3.87 GB each. The fourteen such runs and the whole run took about 100 minutes of wall time on five memory slots. A whole run of ff_hot at 1.62 V and -40 C, one converter run alone on the machine, took 57 minutes of wall time, so a run alone is not faster than five side by side here.

The landing's CI of commit 56a93ac (documents only since commit a8bd98a) passed in 5,202 s, 87 minutes. `.ci/run` on a clean clone of commit d0a3d24 (the same netlist and decks, documents only since), with an empty HOME and nothing else on the machine, took 4,540 s, 75 min 40 s, of wall time with `signoff run -j 5` and ended SIGNOFF OPEN with exit 0; its spec group took 4,502 s. It reproduced the figures of the README: dc 0.5085, 0.7458 and 0.5254 LSB at tt, ss_cold and ff_hot, active_power 391.0 uW, startup at most 1.460 us, pd_current at most 0.283 uA, th_tracking at most 0.057 LSB, bow at most 0.070 LSB, and lsb and stage_mismatch missed as listed. That leaves 24 minutes under the 100 minutes that every landing must stay under.

The landing's CI of commit 062c9ad (documents only since commit d0a3d24) passed in 4,764 s, 79 min 24 s, 21 minutes under the 100 minutes that every landing must stay under.

`.ci/run` on a clean clone of commit 0907e71 (documents only since commit d0a3d24), with an empty HOME and nothing else on the machine, took 5,424 s, 90 min 24 s, of wall time with `signoff run -j 5` and ended SIGNOFF OPEN with exit 0; its spec group took 5,382 s. The three dc runs took 5,226, 5,381 and 5,285 s at tt, ss_cold and ff_hot, 580 to 597 s of wall time a conversion with one thread each and five runs side by side on eight cores (the CPU time was not read off), against 4,502 s for the whole spec group of commit d0a3d24's clean clone a day earlier, on the same netlist and decks; so the machine ran conversions about 20 % slower on this day. It reproduced the figures of the README: dc 0.5085, 0.7458 and 0.5254 LSB at tt, ss_cold and ff_hot, active_power 391.0 uW, startup at most 1.460 us, pd_current at most 0.283 uA, th_tracking at most 0.057 LSB, bow at most 0.070 LSB, and lsb and stage_mismatch missed as listed. That leaves 9 minutes 36 s under the 100 minutes that every landing must stay under.

`.ci/run` on a clean clone of commit b80f4f9 (the same netlist; since commit 0907e71 only documents, the open list and the title line of bench/stage.sp), with an empty HOME and nothing else on the machine, took 5,667 s, 94 min 27 s, of wall time with `signoff run -j 5` and ended SIGNOFF OPEN with exit 0; its spec group took 5,609 s. The CPU time of each ngspice run, read every 20 s from `ps`, equalled its wall time within 2 s: the three dc runs (nine conversions and an operating point each) took 5,504, 5,605 and 5,464 CPU s at tt, ss_cold and ff_hot, about 610 to 620 CPU s a conversion, and the power run 1,922 CPU s. It reproduced the figures of the README: dc 0.5085, 0.7458 and 0.5254 LSB, active_power 390.97 uW, startup at most 1.460 us, pd_current at most 0.283 uA, th_tracking at most 0.057 LSB, bow at most 0.070 LSB, and lsb and stage_mismatch missed as listed. That leaves 5 min 33 s under the 100 minutes that every landing must stay under; on this day the machine ran the same decks about 25 % slower than for commit d0a3d24's clean clone.

The landing's CI of commit ebfc297 (documents only since commit b80f4f9) passed in 6,133 s, 102 minutes, 2 minutes over the 100 minutes that every landing must stay under.

`.ci/run` on a clean clone of commit f4171f5 (the fast chains unkicked at VREF since commit 8e8df4c, and the dc row judged against the transfer's endpoint line), with an empty HOME, took 4,802 s, 80 min 2 s, of wall time with `signoff run -j 5` and ended SIGNOFF OPEN with exit 0; its spec group took 4,755 s. It did not have the machine to itself: an fsdrift run (`signoff sim bench/converter.toml fsdrift --corner ss_typical --at vdd=1.98 --at temp=-40`) ran beside its last 58 minutes and a wake run at ss_cold beside its last 43, so that five converter runs shared the eight cores from the end of the power run on. The CPU time of each ngspice run, read every 20 s from `ps`, equalled its wall time within 30 s: the three dc runs (nine conversions and an operating point each) took 4,620, 4,719 and 4,680 CPU s at tt, ss_cold and ff_hot, about 513 to 524 CPU s a conversion on the new netlist, and the power run 1,621 CPU s. On the kicked chains of commit b80f4f9 the same runs took 5,504 to 5,605 and 1,922 CPU s a day earlier; one conversion of each netlist had cost 620 and 632 CPU s side by side on one day (above), so the difference is again the machine's speed on the day. That leaves 20 minutes under the 100 minutes on this day; the landing of commit ebfc297 shows that a slow day takes the same decks past it.

`make wake` on commit f4171f5 (`signoff sim bench/converter.toml wake --corner C`, beside the dc runs of that CI and then side by side with each other) took 4,826, 5,481 and 4,842 CPU s at tt, ss_cold and ff_hot, about 80 to 91 CPU minutes a corner; its sampled conversions took 593 to 768 CPU s each.
