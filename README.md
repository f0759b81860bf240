# wellspring-harvest

wellspring-harvest is the RF energy-harvesting front end of a battery-free implant or patch chip on IHP SG13G2. A 953 MHz differential signal from a 50 ohm antenna port arrives through an off-chip L-match. A three-stage cross-coupled differential-drive (CCDD) rectifier charges the storage rail VRAIL, in which each stage's PMOS and NMOS gates are driven by the opposite RF node, so the loss is a drain-source drop rather than a threshold (Mahmoud et al., "Efficiency Improvement of Differential Drive Rectifier for Wireless Power Transfer Applications", 2016, section II.A). A shunt limiter holds VRAIL at or below 1.3 V in steady state once the reference runs. Before that nothing bounds the rail, so a fast cold start overshoots (2.3977 V at slow_cold, -10 dBm available into 100 pF, in the fresh-clone CI run of commit 512409a). With the reference running, a step of the input to -10 dBm from a 1.0 V rail or from the knee still passes 1.3 V (1.4000 V at slow_cold with 100 pF, in the fresh-clone CI run of commit 73e5826). Both stand open in signoff/pending. A beta-multiplier reference biases the limiter and a trimmed power-good comparator, which raises PG when VRAIL passes 0.90 V.

```
 50 ohm port   L-match (board)         core (drawn)                         housekeeping
 RFP/RFN ---- series L, shunt C ---- rectifier: 3 x rect_stage --+------ bias ----> pgood ----> PG
                                     limiter: divider, amplifier <-ILIM, VT-+     |   TRIM[3:0]
                                              against V_T, clamp <-EN (reference good)
                                                |
                                              VRAIL ---- C_store, R_load
```

## Results

Every row of the specification and the project's own rows, as the last whole sign-off run gave them. The core (rectifier and limiter) is drawn, and every row that simulates it runs on its extracted netlist; bias and pgood are still schematics. Source names the blocks of the row's bench and whether each ran from its extraction or its schematic, read from the bench's cells in the configuration (signoff's own status says only "on the schematic" once any block of a bench is a schematic). The worst corner is named under Where. Rows that miss stand in signoff/pending with the reason. `make results RUN="..."` writes this table from the run's spec/table.md.

<!-- results start -->

