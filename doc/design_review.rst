.. ---------------------------------------------------------------------------
.. design_review.rst  review findings, rules adopted and their coverage
.. ---------------------------------------------------------------------------

========================
edgestrike design review
========================

edgestrike finds setup and hold of the sky130_fd_sc_hd sequential cells by
bisection on clock-to-q pushout, with and without a particle hit on the master
storage node, and writes Liberty from its own ngspice 45 runs. The plan was
reviewed three times. This document keeps each finding with the rule adopted for it
and the test that covers it in this release. A part that is not built yet is
named by its row in ``signoff/pending``, which CI prints.

1. First review
===============

The first review hunted three classes of failure (ordinary operation, limits
and mode changes, budgets) with the kit's netlists and ngspice 45 at tt. Its
fourteen findings are listed in the table below.

.. list-table:: Findings of the first review
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Plain dfxtp_1, 10 fC on the p diffusion, t_skew 75 ps. Both bracket
       ends fail (244 ps against a 193 ps limit), yet the worst_q reduction
       took about 150 ps from the other points.
     - high
     - The reference is the settled delay under the same hit, and the hit's
       own delay pushout is recorded per point. An arc with any unbounded
       t_skew leaves the worst_q variant and is listed.
     - The struck reference and the delay push-out of every point, and the
       ``unbounded`` status without a value, are built (``ed::sweep``,
       ``tests/sweep.test`` sweep-6.3). The worst_q reduction leaves out
       upset and guard points and lists every unbounded one, and such a
       cell leaves the written variant (``ed::worst::entry``,
       ``tests/worst.test`` worst-5, 6 and 10). In the CI sample at 10 fC
       the hold of a rising D is unbounded on the n diffusion at 0.5/1.5
       and 1.5/1.5 ns clock/data slew, and the row of
       ``edgestrike_worst_q-written`` in ``signoff/pending`` says so.
   * - R2
     - signoff simulates worst_q setup and hold without a hit. A 120 ps hit
       setup tried at 84 ps shows 0.7% pushout, so the item fails on every
       landing.
     - high
     - The worst_q configuration marks setup and hold as differing, with the
       hit as reason. The constraint-median goal binds no-hit configurations
       only, and the unseen-point bench proves the hit tables.
     - ``signoff/edgestrike_worst_q.toml`` sets ``differs`` for setup and
       hold, and its worst_q bench (``flows/worst_bench.tcl``) compares the
       variant with direct worst-case searches under the hit
       (``make signoff-worst-q``). The unseen bench of
       ``signoff/edgestrike_hit.toml`` proves the SETU table.
   * - R3
     - With 10 fC on the n diffusion the one-node model of master_pu is
       177 mV off at t_skew 150 ps, where X17 conducts across X4. The fit
       check at Vds 0.1 V agrees within 2% and flags nothing.
     - high
     - The fit is also checked at the deepest excursion that predict
       reaches. Every point outside 60 mV is listed, and the report states
       the excursion up to which the model held.
     - ``tests/device.test`` checks both fits at 0.1, 0.4, 0.6 and 0.9 V
       (device-4.5 misses at 0.9 V and is listed in ``signoff/pending``).
       The predict bench of ``signoff/edgestrike_device.toml`` (``make
       signoff-device``) lists every point outside the domain with its error
       and states the excursion up to which the model held (L12).
   * - R4
     - ``-node auto`` looked only for an input transmission gate, so it
       stopped on dlxtn_1 and dlclkp_2, whose input stage is a clocked
       inverter.
     - medium
     - The storage node is the net driven by the clocked input stage of
       either kind and held by the clocked keeper, whatever the order of
       drain and source.
     - ``tests/cell.test`` on dfxtp_1. The other five cells are not built
       yet (``scope:cell:dfstp_4``, ``scope:cell:sdfxtp_1``,
       ``scope:cell:edfxtp_1``, ``scope:cell:dlxtn_1``,
       ``scope:cell:dlclkp_2``).
   * - R5
     - special_nfet_01v8 has bins only up to L 0.18 um and W 0.42 um, so a
       doubled L or a 1.32 scale of X17 stops ngspice. The type check also
       rejected ``ed::sweep_device nfet_01v8 ... -inst master_pd``.
     - medium
     - The length fault is planted on X21, resize refuses out-of-bin sizes
       by name, and the type names the family of the first device of the
       path.
     - ``tests/cell.test`` resolves master_pd to X21, X17 and X4 by their
       terminals, and ``tests/device.test`` checks the family of the first
       device, with special_nfet_01v8 accepted for nfet_01v8. The length
       fault doubles X21 where the netlist is read and is caught by the
       kept fit (device-5.1, fault ``pulldown_length`` of
       ``signoff/edgestrike_device.toml``). ``ed::resize`` refuses a W or
       L outside every bin of the device's model, read from the kit's
       model cards, with the device, model and limit named, so M3 by 1.32
       (W 0.4752 um against 0.42 um) is refused (``tests/resize.test``,
       just inside and just past both limits of each model).
   * - R6
     - 10 fC on the n diffusion of plain dfxtp_1 upsets from -200 to 175 ps
       and is unbounded at 200 ps, but the onset was reported at -200 ps,
       the start of the sweep.
     - high
     - Upset and unbounded bands are bisected in t_skew to 0.5 ps, and the
       onset is the boundary on the side that does not upset. Interpolation
       refuses a grid cell with a corner that has no value.
     - ``tests/interp.test`` and ``tests/lut.test`` for the refused grid
       cell. Band edges are bisected to 0.5 ps and the onset is the end that
       does not upset (``ed::sweep``); ``tests/sweep.test`` (sweep-6.2)
       simulates the onset again, and 1 ps past it, on plain dfxtp_1.
   * - R7
     - Magic renumbers devices (the D-input nfet is X21 in the kit netlist and
       X22 in the extraction), so roles by instance number would fit and
       resize the wrong devices.
     - high
     - Roles name devices by gate net, diffusion nets and model family,
       resolved on each netlist with a trailing ``#`` ignored. Different
       device counts on the two netlists are an error.
     - ``tests/cell.test`` (roles by terminals, trailing ``#``, auto node on
       a renamed netlist, device counts against the plain netlist) and
       ``tests/extract.test`` (master_pd and M4 resolve to X22 on the
       project's extraction and X21 on the kit netlist).
   * - R8
     - dlxtn_1 has no output transition at GATE_N rising, so its clock-to-q
       reference is missing or negative and setup came out near 2.2 ns. The
       disabled dlclkp_2 has no GCLK edge at all.
     - high
     - Each cell class has its own criterion. A missing or non-positive
       reference is an error.
     - ``tests/search.test`` for the reference error. The latch and clock
       gate classes are not built yet (``scope:cell:dlxtn_1``,
       ``scope:cell:dlclkp_2``).
   * - R9
     - ``-corner ss -temp 25 -vdd auto`` matches no shipped header and
       ``-temp -40`` matches several. A first match would take 1.28 V
       silently, and a fixed output name would overwrite another corner.
     - medium
     - Headers are chosen by corner, temperature and supply without
       ccsnoise files. ``auto`` needs exactly one match, otherwise the error
       lists the supplies, and output names come from the kit state.
     - ``tests/kit.test`` (header choice, ss at 25 C with none, ss at -40 C
       with six, section 3).
   * - R10
     - Catching the struck-node fault with the unseen-point bench re-runs 256
       hit searches on one core (35.8 min), which brings CI to 62.6 min on
       two cores.
     - high
     - The struck-node and worst-reduction faults are command entries that
       run short own tests, and the budget gains a fault-stage row.
     - The struck-node fault is two command entries of
       ``signoff/edgestrike.toml``: ``tests/cell.test`` (cell-8.1, the
       structural rule on the plain netlist and the extraction) and
       ``tests/struck.test`` (struck-6, a 20 fC n hit 300 ps before the edge
       upsets on the node of the structural rule and not on the output
       buffer input ``a_1059_315#``), 1 s and 22 s. The worst-reduction
       fault is a command entry of ``signoff/edgestrike_hit.toml``:
       ``tests/worst.test`` (worst-1, the greatest of unequal values in
       either order), under a second.
   * - R11
     - The pulse reaches 41% of its peak 3 ps after it starts, so a straight
       line over 10 ps t_skew steps errs by up to 12.6% of the peak setup
       shift.
     - high
     - The t_skew grid gains midpoints where a direct search misses the
       interpolated value, down to 1.25 ps. Unseen points sit at one third
       of intervals.
     - ``ed::sweep::refine_tskew`` and the unseen bench of
       ``signoff/edgestrike_hit.toml`` (``make signoff-hit``), whose points
       lie a third into intervals of the written table. In the CI sample of
       extracted dfxtp_1 the t_skew rule split 2 intervals.
   * - R12
     - Setup rises steeply next to the upset onset, so a worst taken over
       10 ps grid points there is optimistic by more than 5%.
     - high
     - The onset is bisected to 0.5 ps, the refined points take part in the
       worst value, and the header states the guard band.
     - The onset and the guard band are built (``ed::sweep``,
       ``tests/sweep.test``). The worst value of the variant is taken over
       the refined points, and its header lists the t_skew of each worst
       value, the window and the upset and guard bands
       (``ed::worst::tables``, ``tests/worst.test`` worst-9 and 11). A
       second simulation reproduces the worst t_skew of the centre setup
       rise and finds the cell upset half a step before it
       (``tests/worstq.test`` worstq-1).
   * - R13
     - Saving every vector costs 2.6 MB a transient, 12 GB in CI against a
       3 GB limit, and a fully swept 3x3 worst_q grid costs 553 core-hours.
     - medium
     - Decks save only the nets they measure, zones come from ``meas``, run
       folders are deleted once cached, and only the centre constraint entry
       is swept over the full t_skew range.
     - ``tests/deck.test`` for the ``.save`` of measured nets. Zones come from
       ``meas`` on the data node and the clocked gates of the input stage
       (``ed::sweep::zone``, ``tests/sweep.test`` sweep-6.4). The eight
       outer entries of the worst_q variant are swept in windows of plus or
       minus 30 ps around each centre curve's worst t_skew and onset,
       widened while the greatest value or a point without a value lies on
       an edge (``ed::worst::sweep``, ``tests/worst.test`` worst-13, 14 and
       14.1, ``tests/worstq.test`` worstq-2, W2 of section 8).
   * - R14
     - Cache keys on size and whole-second mtime miss after a byte-identical
       re-extraction and hit wrongly for two resized copies of equal size.
     - medium
     - The key hashes the content of every included file, following
       ``.include`` and ``.lib``, with kit files hashed once per session.
     - ``tests/cache.test`` (content keys, identical re-write hits, equal
       size with different content misses).

2. Second review
================

A second review of the plan found the six cases below. Cases 1, 2 and 6 were
run on plain dfxtp_1 at tt: setup of a falling D with 10 ps to 1.5 ns slews
under a 90 ps Freeman pulse on the n diffusion of ``a_466_413#``. The figures
come from ``make lib`` (``flows/hitstudy.tcl``), whose report is committed as
``samples/hitstudy_tt_025C_1v80.txt`` and held to the rebuilt one by
signoff's rebuilt check. Cases 3, 4 and 5 concern cells and a writer that are
not built, so they were read against the plan and not simulated. Cases 1,
2, 4 and 6 are built; cases 3 and 5 stand in ``signoff/pending`` with their
rules.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 5 10 22 7 26 20 10

   * - Case
     - Where
     - Failing case
     - Severity
     - Rule adopted
     - Shortest run
     - Status
   * - 1
     - worst_q variant
     - The worst_q=10f library drops the dfxtp_1 setup check wherever a
       t_skew is unbounded, so STA passes any late data.
     - high
     - An arc unbounded at a charge takes the whole cell out of that variant,
       and the cell is listed. STA scripts stop on a missing cell, and the CI
       sample adds a charge at which dfxtp_1 has a setup value.
     - The plan's example was not reproduced: at 10 fC, t_skew 200 ps is
       ``ok`` at all three slew pairs run (setup 514.6, 491.5 and 539.6 ps
       at 10/10, 500/500 and 1500/500 ps clock/data slew), t_skew 150 ps
       upsets, and the onset lies between 171.1 and 197.7 ps. The rule
       stands, since an arc that is unbounded elsewhere would still be
       dropped.
     - Built. A cell with an unbounded t_skew outside its guard bands
       leaves the written worst_q variant and is listed with its bands
       (``flows/ci_sample.tcl``, ``tests/worst.test`` worst-6, 10 and 16).
       At 10 fC the hold of a rising D on extracted dfxtp_1 is unbounded
       on the n diffusion at 0.5/1.5 and 1.5/1.5 ns clock/data slew
       (run ``make lib``), so the cell leaves the variant on that count
       too.
   * - 2
     - worst_q delay tables
     - A setup measured against the struck delay is paired with no-hit delay
       tables, so late paths under a hit come out optimistic.
     - high
     - Late analysis takes the greatest struck delay over the t_skew points
       that do not upset, and early analysis keeps the no-hit delays. The
       signoff delay item stands as a ``tool:`` row with an own bench in its
       place.
     - Held. At the first t_skew that does not upset, the struck reference
       delay is 374.3 ps against 158.0 ps without a hit (2.37 times) at
       10/10 ps slews, 1.63 times at 500/500 ps and 1.65 times at
       1500/500 ps.
     - Built. Two late derate files, against the variant and against the
       kit's table, hold 2.3703 and 2.3410 for extracted dfxtp_1 at 10 fC
       (``ed::derate``, ``tests/derate.test``, ``flows/hit_timing.tcl``),
       and the worst_q bench checks both against direct struck delays.
   * - 3
     - Liberty arc list
     - The D-to-Q arc of dlxtn_1 and the SET_B arcs of dfstp_4 are missing,
       so STA leaves those paths untimed.
     - high
     - The combinational D-to-Q arc of dlxtn_1 is added, with the preset
       arc, ``recovery_rising`` and ``removal_rising`` of SET_B on dfstp_4.
       The method gains recovery and removal criteria.
     - Not run: neither cell is characterised yet. The plan's arc list
       indeed has no such arcs.
     - Not built yet (``scope:review2:3:latch_and_preset_arcs``)
   * - 4
     - worst_q checks
     - No check tests the written worst_q constraints under a hit.
     - high
     - A bench reads the written library on and off its slew grid and
       compares each constraint with a direct worst-case search over the
       full t_skew range, within 5% or 2 ps.
     - Not run: no worst_q library is written yet. The plan's checks indeed
       read no worst_q table under a hit.
     - Built (``flows/worst_bench.tcl``, ``tests/bench.test``). The grid
       entries agree within a ratio of 0.003; the off-grid pair misses
       (W3 of section 8).
   * - 5
     - SCE and DE searches
     - Constraints are searched for only one of the two captured values, so
       the other may need a longer setup or hold.
     - medium
     - The role tables list both side states for each edge of SCE and DE.
       Both are searched, the greater setup and the greater hold are written,
       and the budget is updated.
     - Not run: a cell with a side pin is refused until side states are
       built (``tests/contour.test``, contour-context-1).
     - Not built yet (``scope:review2:5:side_states``)
   * - 6
     - SETU charge axis
     - The charge axis is never refined and CI strikes one charge only, so
       interpolation in Q is never tested.
     - medium
     - Charge intervals are refined by the same midpoint rule as t_skew. The
       CI sample holds two neighbouring shipped charges with unseen points
       between them, and the budgets are recomputed.
     - Held. At 10/10 ps slews and t_skew 200 ps, setup is 179.2 ps at
       5 fC and 514.6 ps at 10 fC; at 6 fC it is 211.9 ps, and the linear
       value from 5 and 10 fC misses it by 34.4 ps (at 7.5 fC by 54.7 ps).
       At 500/500 ps and 175 ps the misses are 25.7 and 55.8 ps. All four
       are past 5% or 2 ps.
     - Built: ``ed::sweep::refine_charge`` and the CI sample at 5 and
       10 fC with unseen points between them (L10).

3. Findings of this landing
===========================

Building the method on dfxtp_1 at tt showed the cases below. The class
figures come from the measurement run of ``make lib``, which runs ``signoff
run CONFIG -D libset=measure -D libdir=build/measure/lib --only reference``
on the unfiltered library of each netlist and writes the class reports
committed under ``samples/``. The convention trials come from
``bin/edgestrike flows/conventions.tcl -kind plain`` and ``-kind extracted``
followed by ``signoff run build/study/KIND_NAME.toml --only
reference,goals`` on each library it wrote (3x3 constraint grids). The
entries at the kit's own values come from ``bin/edgestrike
flows/kitpoints.tcl -kind plain`` and ``-kind extracted``, run after ``make
lib``, which gives one transient with the data edge at the kit's setup or
hold for each table entry.

.. list-table:: Findings of this landing
   :header-rows: 1
   :widths: 5 32 8 35 20

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1 (C1)
     - Plain dfxtp_1: signoff's constraint median against the kit is 27.9%
       (setup, hold and pulse width, 30.0% from the operating-point start)
       against the locked goal of 25%, so nothing could land. By class, read from ``models/reference.tt.csv``
       of the unfiltered measurement run, the medians are 35.8% (setup
       rise), 14.8% (setup fall), 41.9% (hold rise), 19.3% (hold fall),
       7.6% and 9.2% (high and low pulse width), 28.5% and 37.8% (clock-to-q
       rise and fall delay) and 13.6% and 14.9% (rise and fall transition).
       The plan's planning search gave 20.4% overall, which was not
       reproduced.
     - high
     - A class that misses is a model that misses. dfxtp_1 is left out of
       the written plain library whole and stands in ``signoff/pending``
       with the median of every class. The bound is unchanged. No
       convention closed the gap from the operating-point start of
       9dec3c4: 1.7 fF on Q gave 29.9%, 0.5 fF 29.1%, 23.6 fF 30.9%,
       162 fF 33.3% and a reference settled 4 ns early 29.8%, and with the
       data edge at the kit's own value the cell captured no new value at
       36 of the 100 entries. From the clocked start own minus kit splits
       into a mean (-29.3 to 17.9 ps over the four constraint classes), a
       part that follows the clock slew (up to -68.7 and 75.0 ps) and one
       that follows the data slew (up to -51.7 and 51.3 ps), with 0.7 to
       3.0 ps RMS left over.
     - ``make lib`` (measurement run, ``samples/classes_tt_025C_1v80_nohit.txt``),
       ``flows/signoff.tcl`` (rows against ``signoff/pending``),
       ``tests/classes.test``
   * - L2 (C2)
     - Extracted dfxtp_1: the constraint median is 12.3% against the locked
       goal of 10% (11.9% from the operating-point start). By class the
       medians are 21.8% (setup rise), 12.4% (setup fall), 16.8% (hold
       rise), 7.3% (hold fall), 1.4% and 6.5% (high and low pulse width),
       3.2% and 3.8% (clock-to-q rise and fall delay) and 14.6% and 4.3%
       (rise and fall transition), although the median over all delays and
       transitions is 5.4%.
     - high
     - As L1: dfxtp_1 is left out of the written extracted library whole
       and listed with every class median. From the clocked start own minus
       kit splits into a mean (-5.9 to 33.2 ps over the constraint classes),
       a clock-slew part (up to -22.1 and 20.4 ps) and a data-slew part (up
       to -17.2 and 19.3 ps), with 0.5 to 3.1 ps RMS left over. The shift
       grows with the clock slew, which points at the clock path of the cell
       and its models rather than at a measurement convention. From the
       operating-point start of 9dec3c4 the conventions the plan names moved
       the overall figure little (1.7 fF on Q 11.8%, 0.5 fF 11.4%, 23.6 fF
       11.4%, 162 fF 17.9%, a reference settled 4 ns early 11.8%), and with
       the data edge at the kit's own value the cell captured no new value
       at 33 of the 100 entries and needed more than 10% push-out at 28
       more, which points at the device models rather than the criterion. The rise transition class misses by a mean of
       52.6 ps that grows with the load (the load part spans -50.4 to
       166.2 ps), so it is not a constraint convention either.
     - ``make lib`` (measurement run, ``samples/classes_tt_025C_1v80_nohit_rcx.txt``),
       ``flows/signoff.tcl``, ``tests/classes.test``
   * - L3
     - The ss corner at -40 C has six shipped headers without ccsnoise
       (1v28, 1v35, 1v40, 1v44, 1v60, 1v76), not seven as the plan states.
     - low
     - The error of ``-vdd auto`` lists the six.
     - ``tests/kit.test``
   * - L4
     - tcllib's ``sha256 -filename`` reads through the event loop, so a
       cache key computed inside one search resumed other searches inside
       it until Tcl stopped with too many nested evaluations.
     - high
     - Files are read in one piece and hashed as data.
     - ``tests/cache.test`` (keys); the nesting showed only under a loaded
       pool and has no test of its own.
   * - L5
     - Magic lists the coupling capacitors in a different order on every
       run, so a re-extraction changed the netlist text and every cache key
       that follows it.
     - medium
     - The extraction sorts and renumbers its capacitor lines.
     - ``tests/extract.test`` (a second extraction is byte-identical)
   * - L6
     - A search costs 16 transients, not 15: the reference delay is a
       transient of its own beside the two ends and 13 halvings.
     - low
     - Stated in the README with the bench figures. The count is still
       fixed before the search starts.
     - ``tests/search.test``, ``flows/bench.tcl``
   * - L7
     - On the plain netlist the supply charge of a 10 ps rising clock edge
       depends on the timestep control: ngspice's default ``trtol`` gives
       3.49 fC with Q at 1, against 3.70 fC with the ``trtol`` of 0.15 in
       the library's decks, 6% less.
     - medium
     - Every edge energy is integrated over its ramp and 2 ns, with the
       decks' own options, and the README states the window. The second
       simulation uses the same window and options.
     - ``tests/secondsim.test`` (clock edge energies within 2%)
   * - L8
     - The kit's D pin energy (5.0 fJ for rise plus fall at a 10 ps slew)
       matches an edge with the clock high, when only the input stage
       switches. With the clock low the master follows D and the edge costs
       30.6 fJ on the extracted netlist.
     - low
     - The D table holds the clock-low energy, the larger, and the README
       says so. The clock-high energy stands in ``signoff/pending`` under
       ``scope:arcs:energy``.
     - ``make signoff-rcx`` (measurement run, arcs, energy of D)
   * - L9
     - The interdependent contour of plain dfxtp_1 (rising data pulse, 10 ps
       slews) gives S0 = 34.7 ps and H0 = -41.0 ps, and a hold of 124.3,
       3.1, -3.8, -21.3 and -34.8 ps at setups 0, 10, 20, 50 and 100 ps
       past S0. Far past S0 the hold should return to H0, but it reaches
       only -38.6 ps at 200 ps and -39.3 ps at 1.9 ns.
     - medium
     - H0 started from an operating point, where the net ``a_561_413#``
       between the two series PMOS of the master keeper (X10, X2) holds
       1.80 V, while a data edge before the clock leaves it above the
       supply. Since H1 every constraint transient starts from a clocked
       state, and the contour now reaches H0 (-39.3 ps) at 1.9 ns and
       comes within 0.7 ps of it at 200 ps. At 100 ps past S0 it still
       lies 4.5 ps from H0, because a data edge 135 ps before the clock
       still moves the hold. That is the interdependence the contour
       measures, and the test's 1 ps at 100 ps stays in as a listed miss.
     - ``tests/interdependent.test`` (interdependent-3, listed in
       ``signoff/pending`` as ``tests:interdependent-3``, and
       interdependent-5)
   * - L10
     - Extracted dfxtp_1 at 0.5 ns clock and data slew under a hit: setup
       and hold rise without bound as the charge nears the onset of upset
       at a given t_skew (setup of a rising D on the p diffusion at
       -11.9 ps: 156.7, 179.4, 214.9 and 471.9 ps at 5, 6.25, 7.5 and
       8.75 fC, then upset at 10 fC, from the operating-point start of
       9dec3c4). The charge rule stops at its 1 fC floor, and unseen points
       a third into the last charge intervals miss the straight line by up
       to 6.8 times the bound of 5% or 2 ps (setup of a falling D on the n
       diffusion at 9.17 fC and -9.6 ps: 749 ps in the table, 559 ps
       searched, from the clocked start).
     - high
     - No bound or floor is changed. A row of charge whose interval an
       unseen point proves wrong is left out of the table with every row
       above it, and the smaller table is judged again. Seven of the eight
       curves of the CI sample lose their upper rows, and each stands in
       ``signoff/pending`` as ``setu:...`` with the point that misses.
     - ``make lib`` (``flows/ci_sample.tcl``), ``samples/setu_dfxtp_1_tt_025C_1v80_rcx.txt``,
       ``make signoff-hit`` (unseen bench), ``tests/sweep.test``
       (sweep-5.1 to 5.7)
   * - L11
     - The Shichman-Hodges fit repeats its point selection
       (0 < Vds <= (Vgs - Vth) / 2) until Vth settles. For master_pd of
       dfxtp_1 on Vds grids of 20, 10, 5 and 4 mV the selection alternates
       between two sets, and Vth between 0.2132 and 0.2323 V on the 20 mV
       grid, so the fit never settles.
     - medium
     - The fit refuses a result that does not settle in 10 rounds, as
       specified, and the sweep's default Vds step is 7.5 mV, on which both
       paths settle (master_pd in 8 rounds, master_pu in 9). That the result
       depends on the grid shows that the series path has no single
       threshold, as L12 finds from the currents.
     - ``tests/device.test`` (device-3.3 on the 20 mV grid, the fits on the
       default grid)
   * - L12
     - The master_pd fit (k 1.309e-4 A/V^2, Vth 0.2207 V on both netlists)
       gives 0.895 times the cell current at Vds 0.1 V, past the 10% of
       the check, while master_pu (k 3.387e-5 A/V^2, Vth 0.4286 V) gives
       0.979. At 0.9 V the ratios are 1.327 and 1.139.
     - medium
     - None, and no bound is changed. master_pd is X21 in series with the
       pass pair X17/X4, whose gate stays at the supply, so its current
       grows more slowly with Vgs than one device would. The failing checks
       stay in as listed misses. The prediction still holds within 47.7 mV
       inside its domain (limit 60 mV), run ``make signoff-device``, with
       C_node 4.00 fF by charge against 4.06 fF by the ac susceptance.
     - ``tests/device.test`` (device-4.1, 4.2 and 4.5, listed in
       ``signoff/pending``), ``make signoff-device``

4. Findings after the first build
=================================

The first build of the method and a second look at the plan brought the
findings below. C1 and C2 are L1 and L2 of section 3. S1 to S6 are the cases
1 to 6 of section 2, where their runs are given.

.. list-table:: Findings after the first build
   :header-rows: 1
   :widths: 5 32 8 35 20

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C3
     - A left-out constraint class leaves a flip-flop without a check on
       that edge, and OpenSTA does not read the header comment that names
       it.
     - medium
     - A cell with any class that misses leaves the library whole, and the
       project's OpenSTA script stops on a design that uses a cell that no
       library read defines, naming the cell and its instances. OpenSTA
       3.1 itself only warns and links a black box.
     - ``tests/sta.test`` (sta-2.1, sta-2.2, and a dfxtp_1 pair on every
       library of ``make lib``)
   * - C4
     - A search costs its halvings plus three transients, 16 for the full
       bracket, not 15.
     - low
     - As L6.
     - ``tests/search.test``, ``flows/bench.tcl``
   * - C5
     - ss at -40 C has six headers without ccsnoise, not seven.
     - low
     - As L3.
     - ``tests/kit.test``
   * - S1
     - worst_q at 10 fC wrote a cell without the setup check of an
       unbounded arc, so STA timed D with no setup check.
     - high
     - The whole cell leaves the variant, STA scripts stop on a missing
       cell, and the CI charge has a setup value at every entry.
     - The STA stop (``tests/sta.test``) and the variant, as case 1 of
       section 2.
   * - S2
     - worst_q paired hit setups with no-hit delays. The struck reference
       delay is 2.37 times the no-hit one at 10 ps slews.
     - high
     - A late-delay derate file for OpenSTA holds the greatest struck delay,
       and the no-hit tables stay for early analysis.
     - As case 2 of section 2.
   * - S3
     - No D-to-Q arc on dlxtn_1 and no SET_B arcs on dfstp_4.
     - high
     - Latch D-to-Q arc, preset arc, recovery and removal with their
       criteria.
     - Not built yet (``scope:review2:3:latch_and_preset_arcs``)
   * - S4
     - Nothing tests the written worst_q constraints under a hit.
     - high
     - A bench reads the written variant on and off its grid against
       direct worst-case searches.
     - As case 4 of section 2.
   * - S5
     - SCE of sdfxtp_1 and DE of edfxtp_1 have two side states each, and
       one table per edge covers one.
     - medium
     - Both side states are searched and the greater setup and hold are
       written.
     - Not built yet (``scope:review2:5:side_states``). A cell with a side
       pin is refused meanwhile (``tests/contour.test``, contour-context-1).
   * - S6
     - The charge axis is never refined, and a straight line between 5 and
       10 fC misses direct searches by 25.7 to 55.8 ps.
     - high
     - Charges are refined by the midpoint rule to 1 fC, and CI sweeps two
       neighbouring charges with unseen points between them.
     - As case 6 of section 2 (L10).

5. Review of the changed plan
=============================

The changes of section 4 were reviewed once more. The findings and what
was done with each are listed below.

.. list-table:: Review of the changed plan
   :header-rows: 1
   :widths: 5 32 8 35 20

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P1
     - Leaving out one class at a time writes extracted dfxtp_1 with hold
       fall only, so OpenSTA shows no setup violation on D however late the
       data.
     - high
     - A cell with any class that misses is left out of that library
       whole. dfxtp_1 leaves both no-hit libraries, and each written
       library now holds no cell. Such a library cannot be signed off, so
       its configuration is not run, and its measurement run of
       ``lock``, ``liberty``, ``arcs``, ``logic``, ``reference``,
       ``rebuilt`` and ``faults`` stands in and gates CI.
     - ``tests/classes.test`` (classes-3.1, 3.2, 3.5), ``make lib``,
       ``flows/signoff.tcl``. The worst_q variant holds its delay classes
       to the kit in the same way and leaves dfxtp_1 out for Q
       rise_transition (``out/reports/classes_tt_025C_1v80_worst_q=10f_rcx.txt``),
       and its measurement run adds ``spec`` to the list, so its bench
       gates CI.
   * - P2
     - Struck late delays in worst_q fail signoff's arcs check on every
       landing (137% at 10 ps slews).
     - high
     - The variant keeps no-hit delays, and the late delay goes into an
       OpenSTA derate file checked by the worst_q bench.
     - signoff's arcs check passes 22 of 22 on the measurement variant,
       and the bench checks both derate files (``make signoff-worst-q``).
   * - P3
     - With two charges, refinement and a whole-table bench, the CI sample
       needs about 110 minutes on two cores.
     - high
     - CI runs fixed short samples with stated search counts and a
       20-minute cap each, and the whole-table bench runs outside CI.
     - The hit sample and the worst_q sample are built
       (``flows/ci_sample.tcl``), and the README gives their counts and
       times and the CI time.
   * - P4
     - A left-out class is no longer in signoff's CSV, so its listed figure
       goes stale and it can never come back.
     - medium
     - Every landing measures an unfiltered library with signoff's
       reference check. A class that the library holds and the CSV lacks is
       an error, and CI fails when the rows that run produces differ from
       the committed ones, so a cell whose classes pass is written again.
     - ``tests/classes.test`` (classes-3.6, 3.7, 6.1 to 6.5),
       ``flows/signoff.tcl``
   * - P5
     - The worst value next to the onset depends on where the grid lands,
       so a bench searching more finely finds a greater value and fails.
     - medium
     - The worst is taken over a closed range ending a guard band before
       the onset, and the bench adds a coarse full-range scan.
     - The variant and the bench refine in the same way and agree at the
       grid entries within a ratio of 0.003, and the bench's scan found no
       greater value outside a window (``make signoff-worst-q``,
       ``tests/bench.test`` bench-2, 5 and 11).

6. Findings of the third turn
=============================

The first landing was measured against an independent search that clocks
the cell before each transient, and its run cost was measured again. The
findings taken up so far are listed below.

.. list-table:: Findings of the third turn
   :header-rows: 1
   :widths: 5 32 8 35 20

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - H1
     - Extracted dfxtp_1, falling D: setup and hold lay 5 to 8 ps below an
       independent search whose transient first captures the old value on
       a clock cycle (13 of 36 kit entries past 5 ps, rising D within
       1.3 ps). Searched from the operating point and from a clocked state
       on the project's extraction, the difference is 5.9 to 8.1 ps for
       setup fall, 2.9 to 7.6 ps for hold fall, 0.2 to 0.7 ps for setup
       rise and 0.5 to 1.5 ps for hold rise, all from the operating point
       low (run ``bin/edgestrike flows/startstudy.tcl``). The means, -6.6,
       -5.2, -0.5 and -0.8 ps, agree with the independent search (-6.7,
       -5.5, -0.6 and -0.8 ps) within 0.3 ps. The keeper net
       ``a_561_413#`` sits at 1.80 V in the operating point, at 1.13 V
       after a cycle that stores a 1 and at 2.21 V after a rising data edge
       that follows one storing a 0, and only the falling-D searches start
       from those two states.
     - high
     - Every setup, hold, pulse-width and hit transient starts from the
       state left by a clocked history at the same slews and load, read
       once for each stored value, starting data level, slews and load and
       loaded on every node of the cell with ``.ic``. The clock-to-q tables
       keep their operating-point start.
     - ``tests/history.test``: at the centre kit entry of each class the
       saved state gives the search of a two-cycle history within 0.5 ps,
       the operating point lies off by the amount measured above within
       0.5 ps, and the written measurement sample lies within 2 ps of the
       two-cycle search. ``make lib``, ``make signoff-rcx``
   * - T1
     - A history inside every transient adds at least 2.4 ns of simulated
       time and about doubles its cost, which would put CI past 60 minutes
       once the worst_q variant lands.
     - high
     - The state is simulated once for each stored value, starting data
       level, slews and load, and a worker loads it with ``alterparam`` and
       ``reset`` only when its last state differs, and the pool gives a
       point to a worker that already holds its state where one is idle.
       On two jobs the no-hit tables of plain and extracted dfxtp_1 took
       141 s and 130 s against 114 s and 120 s at 9dec3c4 in the same run,
       with 60 history runs and 72 and 74 state loads, and the CI hit
       sample 653 s against 661 s. A clean clone of ed88cdd passed
       ``.ci/run`` on two cores in 1386 s (1704 s at c40b2e1 beside other
       simulations), which leaves over 30 minutes for the worst_q
       variant's 20.
     - ``flows/bench.tcl`` (``make bench``), ``tests/run.test``
       (run-state-1 and 2), the CI time in the README
   * - H3
     - Six ngspice jobs ran the no-hit tables of plain dfxtp_1 in 112.2 s
       against 140.6 s for two, at 9dec3c4. The eight leakage decks
       filled the pool, and a full pool closed another deck's worker only
       for a deck that had none, so each transient deck kept one worker
       and four stayed idle.
     - medium
     - Every part of ``ed::contour`` is issued at once as task groups,
       and each pulse width search and held energy state is a task of its
       own. A full pool closes an idle worker of a deck that no task
       wants, or that holds more workers than tasks, for a deck that more
       tasks want than workers hold, and a deck without a worker may take
       one from a deck that holds three or more.
     - ``tests/run.test`` (run-victim-1 to 6, run-pool-6 and 7,
       run-group-1 to 3), ``make bench`` (``flows/bench.tcl``, two and six
       jobs)
   * - H4
     - ``-slew {0.01 0.5} -load {0.0017 0.005}`` was accepted as 10 ms,
       0.5 s, 1.7 mF and 5 mF and ``-q {10}`` as 10 C, and ``make lib``
       stopped on a missing gnuplot after 16 minutes of simulation.
     - medium
     - Physical ranges for every time, capacitance and charge (N4), and a
       ``make tools`` that checks every tool first (N1).
     - ``tests/units.test``, ``tests/tools.test``
   * - T2
     - With extracted dfxtp_1 left out, the written worst_q variant is
       empty, its configuration is not run, and the bench, the only check
       of hit constraints and derates, never runs in CI.
     - high
     - The bench and signoff's own checks run on the measurement variant
       on every landing, with ``spec`` in its ``--only`` list, and Yosys
       maps onto every measurement library.
     - ``flows/signoff.tcl``, ``make signoff-worst-q``,
       ``tests/mapping.test``
   * - T4
     - A derate taken against the project's no-hit delay and applied to
       the kit's faster table falls short of the struck delay.
     - medium
     - A factor is declared only for the library it was taken against, so
       a second file is written against the kit's own table, and the
       bench checks each on its library. At 10 fC the factors are 2.3703
       against the variant and 2.3410 against the kit, and every struck
       delay of the CI bench is covered by both.
     - ``tests/derate.test`` (derate-3.5, 3.7, 5.1, 5.2),
       ``make signoff-worst-q``

7. Findings of a newcomer's run
===============================

The commands of the specification were tried as a new user would, on a
fresh clone, and ``make lib`` was run on a machine without gnuplot. H3 and
H4 of section 6 come from the same run. The cases and what was done with
each are listed below. None of them changes a deck, a criterion or a
figure.

.. list-table:: Findings of a newcomer's run
   :header-rows: 1
   :widths: 5 32 8 35 20

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - N1
     - ``make lib`` simulated for 16 minutes and stopped on the missing
       gnuplot at the picture of ``flows/ci_sample.tcl``, because
       ``make tools`` checked only ngspice and tcllib. signoff is first
       called after the whole no-hit contour and Magic at the start of the
       extracted run. Without the C SHA-256 of tcllib-critcl a ``make lib``
       answered wholly from the cache took 13.6 minutes of Tcl time, and
       nothing said why.
     - medium
     - ``make tools`` (``bin/tools``) checks ngspice 45, Tcl 8.6, tcllib
       and its C SHA-256, gnuplot, Magic, Yosys, OpenSTA, signoff and the
       files of sky130A under ``PDK_ROOT``, and names each one missing
       with what supplies it. Every target that runs a tool depends on it,
       the flows check their own programs on entry, and the cache says
       once when it hashes keys in Tcl.
     - ``tests/tools.test`` (tools-1 with a PATH without gnuplot, tools-2
       to 8), ``tests/messages.test`` (messages-8), ``tests/cache.test``
       (cache-speed-1)
   * - N2
     - ``package require edgestrike`` in a plain tclsh failed, although
       the README said the commands are typed there, and with
       ``PDK_ROOT`` unset ``ed::kit`` stopped, although the README gave it
       a default.
     - medium
     - The README names ``lappend auto_path lib`` for a plain tclsh, and
       ``bin/edgestrike`` without a script reads commands at a prompt.
       The package sets ``PDK_ROOT`` to ``/opt/pdk``, the Makefile's
       default, when it is unset, for itself and for Magic and signoff.
     - ``tests/session.test`` (session-1 to 5), ``tests/kit.test``
       (kit-2.13, kit-2.15)
   * - N3
     - ``ed::nodes`` before any cell said "run ed::cells first" and
       ``ed::write_liberty`` with no results "run ed::results first",
       because the session key stood for the command. Neither command
       exists.
     - low
     - Each session key names the command that makes it, and a part not
       built yet names its row of ``signoff/pending``, which must exist.
     - ``tests/messages.test`` (messages-1 to 7), ``tests/liberty.test``,
       ``tests/lut.test``
   * - N4
     - Bare numbers were read as SI with no range check, so a Liberty
       user's ns and pF ran as seconds and farads.
     - medium
     - Slews, loads, charges, tau, t_skew and its step, the settling
       time, setup margins and the onset resolution each have a range in
       SI (slews 1 ps to 10 ns, loads 0.01 fF to 1 pF, charges 0.01 fC to
       1 pC or zero, tau 1 ps to 10 ns). A value outside stops with the
       option, its SI reading, the range and the hint that a bare number
       is SI.
     - ``tests/units.test`` (units-1 to 15, each end and just past it,
       garbled and missing input), ``tests/strike.test`` (strike-4.5),
       ``tests/interdependent.test``
   * - N5
     - ``ed::predict dfxtp_1 -tskew 50p -q 10f`` after ``ed::sweep_device
       nfet_01v8 -from-cell dfxtp_1 -inst master_pd`` and ``ed::fit
       shichman -vds linear`` stopped with "no fit of master_pu is
       loaded", because predict took ``-diff n`` whatever the session
       strike held.
     - medium
     - ``ed::predict`` takes the diffusion and tau of the session strike
       unless given, and sweeps and fits a restoring path without a fit,
       and measures a missing C_node, each said in one line. The command
       list of the specification runs to its end and stops only at
       ``ed::write_lut`` and the worst_q variant after ``ed::contour``
       alone (``scope:cmd:contour_hit``, because the SETU table is made
       by ``ed::sweep``).
     - ``tests/predict.test`` (predict-12, 13, 13.1, 13.2, 20),
       ``tests/commands.test`` (commands-1 to 4)
   * - N6
     - The flows printed nothing until they ended. The no-hit run was
       silent for two minutes and the CI hit sample for ten.
     - low
     - Every flow run by ``bin/edgestrike``, ``ed::contour`` and
       ``ed::sweep`` print the searches and transients done of those
       planned, model loads and cache answers at most once every 5% of the
       planned transients and once at the end, on standard error.
     - ``tests/progress.test`` (progress-1 to 10)
   * - N7
     - The no-hit flow of plain dfxtp_1 from an empty cache took 140.6 s
       with two jobs and 112.2 s with six. All six workers were busy for
       the first 6 s (model loads) and two for the next 90 s.
     - medium
     - As H3. ``flows/bench.tcl`` runs the no-hit tables at two and six
       jobs from empty caches in one run and reports both wall times,
       their ratio, the mean busy workers and the part that runs alone at
       the end, with a ``signoff/pending`` row when the ratio is below 2.
       On a 2x2 grid with one round of refinement at two jobs the tables
       are unchanged and took 87.7 s against 127.6 s, with 1.90 busy
       workers against 1.22.
     - ``make bench`` (``out/reports/bench.txt``)

8. Findings of the worst_q variant
==================================

The first measurement run of the worst_q variant of extracted dfxtp_1 at
10 fC took the outer entries in windows around the centre entry's worst
t_skew and onsets, with band edges bisected to 0.5 ps. Its bench at the
centre entry, the corner entry 10/1500 ps and the off-grid pair 250/1000 ps
brought findings W1 to W5. The plan was changed for them, and its review
added G1 to G4. The variant is now built by the changed rule: every entry
is swept over the whole t_skew range of -200 to 400 ps, each onset is
bisected to 0.01 ps, the t_skew within G = 5 ps of an onset on its clear
side is a guard band, and the slew grid gains a line where a midpoint
misses. The figures of the rows below come from ``make worst-q``
(``flows/worst_q.tcl``, report ``samples/worst_q_tt_025C_1v80_worst_q=10f_rcx.txt``)
and from the worst_q bench (``make signoff-worst-q`` in CI, ``make
worst-q-bench`` at every grid cell outside CI), unless a row names another
run.

.. list-table:: Findings of the worst_q variant
   :header-rows: 1
   :widths: 5 32 8 35 20

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - W1
     - Over the CI range of -30 to 40 ps a hit at every t_skew shortens
       some checks, so the greatest value under the hit fell below the
       no-hit one. The hold fall entry at 10/500 ps was -323.0 ps, and
       signoff's ngspice still lost the value at -306.8 ps without a hit
       (first measurement run, ``make lib`` before this landing).
     - high
     - A cycle without a hit must be timed too, so an entry is never less
       than its no-hit value, searched once at each entry with a zero
       charge and stated in the header. Over the whole range every one of
       the 100 entries of the 5x5 grid is set by the hit.
     - ``tests/worst.test`` worst-9.1, the bench's no-hit search at each
       of its points, signoff's arcs check of the measurement run
   * - W2
     - The window of an outer curve missed its greatest value. At 10/1500
       ps setup fall on the p diffusion the window of 10 to 40 ps held
       only lower values, while a scan found 214.1 ps at -30 ps.
     - high
     - Windows are dropped. Every entry is swept over the whole range at
       the 10 ps step, 13,010 searches for the 25 slew pairs.
     - ``make worst-q``, ``tests/guard.test``
   * - W3
     - The worst value is not interpolable in slew on the kit's 3x3 grid.
       At 250/1000 ps the bilinear value missed the direct worst by 7.1 to
       28.1 times the bound of 5% or 2 ps.
     - high
     - The grid gains a slew line in a kit interval where the direct worst
       at its midpoint misses the straight line by more than 5% or 2 ps.
       Fourteen midpoints missed (ratios 1.2 to 11.7), so both axes gained
       lines at 255 and 1000 ps and the grid is 5x5. At the 16 unseen
       points of that grid 48 of 64 classes lie within the bound (median
       ratio 0.22) and 16 miss by 1.15 to 7.78, twelve of them with the
       table above the direct worst. The four misses of setup fall at a
       clock slew of 666.67 ps lie below it by up to 260 ps (ratio 3.67),
       because the onset of that class on n moves from -9.8 ps at a 500 ps
       clock slew to -126.3 ps at 1000 ps and the worst next to it does not
       follow a straight line between them. At the CI point 91.67/666.67 ps
       three classes lie within a ratio of 0.19 and setup rise misses at
       1.686. No bound, grid or entry is changed: each miss stands in
       ``signoff/pending`` by its point with its ratio, and dfxtp_1 is left
       out of the written variant.
     - ``make signoff-worst-q`` (``worst_q_tables``), ``make
       worst-q-bench``, ``tests/guard.test`` guard-5.1 to 5.5
   * - W4
     - The onset moves with the slews, so a window around the centre
       entry's onset missed it elsewhere. At 250/1000 ps setup fall and
       hold rise on n upset at every t_skew of the CI range, so their
       direct worst was the no-hit floor while the table interpolated
       937.6 and 43.7 ps.
     - high
     - Every entry finds its own onsets over the whole range. The onset of
       setup fall on n at a data slew of 500 ps lies at 100.0, 46.2, -9.8,
       -126.3 and -142.7 ps for clock slews of 10, 255, 500, 1000 and
       1500 ps, each found by its own sweep, as the plan's study found at
       the first three.
     - ``make worst-q`` (onsets per curve and entry in its report)
   * - W5
     - Next to an onset the struck setup grows without bound (falling D at
       500/500 ps on n: 919.4 ps 5 ps from the onset, 1416.3 ps 0.02 ps
       from it). A worst value taken up to the last point that still
       brackets, with the edge bisected to 0.5 ps, was 266 ps apart
       between two runs (``flows/onset_probe.tcl``).
     - high
     - Onsets are bisected to 0.01 ps with settled transients, and the
       t_skew within G = 5 ps of an onset carries no value. The centre
       entry of that class is 919.43 ps at its guard edge, 5.000 ps from
       the onset at -9.775 ps, as the probe found. Of the 140 onsets of
       the variant, 130 have a guard band of exactly G and 10 reach the
       end of the range first. Every one of the 100 entries takes its
       worst at a guard edge, as the plan's study of ten curves found.
     - ``tests/worstq.test`` worstq-1 and worstq-2 (the onset, the guard
       edge and the worst t_skew simulated again at and next to them),
       ``tests/guard.test``
   * - W6
     - A guard band that runs into an end of the t_skew range left its
       end point outside the band, because only points strictly inside a
       band were marked. The first full run kept hold fall at 500/10 ps
       on p as 320.31 ps at t_skew -200 ps, 0.264 ps from an onset.
     - high
     - A band that reaches an end of the range holds the end point, so a
       value closer than G to an onset is never written.
     - ``tests/guard.test`` guard-11.1 and 11.2
   * - W7
     - A derate factor taken over the swept slew pairs does not bound the
       struck delay between them. At a clock slew of 666.67 ps the struck
       Q fall delay reaches 928.79 ps at 666.67/1166.67 ps, where the
       derated delay is 722.37 ps against the variant (22.2% short) and
       729.44 ps against the kit (21.5% short), at all four data slews of
       that column.
     - high
     - None within the rule, which takes the factor over the entries. Each
       point stands in ``signoff/pending`` as a ``worst_q:dfxtp_1/Q/...``
       row with its shortfall, which leaves dfxtp_1 out of the written
       variant, and the bench fails when its misses differ from the rows.
     - ``make worst-q-bench``, ``tests/guard.test`` guard-8.4
   * - G1
     - The hold of a rising D at 1500 ps data slew read exactly 1000.0 ps,
       the end of its bracket, next to an ``unbounded`` band that was the
       bracket and not a hanging latch.
     - high
     - A struck search whose ends both fail is repeated once with its late
       end at 1.95 ns. No point of the variant stays ``unbounded``, and
       hold rise at 10/1500 ps is 1257.72 ps at t_skew 104.5 ps.
     - ``tests/worstq.test`` worstq-3 (10/1500 ps at t_skew 110 ps against
       a search over the wide bracket)
   * - G2
     - The CI bench pair 250/1000 ps lies at the midpoint of a kit cell,
       where the grid refinement probes, so CI would pass by construction.
     - high
     - CI benches the unseen point one third into both axes of the final
       grid's cell that holds 250/1000 ps, which is 91.67/666.67 ps in the
       cell of 10 to 255 ps by 500 to 1000 ps. A miss stands on a row
       ``worst_q:dfxtp_1/D/TYPE/EDGE/rcx@CLOCK/DATA`` of
       ``signoff/pending``, and CI fails when the misses at its own point
       differ from its rows.
     - ``tests/guard.test`` guard-7.1 to 8.3, ``make signoff-worst-q``
   * - G3
     - At 0.143 core-seconds a transient, the rebuild of the centre entry
       and the bench at one point would cost about 1,350 s on two cores,
       and CI would reach about 70 minutes.
     - high
     - The CI hit sample's 10 fC rows are the points of the centre sweep,
       the worst is taken over step points and guard edges, not refined
       points, and CI is measured on a clean clone. A clean clone of
       0622c24 passed ``.ci/run`` in 2115 s on two cores with an empty
       HOME: the centre entry took 368 s of ``make lib`` and the bench 367
       s of ``make signoff-worst-q``, 12.3 minutes together.
     - ``.ci/run`` on a clean clone (README, section 6)
   * - G4
     - Setup of a falling D at 500/1500 ps: the search 0.5 ps from the
       settled onset was still unbounded, so with a small G the grid
       point at G would carry no value.
     - medium
     - Where the point at G is not ok, the edge outward to the first ok
       point is bisected by searches to 0.01 ps and G is measured from it.
       In the variant every point at G was ok.
     - ``tests/guard.test`` guard-3.2 (both sides, G doubled and taken from
       the wrong point are caught)

9. Findings of the sizing study
===============================

Section 9 of the plan (``ed::resize`` and its study) is covered by rows R5,
R7 and R14 above and by the rows below, which the study of ``make resize``
found (report ``samples/resize_dfxtp_1_tt_025C_1v80_rcx.txt``).

.. list-table:: Findings of the sizing study
   :header-rows: 1
   :widths: 5 32 8 35 20

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Z1
     - The plan's report names a sizing by role, but the extraction
       numbers devices differently from the kit netlist, so a role by
       instance would size the wrong device: M1 is X5 in both, M2 is X8,
       M3 is X20 and M4 is X22 in the extraction, where X21 is a slave
       device.
     - high
     - Roles resolve by terminals and family on each netlist (R7), and
       the study names the devices each copy sized.
     - ``tests/resize.test`` resize-1.4 and resize-5 (X5 of the
       extraction sized by the test's own edit, simulated again)
   * - Z2
     - M3 by 1.32 gives W 0.4752 um, past the 0.42 um that the bins of
       special_nfet_01v8 reach, and ngspice would stop on it.
     - medium
     - Refused by ``ed::resize`` with the device, model and limit; the
       study lists the refusal as its row.
     - ``tests/resize.test`` (just past both W limits), the study report
   * - Z3
     - At 10 fC the reference's worst setup is setup fall 919.43 ps at its
       guard edge, 5 ps from the onset at -9.78 ps. Every n sizing moves
       that onset to about -128 ps, where the value 5 ps from it is 546 to
       585 ps, so the worst falls by 36 to 41% even for M2 alone, and the
       change at 10 fC measures where the onset lies as much as how fast
       the node is restored. With the first build's window of -30 to 40 ps
       and band edges to 0.5 ps the same change read 57 to 60%.
     - medium
     - None; reported as measured. The README gives the 5 fC column, far
       from any onset, beside it, and the report gives the t_skew and the
       onset of every worst value.
     - ``samples/resize_dfxtp_1_tt_025C_1v80_rcx.txt``
   * - Z4
     - The source study found that M2 alone does not help. On extracted
       dfxtp_1 M2 by 1.32 cuts the worst setup at 5 fC by 6.9%, against
       17.6% for M1 by 1.32 and 14.2% for M1 and M2 by 1.16.
     - low
     - None; reported as measured and named in the README. The order of
       the three sizings is that of the source study.
     - ``samples/resize_dfxtp_1_tt_025C_1v80_rcx.txt``
   * - Z5
     - A supply energy of one cycle, which signoff does not simulate,
       could be off by the halving of the two cycles or taken on the wrong
       supply.
     - medium
     - The energy is checked against C Vdd^2/2 per farad of load, which a
       missing halving would double and the ground current would turn in
       sign, within 5% on the kit netlist of dfxtp_1.
     - ``tests/study.test`` study-4

10. Findings of the full SETU table
===================================

The floors of 0.3125 ps and 0.25 fC, the reading from the onsets and the
unseen point in every grid cell were built first on the CI sample's entry,
then run over the kit's constraint grid by ``make setu-full``
(``flows/setu_full.tcl``). The rows below name the run that showed each
case.

.. list-table:: Findings of the full SETU table
   :header-rows: 1
   :widths: 5 32 8 35 20

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F1
     - Near an onset a straight line in charge between two rows mixes
       values at different distances from their onsets. At the centre
       entry over -30 to 40 ps, read bilinear, 5 of 332 unseen points
       missed, the worst by 1.845, where the reading from the onsets
       missed at 2 of 336 with 0.92 the worst kept (``flows/setu_full.tcl
       -slews '{500p 500p}' -tskew '-30p 40p 10p' -q '5f 10f'``).
     - high
     - Between two rows that both have an onset on the same side of the
       point, t_skew is read as the distance from the onset, with the
       onset interpolated in charge; bilinear elsewhere. Charge
       refinement judges its midpoints by the same reading.
     - ``tests/interp.test`` interp-6 and 7, ``tests/aligned.test``,
       ``tests/setu.test`` setu-1.3 (a doubled distance and swapped
       onsets miss the second simulation or are refused)
   * - F2
     - ngspice stopped one transient of a charge midpoint search at
       7.5 fC with "Timestep too small", which failed the whole sample.
     - high
     - The transient is run once more with the data offset 0.01 ps
       larger, inside the 0.25 ps of a search; a second stop fails the
       run. No value is given to a transient that did not run.
     - ``tests/allowance.test`` allowance-3.1 to 3.3
   * - F3
     - At the floors a charge split costs a whole row, about 90 searches
       over the full t_skew range, and every check of a t_skew interval
       one search a row, so the refinement had no bound on its cost.
     - high
     - Each curve may add 60 searches by t_skew and 100 by charge, fixed
       before the run, checked steepest interval first. A curve that
       stops on its allowance says so in the report, and what still
       misses is refused cell by cell.
     - ``tests/allowance.test`` allowance-1 and 2 (just within and one
       search past the allowance, steepest first in both orders)
   * - F4
     - The choice of unseen points caught every error of a lookup, so a
       table with a band edge and no onset row left every cell of its
       curve unanswered and the unseen check passed without comparing.
     - high
     - The onsets of each curve are read before the cells, and a table
       that does not read stops with the cause.
     - ``tests/sweep.test`` sweep-4.6
   * - F5
     - The line of a compared point printed "direct 330.0 ps ratio 2.5",
       because a formatted number returned through ``expr`` loses its
       format.
     - low
     - Formatted outside ``expr``.
     - ``tests/sweep.test`` sweep-5.4
   * - F6
     - Where the onsets of two rows lie apart, a reading from the onsets
       near an end of the t_skew range falls past the end of one row, and
       the table gives no value there although bilinear would.
     - low
     - None; no value is extrapolated. The report's share counts only the
       cells that answer.
     - ``tests/interp.test`` interp-6.10
   * - F7
     - With every grid cell judged at its unseen point, in the sample and
       again in signoff's bench, the CI sample over -30 to 40 ps would
       have taken CI past 50 minutes on two cores.
     - medium
     - The sample's window narrows to -10 to 20 ps, which still holds t2
       and both onsets at 10 fC; no floor, bound or allowance changed.
       The sample judges 149 cells and refuses 5, the worst kept at
       0.979 (``make lib``).
     - ``.ci/run`` on a clean clone (README, section 6)
   * - F8
     - The choice of unseen points read and checked every row of the whole
       table at every grid cell, so on the full table of 72 curves it ran
       for over ten minutes without a simulation before it was stopped,
       and the sweep before it had to be answered again from the cache.
     - medium
     - Each curve is read once into its grid, onsets and refused rows
       (``ed::lut::curve_table``), and every cell of it is read from that.
       The direct searches at the unseen points were then one task each,
       and the pool scanned its whole queue of about 9,500 requests at
       every dispatch, so its Tcl process ran flat out while the seven
       ngspice workers sat at 10%. They are now one task a curve. The
       flow keeps its sweep and unseen points in
       ``out/setu_full/state.tcl``, from which ``-state`` writes the table
       and report again without a search.
     - ``tests/sweep.test`` sweep-4, ``make setu-full``
   * - F9
     - Over the full t_skew range of the nine kit entries, 1935 of 8430
       unseen points miss, and the same table read bilinear misses at
       1863 of the 8392 points it answers. Every curve spent its charge
       allowance on one row, so most rows lie 5 or 10 fC apart where the
       onset moves by up to 240 ps between them (-9.8 ps at 10 fC and
       236.8 ps at 20 fC on the n diffusion at 500/500 ps).
     - high
     - None in this landing; no floor, bound or allowance was changed to
       keep a cell. Each refused cell stands in ``signoff/pending`` as a
       row ``setu_full:`` with its point and ratio, and the table answers
       33.5 to 53.1% of the plane by entry.
     - ``make setu-full``, report
       ``samples/setu_full_dfxtp_1_tt_025C_1v80_rcx.txt``

11. Findings of the no-hit constraint grids
===========================================

The finding below came from the constraint_unseen bench of the two no-hit
configurations.

.. list-table:: Findings of the no-hit constraint grids
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - N1
     - After one refinement round, no-hit setup, hold and pulse width
       missed direct searches between entries, worst ratio 9.76.
     - high
     - Refined until settled, midpoints judged, built by ``make nohit``.
     - constraint_unseen bench
