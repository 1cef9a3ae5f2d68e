Design review findings
======================

The plan was reviewed before design work started, and a second set of cases came from a later reading of the plan. Each row gives the failing case, its severity, the fix, and the test or run that covers it. A run named as still to come does not exist yet.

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
     - Vernier TDC of two chains of the delay cell, both recharged to VREF. The slow chain's kick capacitor adds CK VREF of charge per stage, so the step rests on VREF and the capacitor ratio.
     - ``scripts/vdc_table.py`` prints VLSB at the four supply and temperature extremes (8.93 to 9.31 mV at tt, schematic). Row fs_drift through ``bench/fsdrift.sp``, built but not run yet (``signoff/pending``).
   * - 2
     - A drift figure taken from the captured code clips at code 63 and hides an upward drift.
     - critical
     - The figure is the change of the code position 32 + (OUTI - OUTR)/tu at the centre of code 63, with tu the mean Vernier step of the same conversion.
     - ``bench/fsdrift.sp`` with ``scripts/fsdrift.py``, tested on known edge pairs in ``tests/test_fsdrift.py``.
   * - 3
     - The cycle overruns at ss_cold when a 25 ns one-shot and the conversion both slow down.
     - critical
     - A 14 ns one-shot at tt (23.7 ns at ss_cold, 10.9 ns at ff_hot) and a conversion path printed as the margin to the capture edge.
     - ``margin_ns``, printed by ``bench/dc.sp`` through ``scripts/dcfit.py``. The dc bench runs outside CI (``make dc``) and has not been run at ss_cold yet. Single conversions at tt left 46 to 48 ns (``doc/cost.md``).
   * - 4
     - Regular transmission gates do not pass 1.0 V at ss_cold.
     - critical
     - nfet_01v8_lvt and pfet_01v8_lvt in the track-and-hold switches and the recharge gates.
     - ``bench/track.sp`` and the project's own row th_tracking (held input and reference within 0.1 LSB of their sources at 0.7, 1.0 and 1.3 V), in CI at every corner: 0.086 LSB at tt and 0.062 LSB at ff_hot after the fix in ``doc/notes.md`` (2.33 LSB at tt before it), but 0.41 LSB at ss_cold at 1.0 V, where the switch conducts least. That miss stands on the open list.
   * - 5
     - A regular receiving inverter with VM below 0.55 V is far too slow.
     - critical
     - The lvt nfet of the kit has a threshold of 0.49 to 0.57 V, so VM below 0.55 V cannot be had at a useful speed. The line cell is instead lifted by about 0.2 V as it starts, and the receiving stage (lvt nfet, gated pull-up) trips at 0.60 to 0.65 V with tr of 159 ps at tt.
     - ``scripts/vdc_table.py`` prints VM, tr and the line nonlinearity at tt, ss_cold and ff_hot.
   * - 6
     - A 20 us supply ramp cannot be judged from the ramp start or end.
     - major
     - The ramp case is timed from VDDA reaching 1.62 V and the power-down case from the PD edge, until NB, NBC and NBU stay within 1 %, floored at zero.
     - ``bench/startup.sp``, row startup, and the planted fault ``tests/faults/startup_wrong_node.patch``.
   * - 7
     - CI runs past its limit with about 730 full conversions.
     - major
     - The offset bisection runs on the mid-scale path alone, and slow benches set ``minutes``. One full conversion of the converter takes several CPU minutes here, far more than planned, so the converter benches run as make targets outside CI.
     - ``doc/cost.md``. The CI wall time is recorded there too.
   * - 8
     - A generated unit-cell rail is not budgeted.
     - major
     - Every chain cell recharges from the VREF pin.
     - Row active_power, which counts VDDA and VREF.
   * - 9
     - The arbiters can be reset before a routed capture register has taken T[63:1].
     - major
     - RST rises three delay stages after the track pulse starts: 1.87 ns after CLK at tt, 1.48 ns at ff_hot and 3.11 ns at ss_cold (schematic of ``alltap_ctl`` into 200 fF). The encoder constraints must take 1.4 ns as the minimum input delay of therm.
     - Control figures in ``doc/notes.md``. The encoder and its flow row are still to come.
   * - 10
     - The offset bench leaves out the chains that draw on VREF while the reference is sampled.
     - major
     - The chains are reset by the ripple from the lines and must finish recharging at least 3 ns before the track pulse ends.
     - Still open: the offset bench carries only the first cell of each chain, and the recharge end time is not yet measured. Listed in ``signoff/pending``.
   * - 11
     - The full-scale drift figure passes when the captured code is wrong.
     - major
     - The figure is the larger of the position change and the captured code change, and the bench fails when the 1.8 V, 27 C code differs from its own position by more than 1 LSB.
     - ``scripts/fsdrift.py``, tested in ``tests/test_fsdrift.py``.
