# edgestrike

edgestrike characterises the sky130_fd_sc_hd sequential cells under a particle hit. The hit is a current pulse on the master storage node of the cell, and setup and hold are found by bisection on clock-to-q pushout, with and without the hit, in the project's own ngspice 45 runs on the kit's netlists. The results are written as Liberty that OpenSTA and Yosys read. The kit's shipped Liberty header supplies only conventions (units, thresholds, driver waveform and index axes), and no table is copied from a shipped file. The package is Tcl 8.6 with tcllib (namespace `ed`, package `edgestrike`).

## 1. Set-up

On a fresh machine the libraries are built and tested with two commands.

```
make lib
make test
```

`make lib` runs `bin/edgestrike flows/nohit.tcl -from samples/measure` on the embedded default, dfxtp_1 at tt, once for the kit's plain netlist and once for the project's own C-only Magic extraction of the kit layout. Each run takes the committed unfiltered measurement library of `make nohit`, which holds every arc class, checks its method hash, copies it to `build/measure/lib/` and has signoff compare it with the kit's tables (section 5). It then cuts `out/lib/edgestrike_tt_025C_1v80_nohit.lib` or `out/lib/edgestrike_tt_025C_1v80_nohit_rcx.lib` from it, which holds only the cells whose classes all come within their bounds, and writes a class report under `out/reports/`. `make nohit` characterises the two measurement libraries themselves, outside CI, because their refined grids take about 12 and 15 minutes on two cores (section 3). It then runs `flows/hitstudy.tcl`, a short study of the setup of dfxtp_1 under a 10 fC hit near the onset of upset and at charges between 5 and 10 fC, and writes `out/reports/hitstudy_tt_025C_1v80.txt`, and `flows/ci_sample.tcl`, the hit sweep of extracted dfxtp_1 that writes the SETU table `out/setu/dfxtp_1_tt_025C_1v80_rcx.csv`, its report `out/reports/setu_dfxtp_1_tt_025C_1v80_rcx.txt` and a picture under `out/pictures/` (section 3.1), and then the centre entry of the worst_q=10f variant, which it holds to the committed variant of `make worst-q`, and the written variant with its derate files (section 3.3). Before it simulates, `make lib` runs `make method`, which refuses a committed no-hit measurement library or worst_q file whose method hash differs from the sources. `make test` runs `tclsh tests/all.tcl`, which ends with a line of the form `N passed, N failed`. Some tests read the libraries that `make lib` wrote, so the two commands are run in that order.

The tools listed below must be present.

| Tool | Version | Source |
|---|---|---|
| tclsh | 8.6 with tcllib | apt packages `tcl`, `tcllib` and `tcllib-critcl` (a C SHA-256 for the cache keys, without which a `make lib` answered wholly from the cache took 13.6 minutes of Tcl time) |
| gnuplot | as packaged | apt package `gnuplot-nox`, for the pictures of the hit sweeps |
| ngspice | 45 | built from source into `/usr/local/bin` (apt serves 44.2) |
| Magic | as installed with the kit | the C-only extraction of the kit layout |
| Yosys | as installed | the mapping test of every written library |
| OpenSTA | as installed (`sta`) | `sta/link.tcl` and its test |
| signoff | as installed on the machine | the project's sign-off, which also drives OpenSTA and Yosys |
| PDK | sky130A | `$PDK_ROOT`, default `/opt/pdk` in the Makefile and in the package |

Every target that runs a tool (`lib`, `test`, `bench`, `resize` and each `signoff-*`) first runs `make tools`, which checks each tool of the table above, the C SHA-256 of tcllib and the files of sky130A under `PDK_ROOT`. It stops before any simulation with one line for each that is missing, naming the package or step that supplies it (for example `make tools: missing gnuplot (apt package gnuplot-nox, for the pictures of the hit sweeps)`). The flows check the programs they call again on entry, so that a flow run by hand also stops before its first simulation, and the package says once when it hashes cache keys without the C SHA-256.

`signoff` is the project's sign-off. Only a run that ends in `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list `signoff/pending`.

The Makefile targets are listed below. `JOBS` sets the size of the ngspice pool (by default the number of cores), `BENCH_JOBS` the pool sizes that `make bench` compares (by default 2 and 6), and `PDK_ROOT` defaults to `/opt/pdk`, which the package also takes when it is unset.

| Target | Action |
|---|---|
| `lib` | `bin/edgestrike flows/nohit.tcl -kind plain -from samples/measure` and `-kind extracted -from samples/measure`, then `bin/edgestrike flows/hitstudy.tcl` and `flows/ci_sample.tcl`, each with `-jobs $(JOBS)` |
| `test` | `tclsh tests/all.tcl` |
| `signoff` | `signoff-plain`, `signoff-rcx`, `signoff-hit`, `signoff-worst-q` and `signoff-device`, each `bin/edgestrike flows/signoff.tcl` on `signoff/edgestrike.toml`, `signoff/edgestrike_rcx.toml`, `signoff/edgestrike_hit.toml`, `signoff/edgestrike_worst_q.toml` or `signoff/edgestrike_device.toml` (section 5) |
| `bench` | `bin/edgestrike flows/bench.tcl -jobs '$(BENCH_JOBS)'` |
| `resize` | `bin/edgestrike flows/resize.tcl -jobs $(JOBS)`, the sizing study of section 3.4, outside CI, then copies its report to `samples/` |
| `tools` | `bin/tools`, which checks every tool of the table and the kit, run first by `lib`, `test`, `bench`, `resize` and each `signoff-*` target |
| `nohit` | `bin/edgestrike flows/nohit.tcl -kind plain` and `-kind extracted` with `-jobs $(JOBS)`, the no-hit measurement libraries of section 3, outside CI, which copies each to `samples/measure/` |
| `worst-q` | `bin/edgestrike flows/worst_q.tcl -jobs $(JOBS)`, the full worst_q measurement variant of section 3.3, outside CI, which copies the variant, its derate files and its report to `samples/` |
| `worst-q-bench` | `bin/edgestrike flows/worst_bench.tcl -points all -jobs $(JOBS)`, the worst_q bench at the unseen point of every grid cell, outside CI |
| `setu-full` | `bin/edgestrike flows/setu_full.tcl -jobs $(JOBS)`, the full SETU table of section 3.1.3, outside CI, then copies its report to `samples/` |
| `method` | `bin/edgestrike flows/method.tcl` on the libraries of `make nohit`, the files of `make worst-q` and the report of `make setu-full`, which fails when one records another method hash than the sources give; run first by `lib` |
| `samples` | copies the three written libraries, the three class reports, the hit study report, the SETU report and the report of the worst_q centre entry to `samples/` |
| `clean` | removes `out/` and `build/` |

Every flow run by `bin/edgestrike`, and `ed::contour` and `ed::sweep` when typed, print a progress line on standard error at most once every 5% of the transients planned and once at the end, of the form `flows/nohit.tcl 35%: searches S of S, transients T of T, model loads L, cache answers C, W s`. A search whose count is known only when it ends, such as a pulse width search whose floor already passes, is planned at its greatest count and then counted as what it spent, so the last line gives every count equal to its plan.

## 2. Commands

The commands are typed at the prompt of `bin/edgestrike` started without a script, or in a plain `tclsh` started in the root of the clone after `lappend auto_path lib` and `package require edgestrike`, or placed in a script run by `bin/edgestrike`. When `PDK_ROOT` is unset the package sets it to `/opt/pdk`, as the Makefile does, for itself and for the programs it starts. Each command reads and extends the session state left by the ones before it, and a command that finds a part of that state missing names the command that makes it (for example `no cells loaded; run ed::cell first`). Typed at the prompt of `bin/edgestrike`, `ed::kit`, `ed::cell`, `ed::strike` and `ed::resize` print a one-line summary of the state they return (for example `sky130_fd_sc_hd__dfxtp_1 plain, 24 devices, struck node a_466_413# (master_storage)`), where the whole dict ran to over 10,000 characters. A script gets the whole dict, and `ed::util::state kit`, `cells`, `strike` or `worst` returns the session state at any time. The commands of this release are listed below.