| Row | Limit | Worst | Unit | Where | Source | Status |
|---|---|---|---|---|---|---|
| PCE at -16 dBm delivered into 100 kohm | at least 35 | 57.585 | % | tt prf_dbm=-16 rload=100000 | core extracted, bias and pgood schematic | met |
| Rail at -19 dBm into 1 Mohm | at least 0.95 | 1.2045 | V | tt prf_dbm=-19 rload=1000000 | core extracted, bias and pgood schematic | met |
| Rail at -10 dBm into 1 Mohm (clamped) | at most 1.3 | 1.2206 | V | fast_hot prf_dbm=-10 rload=1000000 | core extracted, bias and pgood schematic | met |
| PCE at -16 dBm into 100 kohm, stretch | at least 45 | 57.585 | % | tt prf_dbm=-16 rload=100000 | core extracted, bias and pgood schematic | met (stretch) |
| Rail at -22 dBm into 1 Mohm, stretch | at least 0.8 | 1.2027 | V | tt prf_dbm=-22 rload=1000000 | core extracted, bias and pgood schematic | met (stretch) |
| Power-good rising threshold after trim, over corners and mismatch | at least 0.85, at most 0.95 | 0.929 | V | fast_hot sample 9 | core extracted, bias and pgood schematic | met |
| Power-good rising threshold before trim, mean and 3 sigma (reported) | no limit | 0.82896 | V | tt, 3sigma of 20 samples | core extracted, bias and pgood schematic | measured (stretch) |
| Power-good hysteresis | at least 50, at most 120 | 82 | mV | fast_hot | core extracted, bias and pgood schematic | met |
| Rail at the first rise of power-good during the ramp | at least 0.8 | 1.0452 | V | fast_hot | core extracted, bias and pgood schematic | met |
| Power-good high after the end of the ramp | at most 20 | 9.4408 | us | slow_cold | core extracted, bias and pgood schematic | met |
| Reference current 20 us after the ramp (started) | at least 10 | 20.201 | nA | slow_cold | core extracted, bias and pgood schematic | met |
| Rail current with no RF at 1.0 V: reference, comparator, limiter | at most 0.5 | 0.23928 | uA | tt | core extracted, bias and pgood schematic | met |
| Whole front end from an empty rail: power-good asserted (PG over rail) | at least 0.9 | 1 |  | tt | core extracted, bias and pgood schematic | met |
| Whole front end from a pre-charged rail: power-good asserted (PG over rail) | at least 0.9 | 1 |  | fast_hot | core extracted, bias and pgood schematic | met |
| Shunt limiter loop phase margin while clamping | at least 45 | 45.45 | deg | fast_hot | core extracted, bias and pgood schematic | met |
| Verilog-A model against transistors, rail at -16 dBm | at most 5 | 0.3238 | % | fast_hot | core extracted, bias and pgood schematic | met |
| PCE of the Verilog-A model fitted at the corner, -16 dBm delivered into 100 kohm | at least 35 | 57.331 | % | tt | core extracted, bias and pgood schematic | met |
| Input resistance of the model against the transistors', -16 dBm delivered into 30 kohm | at most 10 | 3.711 | % | fast_hot | core extracted, bias and pgood schematic | met |
| Highest rail when the -10 dBm feed measured at the corner steps on with the rail held at 1.0 V until the step, 100 pF | at most 1.3 | 1.4 | V | slow_cold | core extracted, bias and pgood schematic | missed |
| Highest rail when the -10 dBm feed measured at the corner steps on with the rail held at 1.0 V until the step, 1 nF | at most 1.3 | 1.3997 | V | slow_cold | core extracted, bias and pgood schematic | missed |
| Highest rail when the -10 dBm feed measured at the corner steps on with the rail held at 1.0 V until the step, 10 nF | at most 1.3 | 1.3741 | V | slow_cold | core extracted, bias and pgood schematic | missed |
| Highest rail when the -10 dBm feed measured at the corner steps on with the rail on the knee, where the -19 dBm feed measured at the corner holds it with the reference running, 100 pF | at most 1.3 | 1.3683 | V | fast_hot | core extracted, bias and pgood schematic | missed |
| Highest rail when the -10 dBm feed measured at the corner steps on with the rail on the knee, where the -19 dBm feed measured at the corner holds it with the reference running, 1 nF | at most 1.3 | 1.3563 | V | fast_hot | core extracted, bias and pgood schematic | missed |
| Delivered power against its target, -16 dBm into 100 kohm | at most 1 | 0.3119 | % | fast_hot prf_dbm=-16 rload=100000 | core extracted, bias and pgood schematic | met |
| Delivered power against its target, -19 dBm into 1 Mohm | at most 1 | 0.2126 | % | fast_hot prf_dbm=-19 rload=1000000 | core extracted, bias and pgood schematic | met |
| Delivered power against its target, -10 dBm into 1 Mohm | at most 1 | 0.0071 | % | fast_hot prf_dbm=-10 rload=1000000 | core extracted, bias and pgood schematic | met |
| Rail error implied by the capacitor's residual current, -16 dBm into 100 kohm | at most 1 | 0.9571 | mV | tt prf_dbm=-16 rload=100000 | core extracted, bias and pgood schematic | met |
| Rail error implied by the capacitor's residual current, -19 dBm into 1 Mohm | at most 1 | 0.2543 | mV | fast_hot prf_dbm=-19 rload=1000000 | core extracted, bias and pgood schematic | met |
| Rail error implied by the capacitor's residual current, -10 dBm into 1 Mohm | at most 1 | 0.832 | mV | fast_hot prf_dbm=-10 rload=1000000 | core extracted, bias and pgood schematic | met |
| Available power that leaves the port into the L-match (10 dB return loss) | at least 90 | 99.994 | % | tt prf_dbm=-16 rload=100000 | core extracted, bias and pgood schematic | met |
| Available power delivered at the rectifier pins through the L-match | at least 90 | 65.955 | % | tt prf_dbm=-16 rload=100000 | core extracted, bias and pgood schematic | missed |
| Rail at -19 dBm into 1 Mohm, searched from pre-charges of 0.80 V and 1.10 V | at most 5 | 0.771 | mV | tt prf_dbm=-19 rload=1000000 | core extracted, bias and pgood schematic | met |
| Highest rail during the cold start at -10 dBm available, while the reference starts | at most 1.3 | 2.1962 | V | tt | core extracted, bias and pgood schematic | missed |
| Highest rail while the pre-charged front end charges 100 pF at -16 dBm available | at most 1.3 | 1.1311 | V | slow_cold | core extracted, bias and pgood schematic | met |
| Core rail current at 0.95 V with the reference running (limiter and rectifier reverse) | at most 0.25 | 0.24496 | uA | fast_hot sample 17 | core extracted, bias and pgood schematic | met |
| Core rail current at 1.3 V with the reference running | at least 80 | 421 | uA | fast_hot sample 5 | core extracted, bias and pgood schematic | met |
| Rail where the clamp takes 1 uA at the trimmed code, at 0 and 70 C | at least 1.1, at most 1.285 | 1.2407 | V | tt sample 14 | core extracted, bias and pgood schematic | met |
| Rail current with no RF at 1.0 V at the extreme corners | at most 0.45 | 0.56217 | uA | fast_hot | core extracted, bias and pgood schematic | missed |
| Trim code that the 27 C search picks, two codes inside either end over mismatch | at least 2, at most 13 | 11 |  | fast_hot sample 5 | core extracted, bias and pgood schematic | met |
| Lowest untrimmed threshold that the search brings to 0.90 V with code 13 or below | at most 0.75 | 0.74576 | V | tt | core extracted, bias and pgood schematic | met |
| Highest untrimmed threshold that the search brings to 0.90 V with code 2 or above | at least 1.08 | 1.1222 | V | tt | core extracted, bias and pgood schematic | met |
| A stage with no RF from 10 mV to 100 mV of imbalance | at most 1 | 0.21017 | us | fast_hot | core extracted | met |

