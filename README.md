# mouse-ladder

## 1. Design

mouse-ladder is a duty-cycled 5-bit hybrid flash converter on SKY130
(sky130A, transistor level) and the library of matched layout primitives that
it is drawn from. It follows the hybrid partition of "Design of Low Power
5-bit Hybrid Flash ADC", section II.C. Continuous-time threshold gates make
the lower 21 decisions, clocked double-tail comparators on a resistor ladder
make the upper ten, and a bubble-correcting encoder turns the thermometer code
into a 5-bit word. The input range is 0.625 V to 1.425 V, so one LSB is 25 mV.

Python generators draw every layout as a Magic Tcl script and every schematic
and symbol for xschem. ngspice runs every bench on the kit's combined model
library. The primitives built so far are the guard ring, the clocked tail,
the common-centroid input pair, the cross-coupled latch pair, the
res_high_po ladder segment and the threshold gates with standby, whose VIN
pull-ups may be drawn in pfet_01v8_lvt.
doc/primitives.rst describes them and lists their signed-off instances. The
converter cells drawn so far are the double-tail comparator `dtcomp`, which
doc/dtcomp.rst describes, and the gate cells `tgcomp_1` to `tgcomp_21`,
`ctlgate` and `replica`, which stand in one column and which
doc/gate_cells.rst describes. doc/leakage_list.rst lists the devices that
hold off a supply in PD. The digital block, with the encoder, the capture
registers and the seam trim count, is Verilog hardened by
OpenROAD-flow-scripts into a macro, which doc/digital.rst describes.

## 2. Sign-off

The project needs the `signoff` command of this machine. It judges each
configuration in `signoff/` against its specification, `signoff/*.limits.toml`,
with DRC, LVS, extraction, benches and planted faults. `signoff/prims.toml`
signs off the primitive instances and `signoff/adc5.toml` the converter's
cells, which so far are the double-tail comparator and the 23 gate cells.
`signoff/digital.toml` signs off the digital block, from its RTL and bench to
its routed layout. Only a run that
ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failing items,
and each of them stands in `signoff/pending` with its reason.

## 3. Tools

The flow uses the tools below. Magic, netgen, xschem, ngspice, KLayout,
Yosys, OpenROAD with OpenROAD-flow-scripts, Verilator, Icarus Verilog and the kit are
expected on the machine, and the Python packages come from PyPI.

| Tool                   | Used for                                                                            |
|------------------------|-------------------------------------------------------------------------------------|
| sky130A in `$PDK_ROOT` | models, Magic and xschem set-up                                                     |
| Magic                  | drawing the generated layout scripts                                                |
| xschem                 | netlisting the generated schematics                                                 |
| ngspice                | the model check of every device size, tap ratios                                    |
| netgen, KLayout        | run by `signoff` for LVS and DRC                                                    |
| Yosys, OpenROAD        | synthesis and layout of the digital block, by OpenROAD-flow-scripts in `$FLOW_HOME` |
| Verilator              | run by `signoff` for the digital bench                                              |
| Icarus Verilog         | the encoder test, which compares the RTL with the encoder model                     |
| Python 3.11            | generators and tests                                                                |
| klayout (PyPI)         | reading layouts in the geometry tests                                               |
| numpy, pytest (PyPI)   | tests                                                                               |

The plan also names scipy and spicelib. No code of the project imports them
yet, so they are not installed until the benches that use them arrive.

## 4. Commands

The commands are listed below. `make` and `make test` do all their own set-up
on a fresh machine.