| Command | Purpose | Output |
|---|---|---|
| `ed::kit sky130A -lib combined -corner tt -temp 25 -vdd auto` | Selects the kit, model section, corner and supply. `-vdd auto` needs exactly one shipped header at that corner and temperature. | kit state |
| `ed::cell dfxtp_1 -node auto` | Loads a cell subcircuit and picks the struck node. `-kind extracted -netlist PATH` loads an extraction and checks its roles and device counts against the plain netlist. | cell state |
| `ed::nodes dfxtp_1` | Lists the internal nets of a loaded cell with their roles. | list |
| `ed::strike -shape freeman -tau 90p -q {0 5f 10f 20f} -tskew {-200p 400p 10p} -diff n -guard 5p` | Defines the hit (shape, tau, charges, t_skew sweep, struck diffusion and the guard width G next to an onset, 5 ps by default; a G that is not positive or is wider than the t_skew range is refused). | strike state |
| `ed::contour dfxtp_1 -edge rise -pushout 0.1` | Clock-to-q delay and transition, setup and hold and pin capacitance of a loaded cell, without a hit, with the delay grid refined for at most three rounds and the setup, hold and pulse width grids for `-constraint_rounds` rounds, one by default. One round leaves the intervals that it splits unprobed, and tables of one round missed 5% or 2 ps between entries by up to 9.76 times (section 5.2). `make nohit` passes 8, which settles them. `-start clocked` (the default), `inline` or `op` chooses how each constraint transient starts (section 3). | result set, report |
| `ed::contour::start dfxtp_1` | Checks the options of `ed::contour` and returns a context for single searches. | context |
| `ed::contour::struck_search CONTEXT setup 0 10p 10p {charge 10f tau 90p tskew 250p diff n}` | One setup or hold search under a hit on the struck node, with its status (`ok`, `upset`, `unbounded`, `unconstrained`, `inverted`), the value where ok, the struck and no-hit references and their ratio. | dict |
| `ed::contour::onset CONTEXT setup 0 10p 10p {charge 10f tau 90p diff n} 150p 250p 0.01p` | Bisects the edge of an upset band in t_skew between an end that upsets with the data settled and one that does not, to the resolution given (0.5 ps by default, 0.01 ps in the sweeps) in a fixed count of transients. | dict |
| `ed::contour::interdependent CONTEXT 0 500p 10p {0 10p 20p 50p 100p} ?STRIKE?` | The interdependent contour: S0, H0 and the least hold at each setup S0 + d of the data pulse that captures the given value. | dict |
| `ed::sweep dfxtp_1 -slews {{500p 500p}}` | Setup and hold of both data edges under the session strike, on each of its diffusions, over its charges and t_skew grid, with onsets, guard bands, refinement and zones (section 3.1). `-seed POINTS` takes in points searched before, such as those of `ed::worst::sweep`, where they belong to a curve and row. | SETU state, curves |
| `ed::worst::sweep dfxtp_1 -charge 10f` | Sweeps every entry of the constraint grid at one charge of the session strike over its whole t_skew range, with onsets, guard bands and the local maximum of each entry, and adds a slew line where a midpoint needs it (section 3.3). `-slews {{500p 500p}}` sweeps the given pairs alone. | worst state |
| `ed::write_lut out/setu` | Writes the SETU table of each swept cell as CSV, named from the kit state with `_rcx` for the extracted netlist. | CSV per cell |
| `ed::lut::value POINTS SELECTOR Q TSKEW` | Bilinear interpolation of a table read back by `ed::lut::read`, refused in a grid cell with a corner that has no value. | seconds |
| `ed::sweep_device nfet_01v8 -from-cell dfxtp_1 -inst master_pd` | DC sweep of a restoring path of the struck node with its netlist lines, over the gate of its data device and the node voltage (section 3.2). | I-V table |
| `ed::fit shichman -vds linear` | Shichman-Hodges fit of the last sweep in the linear region; `ed::fit::check FIT VDS` compares it with the path inside the full cell. | k, Vth, points, residual |
| `ed::node_capacitance dfxtp_1` | C_node of the struck node by charge; `ed::node_capacitance::check` adds the ac susceptance at 1 GHz. | farads |
| `ed::predict dfxtp_1 -tskew 50p -q 10f` | Forward Euler of the KCL model of the struck node up to the clock edge, on the diffusion and with the tau of the session strike unless `-diff` or `-tau` is given. A restoring path without a fit is first swept and fitted with the defaults of `ed::sweep_device` and `ed::fit`, and a cell without C_node has it measured, each said in one line. `ed::predict::simulated` runs the same hit in ngspice. | node voltage, excursion |
| `ed::write_liberty out/lib -variant nohit -leave {dfxtp_1 REASON}` | Writes a Liberty library named from the kit state, with `_rcx` for the extracted netlist. A cell given with `-leave` has no cell group, and the header names it with its reason. `-variant worst_q=10f` writes the constraint tables under a hit from the worst state (section 3.3). | `.lib` |
| `ed::classes::reference CONFIG LIBDIR tt JOBS` | Runs signoff's reference check on an unfiltered library through the netlist's own configuration and returns its `models/reference.tt.csv`. | CSV path |
| `ed::classes::judge CLASSES HELD BOUND` | Judges the class medians of the CSV (`ed::classes::measure [ed::classes::read CSV]`) against the bound, for every class that the library holds. | written or left out per cell |
| `ed::extract::run dfxtp_1` | Runs `magic/extract.tcl` on the kit layout and checks the netlist it writes. | netlist path |
| `ed::resize dfxtp_1 -scale {M1 1.32}` | Multiplies the W of every device of each role or alias (M1 to M4, `master_pd`, `master_pu`) by its factor, with `ad` and `as` by the factor and `pd` and `ps` by 2(f-1)W more, because the kit's models count the gate edge in the perimeter. A W or L outside every bin of the device's model in the kit's model cards is refused with the device, model and limit named. The copy gets a new subcircuit name (`sky130_fd_sc_hd__dfxtp_1_M1x1p32`) and loads with `ed::cell` under it, with the role table of the original. | `out/netlists/NAME.spice` |

Short names (`dfxtp_1`) and full names (`sky130_fd_sc_hd__dfxtp_1`) are both accepted. Times, capacitances and charges take SPICE suffixes (f, p, n, u, m, k, meg), and a number without one is read in SI units (seconds, farads or coulombs). Each quantity has the physical range listed below, and a value outside it stops with the option, its SI reading, the range and the hint that a bare number is SI, so `-slew {0.01 0.5}` stops at 0.01 s instead of running at 10 ms. An unknown kit, corner, cell, net, shape or option is an error that names the bad word and the accepted ones. A kit that is not installed (`nokit`) fails in `ed::kit` before any simulation.

The ranges of the quantities are listed below.

| Quantity | Where | Range |
|---|---|---|
| Slew | `ed::contour -slew`, `-clock_slew` and `-data_slew`, `ed::sweep -slews`, `ed::node_capacitance -ramp`, single searches | 1 ps to 10 ns |
| Load | `ed::contour -load` and `-constraint_load` | 0.01 fF to 1 pF |
| Charge | `ed::strike -q`, `ed::predict -q`, single searches | 0.01 fC to 1 pC, or 0 for the row without a hit |
| tau | `ed::strike -tau`, `ed::predict -tau` | 1 ps to 10 ns |
| t_skew | `ed::strike -tskew` start and stop, `ed::predict -tskew` (which must also be positive) | -10 ns to 10 ns |
| t_skew step | `ed::strike -tskew` step | 0.1 ps to 10 ns |
| Settling time | `ed::contour -settled` | past the setup bracket (1.5 ns) to 20 ns |
| Setup margin | `ed::contour::interdependent` | 0 to 10 ns |
| Onset resolution | `ed::contour::onset` | 0.01 ps to 10 ns |

The hit contours that the specification gives `ed::contour` are not built yet. `ed::write_lut` and `ed::write_liberty -variant worst_q=Q` after `ed::contour` alone stop with an error naming the row `scope:cmd:contour_hit` of `signoff/pending`. The SETU table is made by `ed::sweep`, and the worst_q variant by `ed::worst::sweep`. The other five cells stand there as well.

## 3. Method in brief

A data arrival passes when Q starts from the old value, reaches the new value, keeps it, and its clock-to-q delay is at most 1.1 times the reference delay (the kit's `violation_delay_degrade_pct` of 10). The reference is measured with the data settled 2 ns from the clock edge, at the same slews and load and with the same hit or none. Setup is the least data-to-clock time that passes, with the data held until long after the edge. Hold is the least clock-to-data time after the edge that passes, with the data set up long before, and it is often negative in these cells. A reference that is missing or not positive stops the search with an error. The criterion is written as a comment into every Liberty file and report.

The minimum pulse width of the clock is written as a `min_pulse_width` group on CLK, indexed by the clock slew. It is the least pulse width, between the input threshold crossings, after which Q reaches the captured value and keeps it with a delay at most 1.1 times that after a pulse 2 ns wider. A high pulse (`rise_constraint`) captures the settled data on its own rising edge. A low pulse (`fall_constraint`) follows a first capture of the old value and a change of the data while the clock is high, and captures on its closing edge. Each entry is the wider of the two captured values. No pulse is narrower than its two full ramps, so at slow clock slews the answer is that floor (0.833 ns at 0.5 ns) wherever the cell already captures there. A width search bisects 1 ns above the floor 12 times.

Leakage is written as one `leakage_power` group for each held state of CLK, D and Q, with the state as its `when`. Each comes from an operating point whose `.nodeset` places every storage net of the role table at its level in that state (with the clock low the master follows D, with it high it holds Q). The default `gmin` of 1e-12 S would add more current than the cell leaks, so the leakage decks set it to 1e-15 S. On the extracted netlist the states lie between 10.1 and 20.5 pW, where the kit's tables give 8.0 to 9.2 pW (run `make lib`).

The internal energy of Q is written as an `internal_power` group on Q related to CLK, on the grid of the clock-to-q tables, from the same transients. STA adds half the load's C V^2 for each output toggle as switching power, so that half is left out of both edges, and at large loads `fall_power` is negative. The CLK and D pins carry an `internal_power` group of their own by slew, the supply energy of an edge that leaves Q unchanged, less the leakage over its 2 ns window. The clock edges are the mean of the two stored values with D equal to Q. The D edges are taken with the clock low, when the master follows D, and are the mean of the two stored values. With the clock high only the input stage of D switches, and that smaller energy is not characterised yet (signoff's ngspice gives 5.2 fJ for rise plus fall at a 10 ps slew, against 30.6 fJ with the clock low, run `signoff run signoff/edgestrike_rcx.toml`). On the extracted netlist at a 10 ps clock slew the energies lie 0.020 to 0.021 pJ above the kit's at every load but the largest rising one (0.010 pJ), run `make lib`. That offset is close to the kit's own CLK pin energy of 0.018 to 0.024 pJ, which suggests that the kit gives the clock path's share to the CLK pin.