Figures from the sign-off run of .ci/run on a fresh clone of commit 73e5826, 2026-12-27 (signoff run signoff/harvest.toml beside signoff/crossings.toml and signoff/coldstart.toml on 8 cores, 2174 s for the whole of CI).

<!-- results end -->

The cold start at slow_cold and fast_hot and the 10 ms ramp run in signoff/coldstart.toml beside the main configuration, so their rows stand in a table of their own.

<!-- coldstart start -->

| Row | Limit | Worst | Unit | Where | Source | Status |
|---|---|---|---|---|---|---|
| Highest rail during the cold start at -10 dBm available, while the reference starts | at most 1.3 | 2.3977 | V | slow_cold | core extracted, bias and pgood schematic | missed |
| Rail at the first rise of power-good, 10 ms ramp with holds | at least 0.8 | 0.8988 | V | fast_hot | core extracted, bias and pgood schematic | met |
| Power-good high after the end of the 10 ms ramp | at most 20 | 0 | us | tt | core extracted, bias and pgood schematic | met |
| Reference current 20 us after the 10 ms ramp | at least 10 | 20.201 | nA | slow_cold | core extracted, bias and pgood schematic | met |

Figures from the sign-off run of .ci/run on a fresh clone of commit 73e5826, 2026-12-27 (signoff run signoff/harvest.toml beside signoff/crossings.toml and signoff/coldstart.toml on 8 cores, 2174 s for the whole of CI).

<!-- coldstart end -->

The drawn core (three rectifier stages with their coupling and hold caps, and the limiter) measures 478.0 by 61.2 um, 29255 um2, from the bounding box of build/core.gds (core.area_um2 of `signoff run signoff/core.toml` in the same run). doc/core_layout.png shows it.

## Set-up and use

From the repository's root:

```
make          # netlists, the drawn core and the model, then one rf_steady run at tt, -16 dBm into 100 kohm
make test     # pytest, then signoff run on every configuration in signoff/
```

These need the following on PATH, the IHP SG13G2 PDK under `$PDK_ROOT`, and `$PYTHON_EXE` set to a Python that holds KLayout's module. The versions are those installed on the machine where `make` was last timed.

| Tool | Used for | Version |
|---|---|---|
| signoff | signoff sim in `make`, signoff extract of the core, signoff run in `make test` | signoff 1.6c |
| ngspice | every bench | ngspice-45, with KLU |
| xschem | netlists of the leaf schematics | 3.4.7 |
| Magic | the drawn core (layout/core.tcl) and signoff's extraction of it | 8.3.629 |
| OpenVAF | model/harvester.va compiled into build/harvester.osdi | OpenVAF-reloaded |
| KLayout's Python module, through `$PYTHON_EXE` | the rhigh layers added to build/core.gds, `make rules` and `make layout-png` | klayout 0.30.12 |
| IHP SG13G2 PDK | device models, xschemrc, Magic's rc file and the KLayout DRC deck | |
| python3 with numpy, scipy, pytest and matplotlib | the benches' scripts, the model fit, the summaries and the tests; Python 3.11 or later, for tomllib | Python 3.11.7, numpy 2.4.6, scipy 1.17.1, pytest 9.2.0, matplotlib 3.11.2 |
| make, patch, git, rsync | the build and the sign-off; signoff applies the planted faults with patch | GNU Make 4.4.1, GNU patch 2.8, git 2.47.3, rsync 3.5.0 |