| Command                                                   | Does                                                                                                                                                     |
|-----------------------------------------------------------|----------------------------------------------------------------------------------------------------------------------------------------------------------|
| `make`                                                    | installs the Python packages, builds every layout and netlist from source, runs `signoff run` on each configuration, and runs the balance, tap and gate-cell checks |
| `make test`                                               | installs the Python packages, builds, and runs the tests                                                                                                 |
| `make prims`                                              | builds the primitive instances alone, as the faults of prims need                                                                                        |
| `make views`                                              | renews the committed xschem views and bench decks after a generator change                                                                               |
| `make balance`                                            | checks the drain capacitance balance of the extracted latch pairs                                                                                        |
| `make taps`                                               | checks the tap ratio and current of the extracted ladder segments                                                                                        |
| `make gates`                                              | runs the extracted gate cells for their levels, CTL margins, standby currents, leakage list and settling, with two self-checks, and fails on a settling miss that `signoff/pending` does not list (gate cells, sections 5 to 10) |
| `make digital`                                            | hardens the digital block from `rtl/digital.v` into `build/digital` and writes its views                                                                 |
| `make digital-views`                                      | renews the committed views of the digital block in `views/digital/`                                                                                      |
| `make leakage`                                            | estimates the PD leakage of the routed digital block from the kit's ff Liberty                                                                           |
| `python3 -m mouse_ladder.measure.leakage --flop CELL`     | compares one flop's Liberty estimate at ff 85 C with ngspice (digital block, section 5)                                                                  |
| `make clean`                                              | removes `build/`                                                                                                                                         |
| `python3 -m mouse_ladder.studies.bank`                    | sizes the gate bank, runs every figure of the gate-bank study and writes `mouse_ladder/studies/gate_sizes.toml`                                          |
| `python3 -m mouse_ladder.studies.bank --reuse`            | runs the same from the shape search that the last run kept in `build/study/bank/`                                                                        |
| `python3 -m mouse_ladder.studies.drawn`                   | sizes the gate bank again on its drawn cells, up to three tries, and writes `mouse_ladder/studies/gate_sizes.toml`; `--control-width` sets CTL's widths before tuning (gate-bank study, sections 14 to 20) |
| `python3 -m mouse_ladder.studies.study`                   | sizes the first gate table of the seam study (section 2) into `build/study/seam_gate_sizes.toml`                                                         |
| `python3 -m mouse_ladder.studies.seam levels`             | runs the sized gates with their boosters at every corner and temperature (seam study, sections 3 to 6)                                                   |
| `python3 -m mouse_ladder.studies.seam mismatch`           | runs the gate at T21 and its replica over 40 mismatch samples (seam study, section 7)                                                                    |
| `python3 -m mouse_ladder.studies.trim_study`              | runs the trimmed ladder and replica at every point, with the seam, DNL, recovery and hand checks (seam study, sections 8 to 14)                          |
| `python3 -m mouse_ladder.studies.trim_study --size`       | sizes the trimmed ladder again, writes `mouse_ladder/studies/ladder_sizes.toml` and runs as above (seam study, section 8)                                |
| `python3 -m mouse_ladder.studies.trim_study --candidates` | runs the switch sizes tried before the chosen ones (seam study, section 8.2)                                                                             |
| `python3 -m mouse_ladder.studies.trim_study --mismatch`   | runs C21 and the replica at their sizes over 40 mismatch samples (seam study, section 13)                                                                |
| `python3 -m mouse_ladder.studies.kick`                    | runs the comparator's delay bench on its schematic with and without the neutralisation devices (double-tail comparator, section 4.3)                     |
| `python3 -m mouse_ladder.studies.sampled`                 | tables the comparator with sampled inputs beside the drawn one on their schematics at tt, ss and ff (double-tail comparator, section 8)                 |
| `python3 -m mouse_ladder.studies.trip_shift`              | runs ten sampled comparators behind the seam study's ladder at ss 85 C and ff 85 C for trip shifts, what stays on the taps and node B's swing (double-tail comparator, section 8.4) |

## 5. Continuous integration

CI runs `.ci/run`. It installs the Python packages, builds every layout,
netlist and bench deck, runs `make test`, hardens the digital block, runs
`signoff run` on each configuration and then the balance, tap and leakage
checks and `make gates`. It prints `signoff/pending` and the time of each step, and fails when
any of them fails. The plan gives the whole run 60 minutes on two cores
(architecture, section 6.5).

No run of the project is stopped by a clock. ngspice, xschem, Magic and the
digital flow run until they end, and a tool that hangs is left to CI's own
time limit, which fails the run. Four loops of the sizing studies repeat on
their own results, and each is bounded by a count. The gate tuning of
`mouse_ladder.studies.study`, which the gate-bank study shares, raises an
error after `TUNE_ROUNDS` sweeps (24), where the widest tuning that the study
can set, from 0.42 um to 7.99 um, takes 13 in its test. The gate-bank study
scales a run of gates for matching at most `SCALINGS` times (3) and tries at most
`SETTLE_TRIES` banks (5) for settling, and prints every attempt. The drawn
study draws, extracts and settles at most `TRIES` banks (3).

`JOBS`, the build, the studies and the test pools take their number of
workers from the CPUs in the process's affinity mask, so `taskset -c 0,1`
gives two. Each ngspice run finds `set num_threads=1` in a `.spiceinit` of
its run folder, because ngspice otherwise starts two OpenMP threads whatever
`OMP_NUM_THREADS` says. With two such runs on two cores, the latch
time-constant test took 769 s instead of 59 s. The build checks all device
sizes in one ngspice run for each model section, which took a clean build on
two cores from 399 s (commit 56c1d9e) to 20 s.