Each search simulates the reference and both ends of its bracket (setup -0.5 ns to 1.5 ns, hold -1 ns to 1 ns). One end must pass and the other fail, otherwise the point is `unbounded` (both fail) or `unconstrained` (both pass) and no value exists for it, which stops a no-hit run with an error naming the point. The bracket is then halved 13 times, a count fixed from its 2 ns width before the search starts, which leaves it 0.244 ps wide. A search therefore costs 16 transients: the reference, the two ends and 13 halvings.

Each setup, hold, pulse-width and hit transient starts from the state of a cell that has been clocked. A history transient captures the old value on a full clock cycle at the same slews and load, each clock level held 1 ns past its ramps, with the data at the old value, and then moves the data to its starting level while the clock is low where the two differ. The level of every net of the cell and of Q is read 1 ns after that, once for each stored value, starting data level, slews and load. Every point of a clocked deck loads that state as `.ic` parameters (`alterparam`, then `reset`). A worker keeps the state it last loaded, and the pool gives a point to an idle worker that holds its state where there is one, because a reset re-reads the netlist and costs more than a transient. The operating point alone leaves the floating nets at their DC level. The keeper net `a_561_413#` of dfxtp_1 (between X10 and X2) holds 1.80 V there, but a cycle that stores a 1 leaves it at 1.13 V, and a rising data edge after one that stores a 0 leaves it at 2.21 V, so from the operating point the falling-D setup and hold of extracted dfxtp_1 came out 5.9 to 8.1 ps and 2.9 to 7.6 ps low at the kit's nine entries (run `bin/edgestrike flows/startstudy.tcl`, design review H1). The clock-to-q tables, the pin capacitance, the input energies and the leakage keep the operating-point start. `-start inline` runs the history inside every transient instead (with `-cycles N` cycles), which `tests/history.test` uses as its reference, and `-start op` restores the operating-point start.

The operating-point decks store the old output by `.nodeset` on the slave nets of the role table. With the clock low the master follows the data, so only the output level selects the deck, and one ngspice process loads its deck once and then runs every point sent to it. Decks save only the nets they measure. A history runs on the operating-point deck of its stored value, and its `save` command adds every net of the cell to what that worker saves from then on. A measure cache keyed by the SHA-256 of the deck, of every file it includes, of the state and of the point lets a re-run simulate only what changed.

Every grid starts from the kit's index axes for the same cell. The midpoint of each interval and of each cell is then compared with the bilinear value, and an interval is split where the two differ by more than 2.5% or 1 ps for delay and transition (half of signoff's bound) and 5% or 2 ps for setup, hold and pulse width. A delay midpoint and a pulse width midpoint are simulated directly. A setup or hold midpoint is only judged: the reference and at most two transients at the ends of the band of 5% or 2 ps around the bilinear value tell whether the search would land inside it, and the midpoint is searched in full once a split makes it a grid entry. `ed::contour` refines the delay grid for at most three rounds (`-rounds`) and the constraint grids for `-constraint_rounds` rounds, one by default. `make nohit` passes `-constraint_rounds 8`, so the setup, hold and pulse width grids keep splitting until no midpoint misses. On dfxtp_1 at tt the 7x7 delay grid needed no split, and the constraint grids settled as listed below (run `make nohit`).

| Grid | Plain netlist | Extracted netlist |
|---|---|---|
| D `setup_rising`, clock by data slew | 10x8 | 11x7 |
| D `hold_rising`, clock by data slew | 8x7 | 9x9 |
| CLK `min_pulse_width`, clock slew | 9 | 8 |
| Searches and transients from an empty cache | 340 and 8634 | 376 and 10079 |
| Wall time on two cores (`taskset -c 0,1`, two jobs) | 734 s | 878 s |

Every grid starts from the kit's 10, 500 and 1500 ps and gains lines between 40.6 and 1250 ps, most of them below 400 ps. The pulse width lines gain points between 40.6 and 193.8 ps, around the clock slew at which the width meets the floor of its full ramps (between 101.9 and 132.5 ps for the high pulse and between 132.5 and 193.8 ps for the low pulse of the extracted netlist). The worst_q variant of section 3.3 keeps the pulse width line that `make worst-q` took with one round, which stands in `signoff/pending` as `pulse_line:dfxtp_1/worst_q=10f/rcx`.

The hit current is the pulse of Analysis and Optimization of Sequential Circuit Elements to Combat Single-Event Timing Upsets (section II.A, equation 1), attached to the struck net from the top level of the deck. Its tau of 90 ps is a 90 nm figure from that study and is not calibrated for sky130, which every report and Liberty header states. t_skew is the clock edge time minus the hit time, so a positive t_skew is a hit before the edge.

The measurement conventions are listed below. Thresholds and the driver waveform are read from the shipped header of the same corner, and every library states them in its own header.

| Quantity | Convention |
|---|---|
| Delay points | 50% of the supply on input and output |
| Slews | 20% to 80% of the supply, `slew_derate_from_library` 1.0 |
| Input edges | the header's `ramp` driver waveform, a straight ramp from 0 to 100% in slew / 0.6 |
| Index axes | those of the kit's tables for the same cell, refined as above |
| Load in constraint searches | 1.7 fF on Q |
| Pin capacitance | charge drawn by the pin over a 50 ps rising and falling ramp, divided by the swing |
| Leakage | operating point of each of the eight held states of CLK, D and Q, power drawn from the supply at `gmin` 1e-15 S; `cell_leakage_power` is their mean |
| Internal energy of Q | supply energy of each clock-to-q transient from the start of the clock ramp to its end, less half the load's C V^2 on either edge and the mean leakage over that window, in pJ (the header's voltage unit squared times its capacitance unit) |
| Internal energy of CLK and D | supply energy of one rising and one falling edge with Q unchanged, each over its ramp and 2 ns, less the mean leakage, averaged over the stored values (D with the clock low) |
| Simulator options | gear integration, `reltol=1e-3`, `trtol=0.15`, one thread a run |

The load on Q and the settling time of the reference were measured against the kit's constraint tables with `flows/conventions.tcl`, and neither brings the constraint medians within their goals (section 5). `flows/kitpoints.tcl` places the data edge at the kit's own setup or hold value at every entry, after `signoff run` on the configuration of that netlist, and reports the delay against the settled reference or the lack of a capture.

### 3.1 Hit sweep and SETU table

`ed::sweep` searches setup and hold of both data edges at each (charge, t_skew, diffusion) point of the session strike, against the reference taken with the same hit and the data settled, and records the hit's own delay push-out (that reference over the no-hit one) beside each point. A point whose settled reference does not capture the new value is `upset`, and a search whose bracket ends both fail or both pass is `unbounded` or `unconstrained`. Under a hit, setup and hold can lie past the full bracket, so a search whose ends both fail is repeated once with its late end at 1.95 ns, just short of the 2 ns at which the data is settled, and only a point that still fails there is `unbounded`. None of these carries a value, and no value is invented for them. Along a row of t_skew the nearest known value narrows the bracket to plus or minus 40 ps, which is widened to the full bracket when it does not bracket. The points of one curve (cell, pin, arc, data edge, slews, load and diffusion) always form a full grid in t_skew and charge, so every row is searched at every t_skew that any row gains.

The sweep then applies the rules listed below, in this order.

| Step | Rule | Floor |
|---|---|---|
| Onsets | every edge between a point that upsets and one that does not is bisected with settled transients, 10 halvings of the 10 ps step; the onset is its end that does not upset | 0.01 ps |
| Guard bands | the point G from each onset on its clear side is searched and joins the grid as the guard edge; where it is not `ok`, the edge between it and the first `ok` point outward is bisected by searches and G is measured from there; the t_skew between the onset and its guard edge, or between two facing onsets closer than 2G, is a guard band, and its points take the status `guard` | 0.01 ps |
| t_skew refinement | the midpoint of each interval with two `ok` ends is searched directly, and the interval is split while it misses the straight line by more than 5% or 2 ps in any row | 0.3125 ps, five halvings of the step |
| Charge refinement | the same rule across neighbouring charges, at every t_skew where the table reads a value between the two rows, against that value (read as in section 3.1.1); a split row is searched in full, and its onsets and guard bands are found before the next round | 0.25 fC |
| Onsets and guard bands again | for the rows that charge refinement added; an onset already found inside a bracket is kept | 0.01 ps |
| Zones | t1 and t2 per curve from one transient without a hit, with the data at its no-hit setup or hold | |

Each curve may add 60 searches by t_skew refinement and 100 by charge refinement, counts fixed before the run. A curve checks its t_skew intervals, and then its charge intervals, steepest first (the greatest change of value between the two ends in any row), while the count allows. A t_skew check costs at most one search a row, and a charge check one search a t_skew of the curve, so a curve of the full range (about 90 t_skews) can add one row of charge. A curve that stops on its allowance says so in the report, and what its table still misses is refused cell by cell at the unseen points below.