`.ci/run` installs make, patch, git and rsync with apt where they are missing, and the four Python packages with pip. It checks that ngspice, xschem, Magic, signoff and OpenVAF are on PATH, that `$PYTHON_EXE` imports KLayout's module and that the PDK is under `$PDK_ROOT`, and then calls `make test`. These tools are not installed by it, so they must be there beforehand.

`make` prints the run's conditions, the source of each block (the core from its extraction, bias and pgood from their schematics, as signoff/harvest.toml sets them), and each figure in words with its unit. A figure that a row reads at exactly these conditions and at tt also shows the row's limit and whether signoff judged it met. Rows set at other conditions are left out, because signoff sim judges them at this run's conditions too. match_delivered_share prints missed, because with coils of Q 30 no low-pass L-match delivers the 90 % of the available power at the pins that the row asks, and the row stands in signoff/pending as out of reach. signoff sim exits with status 1 for that row, which the summary says, and `make` exits 0 once the run has printed its figures. signoff sim's whole output stays in build/make_run.log.

On a fresh clone of commit 512409a with an empty HOME, `make` took 1 min 20 s on one core, with a maximum resident set of 119560 kB (/usr/bin/time -v, on an 8-core machine with nothing else running). Building the netlists, the drawn core and the model takes about 8 s, and the rest is the rf_steady run: the trim search and four transient runs of the steady-state search.

`make test` took 2174 s on 8 cores in the fresh-clone CI run of commit 73e5826, and its benches 4.7 core-hours (doc/cpu.rst), so a machine with fewer cores takes longer.

signoff's last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending, which CI prints.

## Blocks

| Block | Source | Form |
|---|---|---|
| rect_stage | xschem/rect_stage.sch | xschem leaf |
| rectifier | netlist/rectifier.spice | hand-written SPICE, three stages |
| limiter | xschem/limiter.sch | xschem leaf |
| core | netlist/core.spice | hand-written SPICE, rectifier and limiter |
| core layout | layout/core.tcl | Magic Tcl script with the kit's device generators, drawn into build/core.gds |
| bias | xschem/bias.sch | xschem leaf, typed out by xschem/gen_housekeeping.py |
| pgood | xschem/pgood.sch | xschem leaf, typed out by xschem/gen_housekeeping.py |
| harvester | netlist/harvester.spice | hand-written SPICE, the top |
| harvester model | model/harvester.va | Verilog-A, compiled by OpenVAF (`make osdi`); its parameters come from the model bench's fit (harvest/model_fit.py) at each corner |

The Makefile netlists the leaves with xschem and joins them into build/cells/, which the sign-off configurations list as the cells core, bias and pgood. The benches include netlist/harvester.spice above them. `make extracted` draws the core, has signoff extract it (capacitance only), and merges its parallel fingers into instances with m (layout/reduce.py), which the configurations simulate in place of the core's schematic. signoff/core.toml signs off the drawn core alone on Magic's own extraction, and layout/rules.py measures the kit's LU.b and wide-metal spacing rules on the GDS (`make rules`).

## Ports

| Port | Direction | Range | Notes |
|---|---|---|---|
| RFP, RFN | in | up to -10 dBm delivered | differential RF, DC-free |
| VRAIL | out | 0.85 to 1.3 V in operation | storage rail, external C_store of 100 pF to 10 nF |
| PG | out | CMOS to VRAIL | high once VRAIL has passed the rising threshold and the reference runs; on a falling rail it falls late, and at slow_cold it can stay high for tens of microseconds after VRAIL has dropped below the falling threshold |
| TRIM[3:0] | in | static, VRAIL or VSS | binary, 8 is mid-scale |
| VSS | ground | | substrate and NMOS bodies |

## Benches

