# Simulation cost

Every figure here was taken on this project's 8-core machine with ngspice 45, one thread for each run.

| Run | What it simulates | CPU time |
|---|---|---|
| four 31-cell chains, 35 ns, tt, step bounded at 20 ps | 3,100 kit transistors | 147 s |
| the same, step bounded at 100 ps with trtol 1 | 3,100 kit transistors | 117 s |
| the same, step bounded at 5 ps (reference) | 3,100 kit transistors | 402 s |
| operating point of the whole converter, PD low, START held low | about 7,000 kit transistors and 63 capture flops | 124 s |
| operating point of the whole converter, PD high | the same | 48 s |
| one conversion of the whole converter from its operating point, 130 ns, tt, three runs side by side | the same | 23 min each |

With the step bounded at 100 ps and trtol 1, the Vernier step of the four-chain run was within 3 % of the 5 ps reference (14.7 ps against 15.0 ps, in a run whose kick driver was still the slow first cut), and the chain end times within 50 ps of 25 ns.

The operating point of the whole converter with PD low and START high did not converge within five minutes (gmin stepping and source stepping both failed), which is why every converter bench starts with the lines held reset.

One process of the whole converter takes about 4.3 GB, so no more than five of them can run side by side on this machine. A first dc run at tt was killed by the kernel for lack of memory after 65 CPU minutes, when it ran beside a second dc run, the power bench and a CI run whose three pd runs are whole converters too.

## CI

`.ci/run` on a clean clone of main, with an empty HOME, took 9 min 23 s of wall time and 34 min 42 s of CPU: the unit tests, then `signoff run signoff/alltap.toml` with the pd, startup and track benches at the three corners and the planted start-up fault. The three pd runs are whole converters and take most of it. It ends in SIGNOFF OPEN, with every failing row on the open list. The converter benches in `bench/converter.toml` are not part of it.

## First conversions

Three single conversions at tt, each from the operating point of the dc deck's netlist with the input held at the centre of one code (2, 32 and 61), gave the codes 3, 33 and 61. Against the line through the two end codes the middle one is 0.51 LSB off. The last arbiter decided 46 to 48 ns before the capture edge. These were run by hand outside the benches, because the nine conversions of `bench/dc.sp` in one run take over three CPU hours; they are schematic figures and judge no row.
