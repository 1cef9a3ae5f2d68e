Design review findings
======================

The plan was reviewed before design work started, a second set of cases came from a later reading of the plan, rows 12 to 21 from a review of the first converter and of the simulation budget, rows 22 to 30 from a review of the first converter at the corners and of the plan revised after it, rows 31 to 42 from a review of the fifth-round delay cell and of the plan for the drawn core and the model, and row 43 from a drift run with slow transistors and typical passives. Each row gives the failing case, its severity, the fix, and the test or run that covers it. A run named as still to come does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - One absolute unit chain recharged to a rail derived from VREF lets VM and tr of the receiving stage into the LSB, and the full-scale code moves 4 to 7 LSB over supply and temperature.
     - critical
     - Vernier TDC of two chains of the delay cell, both recharged to VREF. The slow chain's kick plate and one unit plate add 2 CK VREF of charge per stage while the fast chain waits at VREF, so the step rests on VREF and the capacitor ratio.
     - ``scripts/vdc_table.py`` prints VLSB at the four supply and temperature extremes (9.326 to 9.730 mV at tt, schematic, commit 8e8df4c). Row fs_drift through ``bench/fsdrift.sp``, outside CI (row 43).
   * - 2
     - A drift figure taken from the captured code clips at code 63 and hides an upward drift.
     - critical
     - The figure is the change of the code position 32 + (OUTI - OUTR)/tu at the centre of code 63, with tu the mean Vernier step of the same conversion.
     - ``bench/fsdrift.sp`` with ``scripts/fsdrift.py``, tested on known edge pairs in ``tests/test_fsdrift.py``. With slow transistors and typical passives both conversions captured code 63 at the centre of code 63 while the position moved by 2.320 LSB from 1.8 V, 27 C to 1.98 V, -40 C (``signoff sim bench/converter.toml fsdrift --corner ss_typical``, commit d93fbf4), so the position is what the row reads there.
   * - 3
     - The cycle overruns at ss_cold when a 25 ns one-shot and the conversion both slow down.
     - critical
     - A track one-shot of 14.6 ns at tt (20.7 ns at ss_cold, 12.3 ns at ff_hot, block decks of the control) and a conversion path printed as the margin to the capture edge.
     - ``margin_ns``, printed by ``bench/dc.sp`` through ``scripts/dcfit.py`` in CI at every corner (51.3 ns at tt, 18.2 ns at ss_cold and 60.8 ns at ff_hot, schematic, CI of commit 54356ae).
   * - 4
     - Regular transmission gates do not pass 1.0 V at ss_cold.
     - critical
     - nfet_01v8_lvt and pfet_01v8_lvt in the track-and-hold switches and the recharge gates.
     - ``bench/track.sp`` and the project's own row th_tracking (held input and reference within 0.1 LSB of their sources at 0.7, 1.0 and 1.3 V), in CI at every corner. With the present control CI gives 0.061 LSB at tt, 0.86 LSB at ss_cold (the input held short at 1.0 V) and 0.31 LSB at ff_hot (``doc/notes.md``), and ``make crossings`` gives 0.114 to 2.703 LSB at the six crossings of the ranges. The misses stand on the open list.
   * - 5
     - A regular receiving inverter with VM below 0.55 V is far too slow.
     - critical
     - The lvt nfet of the kit has a threshold of 0.49 to 0.57 V, so VM below 0.55 V cannot be had at a useful speed. The line cell is instead lifted by about 0.2 V as it starts, and the receiving stage (lvt nfet, gated pull-up) trips at 0.60 to 0.65 V with tr of 159 ps at tt.
     - ``scripts/vdc_table.py`` prints VM, tr and the line nonlinearity at tt, ss_cold and ff_hot.
   * - 6
     - A 20 us supply ramp cannot be judged from the ramp start or end.
     - major
     - The ramp case is timed from VDDA reaching 1.62 V and the power-down case from the PD edge, until NB and NBC stay within 1 %, floored at zero.
     - ``bench/startup.sp``, row startup, and the planted fault ``tests/faults/startup_wrong_node.patch``.
   * - 7
     - CI runs past its limit with about 730 full conversions.
     - major
     - The offset bisection runs on the mid-scale path alone, and slow benches set ``minutes``. One full conversion of the converter takes several CPU minutes here, far more than planned, so only the dc and power benches run in CI and offset, wake and fsdrift run as make targets.
     - ``doc/cost.md``. The CI wall time is recorded there too.
   * - 8
     - A generated unit-cell rail is not budgeted.
     - major
     - Every chain cell recharges from the VREF pin.
     - Row active_power, which counts VDDA and VREF.
   * - 9
     - The arbiters can be reset before a routed capture register has taken T[63:1].
     - major
     - RST rises after an RC delay from the start of the track pulse: 2.51 ns after CLK at tt, 1.96 ns at ff_hot and 4.19 ns at ss_cold, and at least 1.4 ns at every corner and crossing (block decks of ``alltap_ctl`` with the 63 arbiter reset inputs). The encoder constraints must take 1.4 ns as the minimum input delay of therm.
     - Control figures in ``doc/notes.md``. The encoder and its flow row are still to come.
   * - 10
     - The offset bench leaves out the chains that draw on VREF while the reference is sampled.
     - major
     - Every chain cell is reset through RST at the start of the track pulse, so that the chains finish recharging long before the pulse ends (``doc/notes.md``).
     - The chains now recharge together while RST is high, at the start of the track pulse, and ``make sequence`` holds VHR within 0.31 mV of VREF at tt. ``bench/offset.sp`` carries all four chains. The recharge end time at each corner is not measured yet (``signoff/pending``).
   * - 11
     - The full-scale drift figure passes when the captured code is wrong.
     - major
     - The figure is the larger of the position change and the captured code change, and the bench fails when the 1.8 V, 27 C code differs from its own position by more than 1 LSB.
     - ``scripts/fsdrift.py``, tested in ``tests/test_fsdrift.py``.
   * - 12
     - One conversion of the whole converter cost 353 s of CPU at gear with a 200 ps step bound, and the settings had been chosen by cost, with no reference.
     - critical
     - Settings are judged against a tight reference (trapezoidal rule, trtol 1, 20 ps) by the fractional code position and every bit. Gear at 200 ps moved the code at three of four inputs. The trapezoidal rule with a 40 ps bound held within 0.129 LSB on an earlier netlist and missed by 0.324 LSB on the present one, so the converter decks use a 20 ps bound. The control was rewritten with 73 transistors instead of 845.
     - ``make accuracy`` and the tables in ``doc/cost.md``: at 20 ps every position at the centres of codes 2, 17, 46 and 61 is within 0.038 LSB of the reference with every bit the same (tt, schematic, commit 6e55c4e's netlist).
   * - 13
     - Every converter run held 4.4 GB, so at most five ran at once and a dc run was killed for lack of memory.
     - major
     - The control rewrite brought a run to 3.94 GB. ``.ci/run`` gives ``signoff run -j`` the available memory divided by 4.3 GB, capped at the core count.
     - ``.ci/run``; memory of each run in ``doc/cost.md``.
   * - 14
     - Near mid-scale the two lines seemed to repel: at gear 200 ps the centres of codes 31, 32 and 33 read 31, 33 and 35.
     - major
     - With the start latch held disarmed at the operating point (``doc/notes.md``) and the trapezoidal rule, single conversions of the centres of codes 30 to 34 read 30 to 34, with OUTI - OUTR of -133.4, -31.5, 36.3, 210.2 and 312.7 ps. The step of 68 ps from 31 to 32 is about half of the 120 ps per LSB seen away from mid-scale, and the step from 32 to 33 is 174 ps. A run whose operating point had fallen back to a transient one read the centre of code 32 as 34. The remaining pull between the lines, and the same check on the chains, are still to be measured.
     - Single conversions of ``scripts/convert.py`` at tt. ``make scan`` on the 20 ps step bound (commit a37937b's netlist, tt) reads the centres of codes 28 to 36 as 28 to 36, with OUTI - OUTR stepping by 105.8 to 108.9 ps a code and the positions by 0.975 to 1.004 LSB (``doc/notes.md``). The check of the chains is still to come.
   * - 15
     - The simulation budget rested on an unproven cost per conversion.
     - critical
     - The cost was measured (``doc/cost.md``): 590 to 660 CPU s a conversion at the 20 ps bound that the accuracy bar needs, five to six times the 110 s target, and the CPU goes into device evaluation at every Newton iteration (77 % of the transient). The converter benches go into CI in the plan's order as far as they fit: dc and power. offset, wake and fsdrift wait outside CI with their rows open (conversion_cost on the open list).
     - The CI wall time in ``doc/cost.md``.
   * - 16
     - The wake bench can miss a late excursion between 2 us and the settled conversion.
     - major
     - Samples continue past 2 us before the settled conversion.
     - ``scripts/wake.py``, the wake command bench, with samples at 0.5, 1.0, 1.5, 2.0 and 3.0 us after the release and the settled conversion from the operating point with PD low; ``make wake`` at the three corners (commit a37937b, schematic, outside CI) gave 1.5 us at tt, 2.0 us at ss_cold and 0.5 us at ff_hot, with no sample past the figure more than 1 LSB from the settled code. At ff_hot the settled code clips at 63, so that corner's figure sees less.
   * - 17
     - The idle time of the wake bench is not free under a small step bound.
     - minor
     - Idle stretches with a step bound that keeps them cheap, or their cost counted.
     - ``scripts/wake.py`` runs each idle stretch as a run of its own at a 1 ns step bound and each sampled conversion at 20 ps, every segment from the node voltages at the end of the one before; ``make restart`` (``scripts/restart.py``, tt) put the restarted conversion 0.036 LSB from one continuous run at 20 ps with every bit the same (``doc/cost.md``). The idle stretches of a wake run cost 110 to 360 CPU s each against about 600 s a conversion; the bench still waits outside CI at about 75 CPU minutes a corner.
   * - 18
     - The offset bracket can clip the tails that set 3 sigma.
     - minor
     - The bracket runs 0.5 LSB beyond the estimate, and a sample whose bisection bits all equal the first conversion's bit fails.
     - ``bench/offset.sp``, rebuilt with the bracket and the four chains, outside CI (``make offset``): 30 samples at tt, none outside its bracket, mean minus and plus 3 sigma -1.638 and 1.670 LSB (schematic, 20 ps step bound).
   * - 19
     - The power bench under-counts when it starts from the operating point's reset state.
     - minor
     - Three conversions, the first not measured, and the current averaged over the two whole cycles after it.
     - ``bench/power.sp``, row active_power in CI at tt (382.5 uW, schematic, CI of commit 76238fe).
   * - 20
     - Each conversion depended on the one before: NBC was pumped by 0.4 V a cycle by the cascode gates, and the chains' recharge from VREF ended 3 ns before the reference track-and-hold opened, so the first conversion after the operating point read two codes below the ones that followed.
     - critical
     - Cascodes at l = 0.15 um, 3.6 pF and four legs on NBC, and every chain cell held reset through RST so that all recharge together at the start of the track pulse.
     - ``make sequence`` (``scripts/sequence.py``, tested in ``tests/test_sequence.py``) and the dc bench in CI (``doc/notes.md``, ``doc/attempts.md``).
   * - 21
     - The 40 ps step bound, chosen on an earlier netlist, ran the code positions of the present one about 1 % short of the tight reference (-0.324 LSB at the centre of code 61, where it captured 61 against 62), a gain error that the dc bench's endpoint fit hides.
     - major
     - The converter decks use a 20 ps bound, and the settings are judged again whenever a block of the converter changes (``doc/notes.md``). CI then takes 71 to 91 minutes with dc and power alone (clean-clone runs of commits eca18b8 and 76238fe).
     - ``make accuracy`` and the table in ``doc/cost.md``: at 20 ps every position at the centres of codes 2, 17, 46 and 61 is within 0.038 LSB of the reference with every bit the same; 25 ps misses at code 61.
   * - 22
     - The LSB follows the capacitor corner: CK is a 1.61 um MIM plate and the bulk of CX a 4 um plate whose edge terms move differently, and about 15 fF of the 56 fF on X are devices. Block runs: LSB +8.6 % at ss_cold and -8.7 % at ff_hot; the end codes clip at ff_hot.
     - critical
     - CK and the line's linear CX from identical MIM units, the device share of the line's X under about 15 %; the LSB within 3 % at the corners and crossings.
     - Not covered in the converter yet. A cell on like 2.2 um units (branch wip_cell, commit 26a75c2, block runs of the schematic) held the LSB within 3 % at 8 of 11 corners and crossings and was not merged, because its line X broke th_tracking at tt (``doc/notes.md``, ``doc/attempts.md``). The fourth round (branch wip_cell4, commit f838b86) sets the line's plates smaller than the kick plate so that the capacitor corner cancels the device share (LSB +0.01 % and -1.3 % with the passives high and low at tt) and meets the block row at the three corners (9.409, 9.336, 9.555 mV), within 3 % of tt at 7 of 11; its converter meets dc at ff_hot (0.763 LSB) but misses tt and ss_cold (1.254 LSB) and active_power (420.2 uW), so it is not merged. On the landed cell the block bench ``bench/lsb.sp`` and its row lsb read 9.284, 10.085 and 8.478 mV at tt, ss_cold and ff_hot (``signoff sim``, schematic), so the row is open at ss_cold and ff_hot, beside dc_codes at ff_hot (1.475 LSB) in CI. The fifth-round cell is merged: ``bench/lsb.sp`` and its row lsb read 9.455, 9.622 and 9.421 mV at tt, ss_cold and ff_hot (``signoff sim``, schematic), met, and ``python3 scripts/vdc_table.py --spread`` holds the LSB within 3 % of tt at 6 of 11 corners and crossings (open as lsb_crossings). In the converter dc is met at ff_hot (0 LSB) and ss_cold (0.881 LSB) and missed at tt (1.119 LSB).
   * - 23
     - The Vernier stage mismatch is 18.7 ps (0.18 LSB) at tt; 86 % of converters drawn from it miss INL 0.75 LSB and 29 % miss DNL 0.5 LSB.
     - critical
     - At most 6 ps: widen the timed devices at l = 0.15 and give the chain cells less capacitance on X.
     - ``scripts/vernier_draw.py`` (fixed seed, tested in ``tests/test_vernier_draw.py``) reproduces the draw: 86.1 % above 0.75 LSB INL and 28.8 % above 0.5 LSB DNL at 18.7 ps, 99.4 % of converters within both at 6 ps, on a 103.7 ps step. The first redesign gave 23.1 ps on a 189 ps step and was not merged. The fourth round (branch wip_cell4, commit f838b86, chain X of about 19 fF, kicked once after the chain reset, a wider receiving stage) gives 6.34 ps on an 86.0 ps step, 6.03 ps about each sample's mean step, and 95.2 % of drawn converters within both limits; it is not merged for the converter's dc and power. On the landed cell the block bench ``bench/stage.sp`` and its 30-sample row stage_mismatch read 19.67 ps at the fourth stage on a 101.9 ps step (``signoff sim``, schematic), and the row is open. inl and dnl wait for the model. On the merged fifth-round cell the row reads 9.82 ps on a 90.0 ps step, 6.17 ps of it about each sample's own mean step (97.3 % of drawn converters within both limits) and 7.74 ps common to a sample from the shared bias replica (``signoff sim``, 30 samples, schematic).
   * - 24
     - The line and chain currents come from separate replicas, so their ratio, the converter gain, moves 12 to 13.5 % (1 sigma) at tt; the offset bench cannot see it.
     - critical
     - One replica for both, its decoupling holding the kicks of cells starting on the shared node; ratio at most 1.5 %, gain under 2 %.
     - Built with the redesigned cells on branches wip_cell to wip_cell4 (NBU removed, 4.4 pF on NB) and not merged. On the fourth round the ratio moves 2.04 % over 30 seeds at tt, and the gain sigma from the ratio, the stage mismatch over 31 stages and the line cells over 12 is 2.43 % (block runs of the schematic; open item gain_mismatch). The dc rows on mismatch samples: ``make dc-mismatch`` exists and has not been run.
   * - 25
     - A 40 ps step bound held four inputs within 0.32 LSB but moved a position by 0.22 LSB, and its code, at an input the project had never run.
     - major
     - The bound stays at 20 ps until a setting holds six inputs within 0.1 LSB, with a bit differing only within 0.1 LSB of its threshold.
     - ``scripts/accuracy.py`` now converts the centres of codes 2, 9, 17, 46, 54 and 61 and judges bits that way (tested in ``tests/test_accuracy.py``); on the netlist with the mended track-and-hold and control (commit 563432b) the 20 ps bound held all six within 0.039 LSB with every bit the same (``doc/cost.md``), and the converter decks keep it.
   * - 26
     - The 6 ps target and the power budget collide: 17.5 uW are left at tt.
     - critical
     - Act on C_X/CK in the chain cells first, widen only the timed devices, carry 382.5 uW as the power baseline.
     - active_power in CI at tt (``bench/power.sp``), margin_ns printed by ``bench/dc.sp`` at every corner. The first redesign's block power came to about -1 uW against the landed cell, at 23.1 ps.
   * - 27
     - The revised CI structure cannot run under the locked rows, and its minutes do not add up: the nine-conversion run alone takes 85 to 91 minutes at 20 ps.
     - critical
     - Lock changes with the CI work that uses them; the budget counts signoff's runs and takes the longest run as the floor; a bench goes in only after a clean-clone CI stays under 100 minutes.
     - The clean-clone CI time of each landing in ``doc/cost.md``. This landing adds only short benches (rtl, flow, the d_cosim deck) to CI.
   * - 28
     - A voltage-set Vernier step needs a rail that holds 1 % while the chains recharge 3 pC a conversion: 2.8 mA, 2.8 nF or a buffer with rows of its own.
     - major
     - Not taken unless those costs are met and budgeted; like units and a small device share on X instead.
     - Not taken. The block LSB at the corners of the like-unit cell (``doc/notes.md``).
   * - 29
     - A reduced wake bench without the omitted chains' loads on NBU and NBC settles about 40 % faster and can read 1.5 us where the converter needs 2.0 us at ss_cold.
     - major
     - Keep each omitted cell's starving stack as load, and check the reduced bench on the wake figure itself at ss_cold.
     - Still to come with the next CI work; the wake bench runs the whole converter today (``make wake``).
   * - 30
     - A block deck draws other mismatch values than the converter deck with the same seed, so model_match would compare two mismatch instances.
     - major
     - The model's mismatch-bearing parameters come from a calibration run of the unchanged converter netlist; a test shows one device giving the same threshold in both.
     - Still to come with the model (model_match and its test).
   * - 31
     - The line stage meters on eighteen MIM plates of 0.91 um, under the kit's minimum MIM width of 1.0 um, so the core as netlisted cannot be drawn clean.
     - critical
     - Every plate of the lines and the chains is one 1.22 um unit (ten metering plates, two kick plates on a line stage's X, one kick plate and two plates on a chain cell's).
     - ``tests/test_tdc_netlist.py`` checks that every plate of the cell, the line and the chains is one square unit of at least 1.0 um. The lsb row on the new plates reads 9.564, 10.314 and 8.828 mV at tt, ss_cold and ff_hot (`.ci/run`, commit f4171f5; missed at both extremes, on the open list) and the spread holds 3 % at 1 of 11 corners and crossings (``doc/notes.md``, line stage on one plate unit). DRC of the drawn core is still to come.
   * - 32
     - dc_codes_tt went from 0 to 1.119 LSB with the fifth-round cell, and the dc bench printed only codes.
     - major
     - The dc bench prints each conversion's position 32 + (OUTI - OUTR)/tu, its margins to its code's edges, the converter's own LSB from the end inputs and the largest gap between a position and its code.
     - ``scripts/dcfit.py`` with ``tests/test_dcfit.py`` (known edges, swapped edges and chains, a factor of 2 in tu, missing and repeated edges). ``.ci/run`` on a clean clone of commit f4171f5 (schematic) meets dc_codes_tt and dc_codes at the three corners against the transfer's endpoint line (0.346, 0.473 and 0.213 LSB; 0.509, 0.881 and 1.017 LSB against the line through the end codes), and every position lies within 0.138, 0.018 and 0.172 LSB of its captured code's interval.
   * - 33
     - Active power was 391.0 uW at tt on the schematic, 9 uW under the limit, before the core's wiring is extracted.
     - major
     - active_power is judged on the extracted core, and a saving is found in the circuit if the wiring takes it over.
     - Still to come with the drawn core. On the schematic: 397.0 uW at tt (``bench/power.sp``, ``.ci/run`` on commit f4171f5, the fast chains unkicked at VREF), 3 uW under the limit.
   * - 34
     - The stage-mismatch row counts a part within a sample and a part common to it, and only the first reaches INL and DNL.
     - minor
     - The model carries the 124 steps of each sample, and the row stays as it is.
     - Still to come with the model. The row reads 8.13 ps (``.ci/run``, commit f4171f5); on commit 4862933 it read 8.48 ps, with 5.57 ps within a sample over stages 2 to 8 (``doc/notes.md``).
   * - 35
     - The Vernier step grows along the chain as NBC droops under the cascode gates of the cells that fire, and the thresholds bow 0.20 and 0.27 LSB at tt and ff_hot in a deck of one line and one chain pair.
     - critical
     - 24.8 pF of nfet gate capacitance on NBC beside its 3.6 pF of MIM, and a pfet that finishes NBC's charge at start-up until the detector trips.
     - Row bow on ``bench/bow.sp`` (both lines and all four chains firing) in CI at every corner: 0.371, 0.147 and 0.506 LSB before the change, 0.057, 0.035 and 0.070 LSB after it (schematic), and 0.065, 0.041 and 0.079 LSB with the fast chains unkicked at VREF (``.ci/run``, commit f4171f5). In the converter the dc positions agree with their codes within 0.18 LSB at every corner (row 32). The model's 124 steps are still to come.
   * - 36
     - CI passes 100 minutes once the core and the model land, since the configurations run one after another.
     - critical
     - The core's configuration runs beside the converter's with its memory counted, and the model bench joins CI only once a clean-clone run with it stays under 100 minutes.
     - Still to come with the drawn core and the model. The clean-clone CI time of this landing is in ``doc/cost.md``.
   * - 37
     - A model built from one cell's curve, and a core deck with 26 of the 150 starving gates on NB, cannot show the coupling and nonlinearity of the converter.
     - major
     - The model's line term is the core's measured OUTI - OUTR at nine or more held voltages, in a deck that keeps the omitted cells' stacks on NB and NBC, and core_nl keeps them too.
     - Still to come with the model and the drawn core.
   * - 38
     - Separate block decks for the core and the TDC each draw their own replica, which rebuilds the two-replica gain spread in the model.
     - major
     - The lines and the chains stand on one bias replica in one deck of the model bench.
     - Still to come with the model.
   * - 39
     - Once drawn, the core's schematic loses its wire estimates, but the make-target benches and the scripts would still simulate it without any wiring.
     - major
     - ``bench/converter.toml`` takes the same layout key, and the scripts include the netlist that ``signoff extract`` writes.
     - Still to come with the drawn core.
   * - 40
     - The LSB rests on the line's X, which carried no wire estimate.
     - major
     - An estimate of 3.4 fF on each line stage's X, sized from the planned plate array and its met1 route; the extracted X replaces it once drawn.
     - ``alltap_lstage`` in ``spice/alltap_line.spice``; the lsb row and the spread on it (row 31). The converter's own LSB from the dc positions at the end inputs is 9.196, 10.03 and 8.601 mV at tt, ss_cold and ff_hot (schematic, ``.ci/run`` on commit f4171f5), against the lsb row's 9.564, 10.314 and 8.828 mV.
   * - 41
     - The end dummies were bare cells without the stage's plates or kick driver, so a dummy drawn from the stage cell fails LVS.
     - minor
     - The dummies are whole line stages with their input and VC on VSS.
     - ``spice/alltap_core.spice``. LVS of the drawn core is still to come.
   * - 42
     - The start-up bench loaded the bias as the converter stood before the lines and chains shared one replica, and read 1.13 us at ss_cold where the converter's loads give 1.95 us.
     - critical
     - The bench takes the converter's 150 stacks on NB and NBC; the NBU replica is gone; NB's replica is doubled and NBC gains a pfet charge path, for 25 % margin at every corner.
     - Row startup in CI: 1.19, 1.46 and 0.93 us at tt, ss_cold and ff_hot (schematic), and the planted fault fails it at every corner. wakeup, outside CI (``make wake``, commit f4171f5): 0.5, 0.5 and 0.5 us at tt, ss_cold and ff_hot; ss_cold read 2.0 us before the change.
   * - 43
     - Full scale moved 2.32 LSB (ss_typical, 1.98 V, -40 C): the kicked fast chain crossed during the cell's turn-on surge.
     - critical
     - The fast chain waits unkicked at VREF.
     - ``bench/fsdrift.sp``: 20 cases, at most 0.678 LSB (schematic, README).