| Bench | Form | What it does |
|---|---|---|
| rf_steady | benches/rf_steady.sp through harvest/rf_steady.py | searches source level and pre-charge together until delivered power is within 1 % and the rail error that the capacitor's residual current implies is within 1 mV, then prints PCE, the rail and the match's shares; each run is 200 RF cycles with trap at 40 points a cycle, the last 50 averaged |
| rf_precharge | harvest/rf_steady.py | the -19 dBm search from pre-charges of 0.80 V and 1.10 V |
| pg_trim | benches/pg_trim.sp through harvest/pg_trim.py | one mismatch sample a run: the code nearest 0.90 V found bit by bit at 27 C with the mid code swept first and last, then the rising and falling thresholds at the corner temperature |
| ramp, ramp_slow | harvest/ramp.py | the rail ramped from 0 to 1.2 V in 10 us, or in 10 ms with holds (in signoff/coldstart.toml), at the code that the 27 C search picks |
| idle | benches/idle.sp | rail current at 1.0 V with no RF, averaged from a transient whose stages start on their resolved side |
| clamp_iv | benches/clamp_iv.sp | the 27 C code search and then, in one deck and one mismatch draw, at 0 and 70 C: the rail swept for the current at 1.3 V and the 1 uA knee, and a 3 us transient held at 0.95 V, its stages started on their resolved side, for the current there |
| limiter_step | harvest/limiter_step.py with benches/model_rectifier.sp and benches/limiter_step.sp | the trim search; the front end's Thevenin source at the corner, fitted through two RF runs with the rail held at 1.00 V and 1.15 V, at the source level that delivers -10 dBm (and -19 dBm) at 1.15 V within 2 %; then, with no RF, the -10 dBm source stepped on at 2 us from a rail held at 1.0 V through 10 ohm (100 pF, 1 nF and 10 nF) and from the knee that the -19 dBm source holds (100 pF and 1 nF), each started with the reference running and PG high |
| loop | harvest/loop.py | limiter loop broken at the clamp gate by a Tian probe, fed through the rectifier's output resistance, clamp at 5 uA, 50 uA and the -10 dBm current, 100 pF and 10 nF |
| latch_resolve | benches/latch_resolve.sp | time for a stage with no RF to leave its symmetric point from a 10 mV imbalance |
| startup | benches/startup.sp through harvest/coded.py | -10 dBm available, empty rail, 100 pF and 1 Mohm, stopped once PG has held 1 us (at tt, for pg_frac) and the rail has fallen 10 mV below its peak since reference good; signoff/coldstart.toml runs slow_cold and fast_hot beside the main configuration, without the hold |
| whole | benches/whole.sp through harvest/coded.py | -16 dBm available, rail pre-charged to 0.85 V, load enabled by PG |
| model | harvest/model_bench.py | the trim search; the rectifier with the rail held at 0.5, 0.8 and 1.1 V at three source levels (benches/model_rectifier.sp: delivered power, rail current, the pins' R and C from the fundamental); the limiter's DC sweep with the reference running (benches/model_limiter.sp); the fit of harvest/model_fit.py into a .model card for model/harvester.va; then rf_steady's search on the transistors and on the model (benches/model_rf.sp) at -16 dBm into 100 kohm (rail) and into 30 kohm (input resistance) |
| model_fit | harvest/model_bench.py --fit-only | the same block runs and fit, and the model's own search at -16 dBm into 100 kohm for its PCE, without the transistors' searches |

Every RF bench includes benches/rf_port.spice, the 50 ohm port with its L-match (42.83 nH a side with Q of 30, 135.4 fF across the pins). The L-match was solved with harvest/match.py at tt for -16 dBm into 100 kohm on the extracted core (commit 3337898), whose pins were 8.03 kohm in parallel with 0.189 pF in the converged rf_steady run of commit 0fd9b7e. signoff/crossings.toml runs the short benches at eight crossings of the specification's ranges (doc/crossings.rst), signoff/coldstart.toml the cold start at slow_cold and fast_hot and the 10 ms ramp, and signoff/core.toml the drawn core alone.

## Documents

- doc/design_review.rst: the review of the plan and the run that covers each finding.
- doc/failures.rst: design failures met on the way, with cause and fix.
- doc/attempts/: one record for each of the three attempts at a row that stays unmet, which the row names as out of reach.
- doc/cpu.rst: the time each bench takes and CI's total.
- doc/crossings.rst: the crossings of the specification's ranges and their results.
- doc/core_layout.png: the drawn core, from build/core.gds.