A transient that ngspice stops for want of convergence ("Timestep too small") is run once more with the data offset 0.01 ps larger, well inside the 0.25 ps of a search, and a second stop fails the run. The stop comes from where the data edge falls against the breakpoints of the hit, and the CI sample met one at 7.5 fC.

t1 is t_clock - t_data + tau/2 and t2 is t_clock - t_gate + tau/2, where t_data and t_gate are the times at which the data node of the input stage (between M1 and M2 of the role table) and the first of the clocked gates (of M2 and M3) have moved 10% of the supply away from their rail, taken with `meas` in the deck. A hit peaks tau/2 after it starts, so zone 3 holds the points whose peak falls after the gates move (t_skew at most t2), zone 2 those whose peak falls after the data node moves (up to t1) and zone 1 the rest. A dip is the least local minimum of setup in zone 2 of a row. The report says so where no dip or onset is found.

#### 3.1.1 Reading the table

Near the onset of upset, setup and hold grow without bound, and the onset moves with the charge, so a straight line between two rows of charge at the same t_skew mixes values at different distances from their onsets. Between two rows that both have an onset on the same side of the point, t_skew is therefore read as the distance from the onset. The onset at the wanted charge is interpolated linearly between the rows, each row is read along t_skew at that distance from its own onset, and the two readings are interpolated linearly in charge. For each row the onset taken is the nearest one whose side that does not upset holds the point. Elsewhere the reading is bilinear in (t_skew, Q). A reading that needs a point with no value (upset, unbounded or in a guard band), or one past the end of a row, is refused with an error, never filled. `ed::lut::value` reads a table this way, and `-mode bilinear` reads it bilinear.

The CSV holds, beside the points, one row a charge and band edge with status `onset`, the onset as t_skew and G as value. The side that upsets is that of the neighbouring point that upsets, so a table whose onset row does not lie between a point that upsets and one that does not, whose band edge has no onset row, or whose onset row names a charge that is no row, stops with an error that names the row.

#### 3.1.2 Unseen points

The table is proven at the unseen point of every grid cell, a third of the way into the cell in both t_skew and charge, where no search of the sweep has run and where the table reads a value. A point misses when the table differs from a fresh direct search by more than 5% of the direct value or 2 ps, whichever is larger, or when the direct search has no value. The direct search starts from a bracket of plus or minus 40 ps around the table's value and widens it to the full bracket where it does not bracket. A cell whose point misses is refused: the table gains a row of status `refused` at that point with the direct value, `ed::lut::value` refuses every reading inside that cell with the point and value, and the rest of the table stays. Each refused cell of the CI sample stands in `signoff/pending` as `setu:CELL/PIN/ARC/EDGE/DIFFUSION/rcx@Q/TSKEW` with its point and ratio, and each of the full table as `setu_full:...`. The floors, the allowance and the bound are never changed to keep a cell.

#### 3.1.3 Full table

`make setu-full` (`flows/setu_full.tcl`) sweeps the D pin of extracted dfxtp_1 at the nine entries of the kit's constraint grid (10, 500 and 1500 ps on both axes, 1.7 fF on Q), setup and hold of both data edges on both diffusions, at 5, 10 and 20 fC over t_skew from -200 to 400 ps in 10 ps steps with the guard edges, and refines it by the rules above. Every grid cell that the table answers is judged at its unseen point. The table goes to `out/setu_full/`, and the report, which names the run and the method hash, to `samples/setu_full_dfxtp_1_tt_025C_1v80_rcx.txt`. The 16 entries that the worst_q variant adds on its slew lines at 255 and 1000 ps are not swept at 5 and 20 fC, which the row `scope:hit:full_lines` of `signoff/pending` says.

The figures of the run are listed below (run `make setu-full` with seven jobs, committed report). The share is the area of the plane of t_skew from -200 to 400 ps and charge from 5 to 20 fC in the cells kept, averaged over the eight curves of the entry. The bilinear columns read the same table bilinear at the same unseen points.

| Entry, clock/data ps | Cells | Refused | Share answered | Worst kept | Bilinear misses | Bilinear worst |
|---|---|---|---|---|---|---|
| 10/10 | 1023 | 150 | 53.1% | 0.994 | 152 of 1017 | 22.84 |
| 10/500 | 1058 | 207 | 47.4% | 0.989 | 185 of 1052 | 32.06 |
| 10/1500 | 919 | 230 | 38.9% | 0.981 | 203 of 913 | 37.59 |
| 500/10 | 893 | 208 | 40.2% | 0.997 | 210 of 888 | 47.40 |
| 500/500 | 975 | 236 | 37.9% | 0.996 | 216 of 971 | 22.86 |
| 500/1500 | 893 | 275 | 35.0% | 1.000 | 273 of 889 | 17.34 |
| 1500/10 | 858 | 197 | 38.1% | 0.992 | 193 of 855 | 50.56 |
| 1500/500 | 955 | 195 | 36.5% | 0.998 | 176 of 953 | 7.91 |
| 1500/1500 | 856 | 237 | 33.5% | 0.971 | 255 of 854 | 17.34 |

The table answers a third to a half of the plane at each entry. The rest lies in upset and guard bands (at 20 fC on the n diffusion the upset band reaches from -200 to 230 ps at the centre entry) or in the 1935 of 8430 cells that are refused, each of which stands in `signoff/pending` as a row `setu_full:` with its point and ratio. Over the whole range the reading from the onsets misses at about as many cells as the bilinear one (1935 against 1863 of the points that both answer), though the cells it keeps are within the bound and the bilinear misses reach a ratio of 50.6. Every curve used its charge allowance on one row (7.5 or 15 fC, none on 5 curves), so the intervals of 5 and 10 fC between 5 and 20 fC are where most cells are refused (design review, F9).

The run took 32,550 searches with 339,396 transients in them, 3906 s on seven jobs. Its sweep (1471 s) was answered from the cache of an earlier run that was stopped before its unseen points (design review, F8) and of `make worst-q`, and the 95,750 transients simulated are mostly the direct searches at the unseen points, 2435 s on seven jobs (4.7 core-hours). Section 14 of the plan estimated 2.2 core-hours a charge for the nine entries before refinement, without the unseen points.

The CI sample (`flows/ci_sample.tcl`) sweeps the D pin of extracted dfxtp_1 at the centre constraint entry (0.5 ns clock and data slew, 1.7 fF on Q) at 5 and 10 fC on both diffusions, over t_skew from -10 to 20 ps in 10 ps steps. That window holds the zone 3 boundary t2 (2.4 ps for a falling D) and the onsets of upset at 10 fC (-9.8 ps on the n diffusion and 7.8 ps on the p diffusion). It was -30 to 40 ps until the floors fell to 0.3125 ps and 0.25 fC and every grid cell gained its unseen point, and it was narrowed, as the plan requires before any floor is raised, to keep CI within 50 minutes. Its 10 fC rows inside the window are the points of the worst_q centre sweep over the whole range (section 3.3), which `ed::sweep -seed` takes in, so the two are one sweep, and the sample's own onsets, guard bands and refinement then act on both rows. The sample also reports the interdependent contour of a falling D at 0.5 ns clock and 10 ps data slew, without a hit and under 10 fC on the n diffusion at the t_skew of its worst setup, with setup margins of 0, 10, 20, 50 and 100 ps. At 0.5 ns data slew a data pulse cannot be narrower than its two ramps (0.83 ns), so every hold there passes and the contour has no value.

`signoff/edgestrike_hit.toml` judges the written table. Its bench `unseen` (`flows/unseen.tcl`) reads the table, runs the direct searches at the unseen points of its cells that are not refused, with an empty cache on signoff's own header and netlist, prints one line a point and the figure `worst_ratio`, which the locked spec row holds at most 1. Fewer than 12 points, or a direct search without a value, fails the bench.

### 3.2 Restoring devices and prediction

The struck node is restored by the input stage of the master: the pull-up path `master_pu` (X5 in series with the pass pair X4/X17 of the kit netlist) after a hit on the n diffusion, and the pull-down path `master_pd` (X21 with X17/X4) after one on the p diffusion. `ed::sweep_device` places the devices of a path with their own netlist lines in a DC deck, holds the clocked gates at their levels with the clock low, and sweeps the gate of the data device from vdd/2 to vdd in 0.1 V steps and the node from the rail in 7.5 mV steps. The type named must be the family of the rail-side device. `ed::fit` fits I = k ((Vgs - Vth) Vds - Vds^2 / 2) by least squares over the points with 0 < Vds <= (Vgs - Vth) / 2, repeating the selection until Vth moves by less than 0.1 mV, in at most 10 rounds. A fit that does not settle or keeps fewer than 5 points is an error. On coarser grids the master_pd selection of dfxtp_1 alternates between two sets and never settles (design review, L11).

C_node is measured by charge, with the cell held at its stored level and a source on the node ramping it by 0.2 V over 100 ps and over 200 ps: C = (2 Q_T - Q_2T) / dV removes the conduction current. `ed::predict` integrates C dV/dt = I_hit - I_restore(V) by forward Euler in 2000 steps from the hit to the clock edge, with the linear form of the fit below Vds = Vgs - Vth and the saturated form above it, at Vgs = vdd. The one-node model holds only while the restoring path behaves as one device. Its domain is fixed before any comparison: a point lies inside it while the predicted node voltage stays on its stored side of the trip voltage of the storage inverter, taken once per cell by a DC sweep.