The table below gives the time of each step of `.ci/run` on commit 397b807,
run from two clean clones with an empty HOME at the same time, one under
`taskset -c 0,1` and one under `taskset -c 2-7`, six cores of this machine.
Both runs passed. The two-core run took 1391 s on commit 5b67ba2, before the
gate cells grew a three-stage booster and wider gates, and 2031 s on commit
3a06c32. A step may vary by a third between runs.

| Step                               | Plan budget               | Two cores (s) | Six cores (s)   |
|------------------------------------|---------------------------|---------------|-----------------|
| install                            | 5 min, with the build     | 1             | 2               |
| build                              |                           | 32            | 17              |
| tests (`make test`)                | 5 min                     | 555           | 429             |
| digital hardening                  | 10 min, with its sign-off | 109           | 104             |
| `signoff run signoff/digital.toml` |                           | 91            | 54              |
| `signoff run signoff/prims.toml`   | 10 min                    | 96            | 41              |
| `signoff run signoff/adc5.toml`    | 30 min                    | 507           | 175             |
| balance, taps and leakage          |                           | 55            | 42              |
| gate cells (`make gates`)          |                           | 701           | 432             |
| whole run                          | 60 min                    | 2148          | 1296            |

The tests take 9.3 minutes on two cores, past their 5 minutes, and `make
gates` takes 12 minutes there. The row of the converter top in
`signoff/pending` carries these figures, because the converter benches must
fit what is left of the hour. The slowest cases on two cores in the same run
are listed below. Each model-check case among them spends its time in five
ngspice runs for every size that no earlier case checked. The geometry case
has since taken the sizes of the comparator's buffer, which the build
checks.

| Test                                                                       | Two cores (s) |
|----------------------------------------------------------------------------|---------------|
| `test_decision.py::test_decision_time_follows_latch_time_constant`         | 52.8          |
| `test_gates.py::test_folded_schematic_draws_every_device_as_two_halves`    | 44.3          |
| `test_decision.py::test_offset_agrees_with_slow_ramp`                      | 36.6          |
| `test_geometry.py::test_gate_output_bare_only_where_set_apart[None-False]` | 34.1          |
| `test_sizes.py::test_lvt_gate_at_the_lvt_length_accepted`                  | 29.3          |
| `test_sizes.py::test_prefetch_runs_each_section_together`                  | 25.5          |
| `test_study.py::test_sweep_matches_the_gth_bench`                          | 23.9          |
| `test_gates.py::test_gate_without_standby_has_no_stby_port_or_device`      | 17.5          |

## 6. Repository

The folders are listed below.

| Folder                     | Holds                                                                                                              |
|----------------------------|--------------------------------------------------------------------------------------------------------------------|
| `mouse_ladder/primitives/` | primitive generators and the instance table of prims                                                               |
| `mouse_ladder/cells/`      | converter cells, their instance table, the comparator's floorplan and the gate cells' column                       |
| `mouse_ladder/measure/`    | own checks and bench writers, the figures that benches and sign-off print                                          |
| `mouse_ladder/studies/`    | sizing studies (threshold, seam, trim, kick, gate bank, drawn bank) and the size tables that they write            |
| `mouse_ladder/flow/`       | size checks, layout and schematic writers and the ngspice runner that the layers share                             |
| `xschem/`                  | generated schematics and symbols, committed views                                                                  |
| `benches/`                 | bench decks, written from the instance table and the comparator's and gate cells' bench writers                    |
| `signoff/`                 | configurations, the locked specification and `pending`                                                             |
| `rtl/`, `tb/`              | the digital block's Verilog and its SystemVerilog bench                                                            |
| `digital/`                 | OpenROAD-flow-scripts set-up, SDC and view writer of the digital block                                             |
| `views/digital/`           | routed netlists and abstract of the digital block, written by `make digital-views`                                 |
| `runs/`                    | the recorded sign-off figures of the digital block                                                                 |
| `tests/`                   | tests, own cases in `tests/cases/`, faults in `tests/faults/`                                                      |
| `doc/`                     | primitive guide, comparator, gate-cell and digital block datasheets, PD leakage list, threshold-gate, seam and gate-bank studies, design review |
| `build/`                   | everything built, never committed                                                                                  |