The figures of extracted dfxtp_1 at tt are listed below (run `make signoff-device`, whose bench is `flows/prediction.tcl`).

| Figure | master_pd | master_pu |
|---|---|---|
| k | 1.309e-4 A/V^2 | 3.387e-5 A/V^2 |
| Vth | 0.2207 V | 0.4286 V |
| Fitted over cell current at Vds 0.1 V | 0.895 | 0.979 |
| Fitted over cell current at Vds 0.9 V | 1.327 | 1.139 |

C_node of `a_466_413#` is 4.00 fF by charge and 4.06 fF by the ac susceptance at 1 GHz, and the trip voltage is 0.784 V. Over 19 hits of 5 to 30 fC at t_skew 50, 100 and 150 ps on both diffusions, the prediction lies within 47.7 mV of ngspice at the 16 points inside the domain (`predict.worst_mv`, held by the locked spec row). The three points outside it miss by 295 to 801 mV and are listed as misses of the one-node model. The model held up to node excursions of 0.97 V on the n diffusion and 0.60 V on the p diffusion. These transients hold the data and keep the clock low from the operating point until the clock edge, of 10 ps slew, whose 50% point lies t_skew after the hit starts and where the node voltage is read. Until that edge the master follows the data and its keeper is off, so the clocked start of section 3 leaves them unchanged. Held low through the edge, the node lies lower and the model misses 60 mV at 20 fC and t_skew 50 ps on the n diffusion. The fit checks at 0.1 V for master_pd and at 0.9 V miss the 10% of the check and stand in `signoff/pending` as listed test misses (design review, L12).

### 3.3 worst_q variant

`ed::write_liberty out/lib -variant worst_q=10f` writes the constraint tables of a cell under a hit of one charge. `ed::worst::sweep` sweeps every entry of the constraint grid on both diffusions, for setup and hold of both data edges, over the strike's whole t_skew range of -200 to 400 ps at its 10 ps step, with the onsets and guard bands of section 3.1 and no t_skew refinement. Each entry is the greatest value over both diffusions and every `ok` t_skew outside every upset and guard band, the guard edges included. Where that greatest value lies at a point that is no guard edge, the two intervals beside it are searched for the local maximum down to 1.25 ps, two searches a halving. An entry never falls below the value without a hit at the same slews, because a cycle without a hit must be timed as well, and that value is searched once at each entry with a zero charge. An entry with no `ok` point at the charge, or with an `unbounded` point outside every guard band, leaves the cell out of the written variant.

The grid starts as the kit's 3x3 (10, 500 and 1500 ps on both axes). The direct worst at the midpoint of each kit interval, along each axis at every value of the other, is compared with the straight line between its two entries, and an interval gains a line at its midpoint where any check and data edge misses by more than 5% or 2 ps. The lines are added once, so the grid is at most 5x5, and a new entry where two new lines cross is swept as well. The midpoints that decide the lines are never the points that prove the grid.

The header gives the rule, the t_skew range, G, the slew grid with the kit's axes, the greatest delay push-out of the hit, the method hash, and one line an entry with its value, the greatest value under the hit with its t_skew and diffusion, the value without a hit, and for each diffusion its greatest value with its t_skew and its window of upset, guard and any unbounded bands.

`make worst-q` (`flows/worst_q.tcl`) builds the full measurement variant of extracted dfxtp_1 at 10 fC outside CI and copies it, with its two derate files and its report `samples/worst_q_tt_025C_1v80_worst_q=10f_rcx.txt`, to `samples/`. Every one of these files records the hash of the method that made it (the deck templates and the search, criterion, worst and writer code, listed in `lib/edgestrike/method.tcl`), and `make lib` first runs `make method`, which refuses any of them whose hash differs from the sources, so a method change cannot leave a stale library passing. CI does not rebuild the full variant. The CI sample rebuilds its centre entry (0.5 ns clock and data slew) on all eight curves by the same rule, writes its short report `out/reports/worst_q_centre_tt_025C_1v80_worst_q=10f_rcx.txt`, which signoff's rebuilt check holds to the committed one, and stops unless its entry lines equal those of the committed variant.

The variant is written twice, as the no-hit libraries are. The measurement variant under `build/measure/lib/` is the committed one and holds every cell. The written variant under `out/lib/` is the measurement variant less the cells left out, made by `ed::liberty::select`: a cell whose no-hit delay classes miss the kit (section 5.1), that has an `unbounded` band outside its guard bands, or that misses the worst_q bench at a point listed in `signoff/pending`. Such a cell is named in the header and in a row `edgestrike_worst_q-written:liberty:CELL/tt/present` of `signoff/pending`. Its cell group in the written variant, where it has one, equals that of the measurement variant.

The variant keeps the no-hit delay and transition tables. The late delay under the hit goes into two OpenSTA derate files, written by `make worst-q` for every cell of the measurement variant and copied to `out/lib/` by CI. Each holds one `set_timing_derate -late -cell_delay` factor per cell, the greatest struck delay over table delay at any swept slew pair and any t_skew outside the upset and guard bands, raised by 1e-5 and rounded up to four places. OpenSTA 3.1 picks a cell derate by the input edge of the arc, so both Q edges take the greater of their two factors. A factor holds only for the library it was taken against (design review, T4), so `edgestrike_tt_025C_1v80_worst_q=10f_late.tcl` is declared for the variant and `..._late_kit.tcl` for the kit's own library of the corner, and each stops when the cell it names is not loaded. `flows/hit_timing.tcl` times a path through dfxtp_1 on each library with and without its file.

The figures of the full variant of extracted dfxtp_1 at 10 fC are listed below (run `make worst-q`, report `samples/worst_q_tt_025C_1v80_worst_q=10f_rcx.txt`).

| Figure | Value |
|---|---|
| Slew grid | 5x5, clock and data slews of 10, 255, 500, 1000 and 1500 ps: 14 of the 48 classes at the 12 midpoints missed the straight line (ratios 1.2 to 11.7), in both kit intervals of both axes |
| Entries set by the hit | 100 of 100; no entry falls back to its no-hit value |
| Greatest entry | hold rise at 1500/1500 ps, 1447.58 ps at t_skew -139.443 ps on the n diffusion, -99.37 ps without a hit |
| Onsets | 140, each with a guard band of exactly 5 ps on its clear side, 10 of them cut short by an end of the range; every entry takes its worst at a guard edge |
| Unbounded points | none, with the late end of a failing search moved to 1.95 ns |
| Greatest delay push-out of the hit | 1.615 (hold rise at 1000/255 ps, t_skew -120.811 ps, n diffusion) |
| Derate factor against the variant | 1.6409 (Q fall, struck 765.95 ps over 466.79 ps; Q rise 1.4136) |
| Derate factor against the kit | 1.6982 (Q fall, struck 462.69 ps over 272.47 ps; Q rise 1.4305) |
| Late arrival at Q of the `flows/hit_timing.tcl` path, measurement variant | 0.2945 ns, 0.4832 ns derated |
| Late arrival at Q of the same path, kit library | 0.2787 ns, 0.4733 ns derated |

dfxtp_1 is left out of the written variant, which holds no cell, for its Q rise_transition class (14.6% against 10%) and for the misses of the worst_q bench below.

The worst_q bench (`flows/worst_bench.tcl`, a `[[bench]]` of `signoff/edgestrike_worst_q.toml`) reads the committed measurement variant with the project's Liberty reader and compares each constraint with a fresh direct worst by the variant's own rule (`ed::worst::sweep -slews`, from an empty cache of its own on signoff's header and netlist) at unseen points, one third into both axes of a cell of the final grid. In CI it takes the cell that holds 250/1000 ps, whose unseen point is 91.67/666.67 ps; `make worst-q-bench` takes every one of the 16 cells outside CI. It prints a line a class and the figure `worst_ratio`, the greatest |Liberty - direct| / max(5% of |direct|, 2 ps) over the classes that stand on no row of `signoff/pending`. A class that misses stands on a row `worst_q:dfxtp_1/D/TYPE/EDGE/rcx@CLOCK/DATA` with its ratio, which leaves the cell out of the written variant. The bench fails when the misses at its own points differ from their rows, or when a derated delay lies below the direct struck delay.

The bench at the unseen points is listed below (runs `make signoff-worst-q`, two jobs, and `make worst-q-bench`, six jobs, each from an empty cache of its own). The ratio is |Liberty - direct| over max(5% of |direct|, 2 ps).

| Points | Classes | Within the bound | Misses | Greatest ratio |
|---|---|---|---|---|
| 91.67/666.67 ps (CI) | 4 | 3 (ratios 0.03 to 0.19) | setup rise, 405.19 ps against 373.68 ps direct | 1.686 |
| every cell of the 5x5 grid (16 points) | 64 | 48 (median ratio 0.22) | 16, twelve with the table above the direct worst | 7.779 (hold rise at 1166.67/91.67 ps) |

The four misses with the table below the direct worst are setup fall at a clock slew of 666.67 ps, by up to 260 ps (1155.73 against 1415.67 ps at a data slew of 1166.67 ps). The onset of that class on the n diffusion moves from -9.8 ps at a 500 ps clock slew to -126.3 ps at 1000 ps, and the worst next to it does not follow a straight line between the two, which the one line allowed in each kit interval cannot mend (design review, W3). At the same clock slew the struck Q fall delay exceeds both derated delays at every data slew, by up to 22.2% (design review, W7). Every miss stands in `signoff/pending` by its point with its ratio, as `worst_q:dfxtp_1/D/...` for a constraint and `worst_q:dfxtp_1/Q/...` for a derated delay, and no bound, grid or entry was changed. CI judges the rows of its own point; the run outside CI judges the others.

`flows/onset_probe.tcl` bisects an onset of the centre entry to 0.01 ps with settled transients and searches the class at set distances from it, outside CI. Setup fall on the n diffusion is 919.4 ps 5 ps from the onset, 1054.9 ps at 1 ps, 1150.4 ps at 0.3 ps, 1262.9 ps at 0.1 ps and 1416.3 ps at 0.02 ps, and the search cannot bracket at the onset itself (run `flows/onset_probe.tcl` with its default cases, 18 searches). This rise is why the t_skew within G of an onset carries no value (design review, W5).

### 3.4 Sizing study

`make resize` runs `flows/resize.tcl`, the study of Analysis and Optimization of Sequential Circuit Elements to Combat Single-Event Timing Upsets (section IV.B, Table 2) repeated on extracted dfxtp_1 at the centre constraint entry (0.5 ns clock and data slew, 1.7 fF on Q). Each sizing is an `ed::resize` copy of the extracted netlist, whose parasitic capacitances are kept as extracted. The reference and each copy are swept by `ed::worst::sweep` at 5 and 10 fC over the whole t_skew range of -200 to 400 ps, with the onsets and guard bands of the worst_q variant, and the worst setup and hold are taken on the diffusion that the sized path restores (n for M1 and M2, p for M3 and M4), outside every upset and guard band, with their t_skew, onsets and vulnerability window. The no-hit setup, hold and clock-to-Q delay, the gate area (the sum of W times L) and the supply energy of one clock cycle with D toggling are given too, each before and after, with the change in percent. The report is copied to `samples/resize_dfxtp_1_tt_025C_1v80_rcx.txt`, and the picture of worst setup against charge for each sizing is `out/pictures/resize_dfxtp_1_tt_025C_1v80_rcx.png`.

The changes against the reference are listed below (run `make resize JOBS=6`, committed report). The worst setup is the greater of both data edges.

| Sizing | Diffusion | Worst setup, 5 fC | Worst setup, 10 fC | Gate area | Energy of a cycle |
|---|---|---|---|---|---|
| M1 1.32 | n | -17.6% | -39.1% | +1.1% | +0.2% |
| M1 1.16, M2 1.16 | n | -14.2% | -40.6% | +1.1% | +0.5% |
| M2 1.32 | n | -6.9% | -36.4% | +1.1% | +0.9% |
| M4 1.32 | p | +4.0% | -6.2% | +1.1% | +0.2% |
| M4 1.16, M3 1.16 | p | +4.0% | -0.3% | +1.0% | +0.6% |
| M3 1.32 | p | refused: W 0.4752 um of X20 is above wmax 0.42 um of special_nfet_01v8 at L 0.15 um | | | |

At 5 fC the order on the n diffusion is that of the source study: M1 alone helps most (-17.6%, the source study's -15%) and M1 with M2 a little less. Three results differ from it and are reported as measured. M2 alone is not without effect: it cuts the worst setup at 5 fC by 6.9%. At 10 fC every n sizing cuts the worst setup by 36 to 41%, because the reference's worst there is setup fall 919.43 ps at its guard edge, 5 ps from the onset at -9.78 ps, and each sizing moves that onset to about -128 ps, where the value 5 ps from it is 546 to 585 ps; the 10 fC column measures where the onset lies as much as how fast the node is restored. On the p diffusion the worst setup over both edges at 5 fC grows by 4.0%, because the setup fall that sets it grows with the sized pull-up while setup rise shrinks by 17.1% (M4 1.32). The area grows by about 1.1% against 6% in the source study, because the sized devices are 0.42 um wide in a cell of 1.87 um2 of gate area, and the supply energy of a cycle by 0.2 to 0.9% against about 3%. The no-hit setup fall shortens by 19.9% with M1 1.32 and the no-hit setup rise by 22.6% with M4 1.32, with the hold of the same data edges growing by 26.5% and 31.1% of their size.

## 4. Outputs

Generated files are placed under `out/` and `build/`, which git ignores. The locations are listed below.

| Path | Contents |
|---|---|
| `out/lib/` | written Liberty libraries, named from the kit state (`edgestrike_tt_025C_1v80_nohit.lib`, `..._nohit_rcx.lib`, `..._worst_q=10f_rcx.lib`), holding only cells whose classes all pass, and the two late derate files of the worst_q variant (`..._worst_q=10f_late.tcl`, `..._late_kit.tcl`) |
| `out/reports/` | one class report (`classes_tt_025C_1v80_nohit.txt`, `..._nohit_rcx.txt`, `..._worst_q=10f_rcx.txt`) a library, the contour report of each netlist after `make nohit` (`dfxtp_1_tt_025C_1v80_nohit.txt`, `..._nohit_rcx.txt`), the hit study report, the SETU report, the report of the worst_q centre entry, the path report of `flows/hit_timing.tcl`, the bench report, the report of the full worst_q variant (`make worst-q`) and the report of the sizing study (`resize_dfxtp_1_tt_025C_1v80_rcx.txt`, `make resize`) |
| `out/setu/` | the SETU tables of the CI sample, one CSV a cell and netlist |
| `out/setu_full/` | the full SETU table of `make setu-full`, with its report and pending rows under `out/reports/` (`setu_full_dfxtp_1_tt_025C_1v80_rcx.txt` and `.rows`) and one picture a curve of the centre entry under `out/pictures/` |
| `out/pictures/` | setup and hold against t_skew of the SETU tables, one curve per charge, zones shaded, and the worst setup against charge of each sizing of the study (`make resize`) |
| `build/measure/lib/` | the unfiltered measurement libraries, with every cell and class, under the same names (the no-hit ones copied from `samples/measure/` by `make lib`) |
| `build/measure/` | `edgestrike.rows`, `edgestrike_rcx.rows`, `edgestrike_worst_q.rows` and `setu.rows`, the pending rows of the cells and the SETU rows left out |
| `build/signoff/` | signoff's folders, among them `edgestrike-measure/models/reference.tt.csv` of the measurement run |
| `out/netlists/` | resized netlist copies written by `ed::resize` |
| `build/extract/` | the project's Magic extraction of each cell |
| `build/` | per-cell netlists, run folders, the measure cache and test scratch folders |
| `samples/` | committed copies of the written libraries, the class reports, the hit study report, the SETU report and the report of the worst_q centre entry, made by `make samples`; the no-hit measurement libraries under `samples/measure/`, made by `make nohit`; the worst_q measurement variant under `samples/measure/`, its derate files and its report, made by `make worst-q`; and the report of the sizing study, made by `make resize` |

Every Liberty header names the run that made it, the netlist kind, the criterion and the borrowed tau. signoff's rebuilt check holds each file that `make samples` copies equal to the file just built, so a sample is refreshed with `make samples` whenever the library changes. The no-hit measurement libraries, the files of `make worst-q` and the report of the sizing study are made outside CI. The no-hit libraries and the worst_q files record the hash of the method that made them, which `make lib` checks before it simulates, and are refreshed with `make nohit` or `make worst-q`. The no-hit hash covers the deck templates and the search, contour, refinement, pulse width, energy, capacitance, history, interpolation and writer code and `flows/nohit.tcl`, so an edit of any of them refuses the committed libraries until `make nohit` has run again.

## 5. Verification

`make test` runs every tcltest file under `tests/`. No test is skipped, and a file that crashes or prints no totals counts as a failure. The set-up and the commands are held by tests of their own. `tests/tools.test` runs `make tools` with a PATH of links to every program but gnuplot, with one lacking Magic, Yosys, OpenSTA and signoff, with an ngspice that reports 44.2, a tclsh that reports 8.5 and an empty `PDK_ROOT`, and expects each named. `tests/session.test` types commands in a plain tclsh and at the prompt of `bin/edgestrike` with `PDK_ROOT` and `TCLLIBPATH` unset. `tests/messages.test` holds every `run X first` message, and every `ed::` name in a message, to a command or make target that exists. `tests/units.test` holds each range to values at and just past both of its ends and to garbled and missing input. `tests/commands.test` types the command list of the specification on dfxtp_1, with a contour of the first two slews and loads of the kit's axes and no refinement so that the cache of a `make nohit` on the same machine answers most of it, and expects it to stop only at the row `scope:cmd:contour_hit` of section 2. `tests/resize.test` reads each resized netlist back against the factor and the original, line by line, on the kit netlist and on the extraction, and resizes just inside and just past both W limits of each model, and simulates the M1 1.32 row of the committed study report again (resize-5): the worst setup at 10 fC on the n diffusion, before and after, from an empty cache of its own on a netlist whose X5 line the test edits itself, is held to the report within 5% or 2 ps, and so is the change. `tests/study.test` holds the gate area to a hand sum, the growth of the cycle energy with the load to C Vdd^2/2, and the worst on one diffusion to synthetic curves. In CI, the hit sample resizes M1 by 1.32 and searches the struck setup at the worst t_skew of 10 fC on the n diffusion on the original and on the copy, and the SETU report ends with both values. The report of the sizing study itself is made outside CI, so signoff's rebuilt check does not hold it. `tests/progress.test` and `tests/run.test` hold the progress lines, the task groups and the choice of the worker that a full pool closes. A failing test is reported without failing the run only when `signoff/pending` lists it as `tests:NAME`. Among the tests, the pulse integral and the strike polarity in ngspice check the hit, `tests/struck.test` runs setup searches under a hit (a zero charge against the no-hit search, an upset point, a pushed-out point simulated again with the pulse written as a source line), `tests/secondsim.test` simulates one setup and one hold entry per data edge, and the high and low pulse widths at a 10 ps clock slew, of each committed measurement sample again at the written value and 1 ps short of it, two leakage states and the clock edge energies against decks of its own within 1% and 2%, and the energy of Q at its largest load against C V^2. `tests/mapping.test` maps a 4-bit counter with an enable with Yosys onto every measurement library and every written library that holds a cell, `tests/sta.test` checks that `sta/link.tcl` stops a design that uses a cell no library read defines, and `tests/classes.test` holds the class medians to hand calculations. `tests/sweep.test` and `tests/lut.test` hold the sweep's rules and the table to synthetic cases and simulate the onset, the push-out and the zone boundaries again, `tests/interdependent.test` the contour, `tests/history.test` the clocked start against a history of two cycles inside every transient, `tests/worst.test` the worst value of an entry over t_skew and diffusion, its no-hit floor, the tables and header of the worst_q variant and the equality of its two cell groups (its planted fault, the least in place of the greatest, is a `[[fault]]` of `signoff/edgestrike_hit.toml`), `tests/guard.test` the onsets, guard bands, local maximum, slew lines and bench points to synthetic curves with stubbed searches (a guard on the wrong side of an onset, a G doubled and a band that runs into an end of the range among them), `tests/worstq.test` the onset, the guard edge and the worst t_skew of the committed centre setup of a falling D simulated again at and next to them, and the hold of a rising D at 10/1500 ps and t_skew 110 ps against a search over the wide bracket, `tests/method.test` the two method hashes and the refusal of a committed file after a deck template or the refinement is edited in a copy, `tests/contour.test` the refinement with judged midpoints against the same refinement with searched ones on a synthetic surface, and the band of 5% or 2 ps at and just past its ends, `tests/constraint.test` the constraint_unseen bench on a case library whose corners all differ (the unseen points off the grid in both axes and in the last interval against hand values, the ratio just inside and past both bounds, the worst in both orders, and a library lacking a check, a table, the clock as related pin, its template order, its time unit or a value, which must fail) and, on the kit's netlist, the bench's narrowed search and the judged midpoints of all four setup and hold tables against full-bracket searches at one unseen point, `tests/select.test` the written variant cut from the measurement variant, `tests/bench.test` the worst_q bench on a case library and synthetic classes, `tests/derate.test` the derate factors to hand calculations and their files in OpenSTA, and `tests/device.test` and `tests/predict.test` the fits, C_node and the Euler model to hand calculations and second simulations.

### 5.1 Arc classes

A class is one table of one timing group of a cell: the related and the constrained or output pin, the `timing_type` and the table (for example D `hold_rising` `fall_constraint`, or Q `rising_edge` `cell_fall`). The measurement run of `make lib` writes every class into the unfiltered library under `build/measure/lib/`, runs `signoff run CONFIG -D libset=measure -D libdir=build/measure/lib --only reference` on it, and reads the relative error of every entry against the kit from signoff's `models/reference.tt.csv`. A class misses when its median is over `reference_plain_pct` or `reference_extracted_pct` of the locked limits file (25% plain, 10% extracted). A cell with any class that misses is left out of the written library whole, because a flip-flop written without one of its checks lets STA pass failing data. Its header names the cell, and `signoff/pending` holds the row `edgestrike-written:liberty:CELL/tt/present` (or `edgestrike_rcx-written:...`) with the median of every class. A class that the library holds and the CSV lacks, or a CSV line that does not parse, stops the run. The class report gives each class its median relative and absolute error, a histogram and the split of own minus kit into a mean, a part that follows the clock slew and one that follows the data slew or load.

The class medians of dfxtp_1 at tt are listed below (run `make lib`, reports `samples/classes_tt_025C_1v80_nohit.txt` and `..._rcx.txt`).

| Class (related pin CLK) | Plain netlist | Extracted netlist |
|---|---|---|
| D `setup_rising` `rise_constraint` | 37.1% | 26.0% |
| D `setup_rising` `fall_constraint` | 16.7% | 12.4% |
| D `hold_rising` `rise_constraint` | 48.0% | 20.9% |
| D `hold_rising` `fall_constraint` | 17.1% | 8.8% |
| CLK `min_pulse_width` `rise_constraint` | 41.6% | 19.0% |
| CLK `min_pulse_width` `fall_constraint` | 39.4% | 16.3% |
| Q `rising_edge` `cell_rise` | 28.5% | 3.2% |
| Q `rising_edge` `cell_fall` | 37.8% | 3.8% |
| Q `rising_edge` `rise_transition` | 13.6% | 14.6% |
| Q `rising_edge` `fall_transition` | 14.9% | 4.3% |
| Bound | 25% | 10% |

dfxtp_1 is therefore left out of both written libraries, which hold no cell. The reasons are given in `doc/design_review.rst`, section 3 (L1 and L2). signoff reads the kit's table at each entry of the library by interpolation, so the medians move with the grid. On the lines of one refinement round (10, 255, 500 and 1500 ps) the extracted pulse width classes lay at 1.4% and 6.5%. The refined lines add entries between 40.6 and 193.8 ps, where the kit's own line runs straight from its 10 ps entry to its 500 ps entry. There the kit lies up to 63% above the project's entries (at 101.9 ps, 293.3 ps against 179.8 ps for the high pulse), which the constraint_unseen bench holds within 5% or 2 ps of direct searches. At the kit's three entries the extracted widths lie 2.8% (high pulse) and 13% (low pulse) from the kit's.

### 5.2 Sign-off

`make signoff` runs `flows/signoff.tcl` on each configuration. It first compares the rows of left-out cells, and of SETU rows left out, that `make lib` produced with those committed in `signoff/pending` and fails when they differ, so a part that comes within its bounds is written again at once. A written library that holds a cell is signed off whole with `signoff run CONFIG`, with its locked constraint goal. A written library that holds no cell cannot be signed off, so the flow prints that its configuration was not run and names the pending rows, and runs the measurement run instead with `--only lock,liberty,arcs,logic,reference,spec,rebuilt,faults`, which fails CI when any of those checks fails. The `spec` check runs the project's own benches of the configuration, among them the worst_q bench of section 3.3 and the constraint_unseen bench of the two no-hit configurations. That bench (`flows/constraint_unseen.tcl`) reads the setup, hold and pulse width tables of the library that signoff judges and searches each table afresh, from an empty cache on signoff's header and netlist, a third into both axes of every grid cell and a third into every interval of the pulse width line, where the refinement never simulated. A setup or hold search starts from a bracket of four times the bound either side of the table's value and widens to the full bracket where that does not bracket. It prints `worst_ratio`, the greatest |table - direct| over the larger of 5% of the direct value and 2 ps, which the locked row `constraint_unseen_points` holds to at most 1. The measurement run carries the name `edgestrike-measure` (or `edgestrike_rcx-measure`, `edgestrike_worst_q-measure`), so the rows of the written library do not apply to it. A cell, arc or corner that misses an accuracy bound is left out of the written library and listed by name as above, and the accuracy check itself never stands on the pending list.

The results of the measurement runs after `make lib` on dfxtp_1 at tt are listed below (run `make signoff-plain` and `make signoff-rcx`, 255 s each on two cores, of which 199 s for the constraint_unseen bench). On the libraries of one refinement round the same bench gave 9.76 (plain) and 8.40 (extracted, CLK `min_pulse_width` `rise_constraint` at 91.67 ps).

| Figure | Plain netlist | Extracted netlist | Bound |
|---|---|---|---|
| Median error of delays and transitions against the kit | 24.5% | 5.4% | 25% plain, 10% extracted |
| Arcs against fresh ngspice (delays and transitions on and off the grid; setup, hold, pulse width, leakage and energy roughly) | 22 of 22 pass | 22 of 22 pass | 5% or 2 ps on delays and transitions |
| Constraint median against the kit, setup, hold and pulse width (noted by the reference check, not judged) | 31% | 16% | goal of the written library: 25% plain, 10% extracted |
| Setup, hold and pulse width against direct searches at unseen points (constraint_unseen bench) | 0.875 worst ratio over 226 points (hold fall at 336.67/30.42 ps) | 0.781 worst ratio over 262 points (hold rise at 833.33/666.67 ps) | 1.0 |

The measurement run of the worst_q variant passes `lock`, `liberty`, `reference`, `logic`, `rebuilt`, `arcs` (22 of 22, setup and hold checked only for being long enough) and `spec`, whose bench gives a worst ratio of 0.191 over the classes that stand on no row, with setup rise at its CI point on the row of its miss (section 3.3, run `make signoff-worst-q`, 374 s for the bench on two jobs).

CI runs `bash .ci/run` from the root of the clone on two cores. The job installs `tcl`, `tcllib`, `tcllib-critcl`, `make`, `patch` and `gnuplot-nox` with apt, stops when ngspice 45 is missing, and prints `signoff/pending`. It then runs `make lib JOBS=2`, `make test JOBS=2`, `make signoff-plain JOBS=2`, `make signoff-rcx JOBS=2`, `make signoff-hit JOBS=2`, `make signoff-worst-q JOBS=2` and `make signoff-device JOBS=2`, prints the elapsed seconds of each step, and fails when any step fails. In a fresh clone with an empty HOME on two cores (run `taskset -c 0,1 bash .ci/run` with the kit's `shared/` folder beside the clone) the job took 1386 s at ed88cdd, before the worst_q variant: 895 s for `make lib`, 276 s for `make test` (799 passed, four listed misses), and 107 s, 7 s, 37 s and 62 s for the four sign-off steps. At 0622c24, with the worst_q variant by the guard-band rule, its bench and the sizing study's CI check, it passed in 2115 s, while other simulations ran on the other cores for its first 15 minutes: 1155 s for `make lib`, of which 863 s for the CI hit sample with the worst_q centre entry (368 s) and the variant's classes, derate files and path report, 373 s for `make test` (974 passed, four listed misses), and 106 s, 7 s, 42 s, 367 s and 62 s for the five sign-off steps. The centre entry and the bench add 12.3 minutes on two cores against the 15 allowed, and the whole job stays under 50 minutes. At 23cc810, with the floors of 0.3125 ps and 0.25 fC, every grid cell of the hit sample judged at its unseen point in the sample and again in signoff's bench, and the sample's window narrowed to -10 to 20 ps, it passed in 2769 s while `make setu-full` ran on the other six cores: 1415 s for `make lib`, of which 1087 s for the CI hit sample with the worst_q centre entry (414 s), 503 s for `make test` (1040 passed, four listed misses), and 142 s, 7 s, 172 s, 452 s and 75 s for the five sign-off steps. signoff's bench judged 144 unseen points of the sample with `worst_ratio` 0.979. At a055b61, with the no-hit measurement libraries taken from `make nohit` and the constraint_unseen benches, it passed in 3849 s with nothing else running on the machine: 1785 s for `make lib`, of which 1699 s for the CI hit sample, 592 s for `make test` (1089 passed, four listed misses), and 316 s, 228 s, 214 s, 619 s and 91 s for the five sign-off steps. That is more than the 60 minutes allowed. A clean clone of the unchanged 1dbcf3e, run next on the same two cores, passed in 4045 s: 2403 s for `make lib` (193 s and 235 s for the two no-hit runs and 1930 s for the same hit sample), 571 s for `make test`, and 153 s, 9 s, 206 s, 616 s and 83 s for the five sign-off steps. The machine was therefore slower that day than at 23cc810, and the hit sample, which the change does not touch, varied by 14% between the two runs. Against that run the change takes 618 s off `make lib` and adds 382 s to the two no-hit sign-off steps, most of it the constraint_unseen benches, and the job is 196 s shorter.

## 6. Speed

A model load takes about 3.5 s and a transient about 0.1 s on this machine. Setup and hold searches cost 16 transients each with the full bracket and 12 with a bracket narrowed to plus or minus 40 ps. A pulse width search costs 2 when the floor already passes (the reference and the floor) and 15 otherwise (the reference, the two ends and 12 halvings). The no-hit transients count 28 more for the input edge energies and 60 history runs, and the eight leakage states are eight decks of one operating point each. A state load (`alterparam` and `reset`) re-reads the netlist and counts in the seconds per transient below.

Every part of `ed::contour` (leakage, delay, setup, hold, pulse width, capacitance and input edge energy) is issued at once, and each pulse width search and each held state of an input energy is a task of its own. A full pool closes an idle worker of a deck that no task wants, or that holds more workers than tasks, for a deck that more tasks want than workers hold, and a deck without a worker may take one from a deck that holds three or more. At 9dec3c4 the eight leakage decks filled a pool of six, and a full pool then gave a deck a worker only when it had none, so four workers stayed idle after the leakage, and the no-hit tables of plain dfxtp_1 took 140.6 s with two jobs and 112.2 s with six.

The no-hit tables of plain dfxtp_1 from an empty cache of their own at two and six jobs are listed below (run `bin/edgestrike flows/bench.tcl -jobs '2 6' -extracted 0 -sample 0` on six cores with two more running other simulations, report `out/reports/bench.txt`). Busy workers are those loading a deck or running a point, averaged over the wall time.

| Jobs | Wall time | Transients | Model loads | Mean busy workers |
|---|---|---|---|---|
| 2 | 129.3 s | 2128 | 20 | 1.86 |
| 6 | 60.4 s | 2128 | 38 | 5.73 |

The ratio of the two wall times is 2.14, where the ideal is 3 and 2.4 was aimed for. Both pools stay busy to the end, and the six-job run spends its extra time loading decks: every deck is loaded on more workers (38 loads against 20), at about 3.5 s each.

The run cost of the no-hit tables of dfxtp_1 and of the CI hit sample, each from an empty cache of its own with two ngspice jobs, is listed below before and after the clocked start. Both were run at the same time on the same machine (`bin/edgestrike flows/bench.tcl -jobs 2` at 9dec3c4 on two cores, and `make bench` at 3866686 on six, whose two-job rows are quoted), with other simulations running beside them.

| Run | Searches | Transients per search | Transients | Model loads | History runs | State loads | Seconds per transient | Wall time |
|---|---|---|---|---|---|---|---|---|
| no-hit tables, plain, 9dec3c4 | 120 | 2 to 16 | 2068 | 10 | | | | 114 s |
| no-hit tables, plain, clocked start | 120 | 2 to 16 | 2128 | 20 | 60 | 72 | 0.083 | 141 s |
| no-hit tables, extracted, 9dec3c4 | 120 | 2 to 16 | 2068 | 10 | | | | 120 s |
| no-hit tables, extracted, clocked start | 120 | 2 to 16 | 2128 | 20 | 60 | 74 | 0.079 | 130 s |
| CI hit sample, extracted, 9dec3c4 | 859 | 11.5 on average | 7889 | 13 | | | | 661 s |
| CI hit sample, extracted, clocked start | 888 | 11.4 on average | 8176 | 26 | 9 | 67 | 0.132 | 653 s |

The bench at 9dec3c4 does not report the seconds per transient. From the operating point with the present pool (`bin/edgestrike flows/bench.tcl -jobs 2 -start op -sample 0` at 3866686, on two cores beside fewer other runs) the plain and extracted tables took 101 s and 113 s at 0.071 s and 0.080 s a transient, with 14 model loads each, so the clocked start costs its history runs, state loads and model loads and leaves the transients about as fast. Section 14 of the plan rested on 0.17 s a transient, 12 to 16 transients (2 to 3 s) a search and 171 s a netlist for the no-hit tables, and those figures are now 0.08 to 0.13 s, the same counts (1.0 to 2.1 s a search) and 130 to 141 s.

The hit sample holds 8 curves of 2 charges over 4 t_skew values at first. Onsets, guard edges, refinement and the rows that charge refinement adds, with the direct searches at the unseen points, the interdependent contours and the worst_q centre entry whose 10 fC points it takes in, bring it to 1134 searches and 13,448 transients, 1087 s on two jobs from an empty cache (`.ci/run` at 23cc810, above). Over -30 to 40 ps and with rows dropped instead of cells refused it took 1070 searches and 863 s (`.ci/run` at 0622c24). Section 14 of the plan estimated about 12,200 transients and 870 s for the centre entry and the bench together on two cores; they took 368 s and 367 s.

The full worst_q variant (`make worst-q JOBS=7`) swept 25 slew pairs, 200 curves over 61 t_skews each, with its onsets, guard edges and no-hit searches. Its first run took 13,130 searches and 144,457 transients, of which 123,746 were simulated and 20,711 answered by the cache of the no-hit tables of `make lib` and of an earlier run of the centre entry, with 28 model loads, in 2982 s on seven jobs. The searches of the sweeps alone hold 129,455 transients (10.0 a search), 5,178 an entry against the plan's estimate of about 6,100. The committed files come from reruns after a change to the marking of guard bands at the ends of the range and later code changes, which the cache answered whole (1014 s on two jobs at the last, the report's cost line). The centre entry alone took 514 searches and 5,508 transients, 242 s on four jobs from an empty cache. The bench at one unseen point took 526 searches and 5,789 transients (10.0 a search) in 158 s on seven jobs, and at all 16 points 8,297 searches and 90,594 transients in 2184 s on six jobs, each from an empty cache of its own.

The sizing study of section 3.4 took 6191 searches with 68691 transients in them (11.1 a search), and 74864 transients in all with the no-hit references, cycle energies and history runs, of which 63106 were simulated and 11758 answered by the cache, in 2069 s on six jobs (run `make resize JOBS=6`, beside other simulations on the two cores left). Six netlists are swept at 5 and 10 fC over the whole range on both diffusions: the reference and each of the five copies.
