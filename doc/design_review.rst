Design review
=============

The plan was reviewed before design work started, and a second reading of the plan and the specification added
two more cases (R9, R10). R11 to R13 came from the first layout's figures and two schematic studies after it, and
R14 to R18 from a reading of the changed plan. Each finding below is kept with the failing case, its severity, the fix that the design carries,
and the test or run that shows the fix holds. A row whose test belongs to a part that is not built yet names that
part; the part stands in ``signoff/pending`` until it is built.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - high
     - An input pair drawn as ``DABBAD`` on one strip puts a drain beside each dummy. Tying the dummy to the rail
       shorts that drain, and tying only its gate leaves an off device on one drain, so the pair gets a systematic
       offset of tens of millivolts from the drawing alone.
     - Pairs are ABBA of two-finger units (``D AA BBBB AA D``) with each drain between two gates of its own device.
       Every end and A/B diffusion is the common source, and a dummy has its gate on the off rail and both
       diffusions on the common source. Pairs that share no net are split by diffusion breaks.
     - Row ``offset_layout`` of ``signoff run signoff/sense_amp.toml`` (extracted netlist, no mismatch, every
       corner). The ``lvs`` check of ``sense_amp``, whose schematic lists the dummies: their gates are on VSS and
       their diffusions on TAIL, P or Q, so the sign-off LVS keeps them as devices. The NMOS latch pair is split at
       every unit (``DAAD|DBBD|DBBD|DAAD``), so P and Q carry the same diffusions and dummies. The input pair is
       drawn as its own mirror image (``-below BLB -sdbottom Q``), so that each drain couples alike to its own
       gate: drawn with all its bars above, the pair gave 4.6 mV at ff_hot without mismatch once the NMOS latch
       nodes were joined in one bar each, and -0.76 to 0.27 mV mirrored, on the first read (``doc/topology.md``,
       Layout, attempts 11 and 12). The present cell gives -0.52 to 0.82 mV on the first read. The layout-check cases ``layout_dummy_on_drain`` and ``layout_dummy_gate_signal`` in
       ``tests/test_layout_check.tcl``.
   * - R2
     - high
     - A decision read 300 ps after SAE is too early at ss_cold, so a matched amplifier measures a large offset
       or none, and a narrow range clips the narrow-input fault.
     - Bisection over +-250 mV in 13 steps with SAE high for 4 ns. A step decides only when one output is above
       0.9 VDD and the other below 0.1 VDD, and any other outcome or a result at a range end prints no figure.
       ``resolved_100mv`` is judged 1 ns after SAE.
     - ``tests/test_offset_unresolved.tcl`` (a latch that can't resolve leaves the row without a figure). Row
       ``offset_layout`` at ss_cold. The ``narrow_input`` fault in ``signoff/sense_amp.toml``, whose offset lies
       far outside the row.
   * - R3
     - high
     - A plain StrongARM at a bitline common mode of VDD - 50 mV refers its NMOS latch to the input with a gain
       near 1, so it can't meet the offset and energy rows together.
     - The topology is chosen by a schematic comparison of a double-tail latch and the StrongARM at tt and ff_hot
       over 40 samples, with energy including SAE.
     - ``doc/topology.md``, with the command of each run. Rows ``offset`` and ``energy`` in CI.
   * - R4
     - medium
     - An own ngspice deck without a fixed seed draws new mismatch between runs and between resets.
     - Every own deck fixes the sample's seed and calls ``setseed`` with it before every ``reset``.
     - ``tests/test_coefficients.tcl``: one sample run twice gives the same result, and a device current is
       unchanged across two resets with the same seed.
   * - R5
     - high
     - A pattern run of the 8x8 array takes minutes, so the planned sequence took CI past its time limit.
     - CI runs the 64-cycle checkerboard and its inverse, the full sequence runs outside CI, and ``.ci/run``
       prints the wall time of each stage.
     - Stage times printed by ``.ci/run``. The first timed pattern run comes with the pattern test
       (``tyrmatchcells:study:pattern_8x8``).
   * - R6
     - medium
     - An energy bench that nets the SAE source's charge over a full cycle credits the charge that flows back, and
       reports almost nothing for the enable driver.
     - The charge that the SAE source delivers while it rises is counted with no credit for its return and added to
       the net charge from VDD.
     - ``checks/sae_charge.tcl`` in ``make test``: the SAE charge of the energy bench on the extracted netlist
       against C_SAE VDD, with C_SAE from the gate areas on SAE and the extracted wiring on SAE, within 35 %.
   * - R7
     - medium
     - A write driver on each column of a pair, with no column select, writes both columns.
     - One write driver for each pair of columns, on the sense amplifier side of the column mux.
     - The CI pattern test, in which neighbouring columns hold opposite data. It comes with the column cells and
       the pattern test (``tyrmatchcells:cell:write_driver``, ``tyrmatchcells:study:pattern_8x8``).
   * - R8
     - medium
     - Own checks read an extracted netlist that nothing in CI had written, so on a fresh clone they fail or read a
       stale file.
     - ``make extract`` runs ``signoff extract`` after the layout and the own checks depend on it. A missing,
       unreadable or older netlist fails.
     - ``tests/test_sae_check.tcl``: a missing netlist, one older than the layout, one older than the schematic and
       one without the cell each fail.
   * - R9
     - high
     - The CI pattern never reads a column in the cycle after the opposite bit was written to it, which is the read
       that an open or weak equaliser spoils. With an open equaliser the residue of a write can shrink a 100 mV
       split to about 30 mV while ``errors`` and ``min_split_mv`` still pass.
     - The CI sequence adds, for each SEL value and both polarities, a write to one row followed in the next cycle
       by a read of another row of the same columns that holds the opposite bit.
     - Not built yet. The rule is part of the pattern test's pending row (``tyrmatchcells:study:pattern_8x8``), and
       the ``open_equaliser`` fault must be caught by it.
   * - R10
     - medium
     - The layout check counts gates and tests the end dummies only. A pair whose units are swapped by the routing
       (``D BB AA BB AA D``) still has ten gates and good dummies, and passes LVS and the offset rows, because the
       kit's mismatch model has no gradient.
     - The expected pattern is kept in ``cells/NAME/structure.tcl``, and the check reads each finger's gate and
       drain nets and requires them to follow that pattern. A swapped-unit fault is planted.
     - ``checks/layout_check.tcl`` reads each finger's gate and drain nets against the pattern in
       ``structure.tcl``; the fault ``swapped_unit`` swaps two units of the built input pair in a copy, and
       ``make check-layout`` must fail on it.
   * - R11
     - high
     - The first layout's rows ran every track across the full row and crossed every metal 1 column with every
       track, so the extracted amplifier carried 107 fF of wiring, 18 fF on each latch node.
     - A wiring budget per node and in all, compact rows by default (a bar runs only between the first and last
       contact of its net), and the routing in the library (``tyrmatchcells/route.tcl``).
     - The goal on ``sense_amp.wiring_fF`` in ``signoff/sense_amp.toml`` and ``checks/wiring.tcl`` (stage
       ``wiring_budget`` of ``make test``), with the hand comparison of one node in ``tests/test_wiring_hand.tcl``.
       The compact layout carries 31.9 fF against the 24 fF goal, and its latch nodes and P and Q are over their
       budgets; those nodes stand as listed misses in ``signoff/pending``.
       ``doc/topology.md``, Layout, records sixteen attempts on the wiring and why this floorplan stays above
       24 fF.
   * - R12
     - high
     - A StrongARM without keepers sat metastable for more than 4 ns at ss_cold near its trip point, so the offset
       bench voided most samples there.
     - Output-fed keepers on the latch nodes. The bench ends the search at the first undecided step and prints
       the bracket.
     - Row ``offset`` at ss_cold and ss_hot, where every extracted sample gives a figure; the bracket line in the run
       log of any sample that does not.
   * - R13
     - high
     - A charge-limited tail looked cheaper only because its node was still low when the energy window closed.
     - The energy bench prints no figure unless every internal node ends the cycle within 10 mV of where it
       began it.
     - ``tests/test_energy_drift.tcl``: a deck that leaves one node discharged makes the energy bench print no
       figure.
   * - R14
     - high
     - P, Q and TAIL have no reset, so they never return to their DC values, and a rule against the state before
       SAE rose voids every run.
     - Each polarity in its own run of at least three identical cycles at the rated cycle; the last cycle must end
       within 10 mV of where it began.
     - ``tests/test_energy_drift.tcl`` and row ``energy``, whose drift list names P, Q, TAIL, X, XB and both
       outputs.
   * - R15
     - high
     - Energy grows with the time SAE stays low, and the plan had no rated cycle, so layout could only add energy
       to a circuit that already missed the row.
     - A rated cycle (SAE high 1.5 ns, low 3.0 ns), design targets met at schematic level with the full wiring
       budget before layout, and the wiring goal.
     - ``doc/topology.md`` runs of the chosen schematic and of the sized one, row ``energy``, and the wiring goal.
   * - R16
     - high
     - The minimum reset left the winning latch node low after SAE fell, so a read right after an opposite read
       returned the old data at ss, and the trip point moved towards the previous decision.
     - A ``back_to_back`` bench at every corner, a design target of every read correct and a shift of at most
       1 mV, and an X-XB equaliser on SAE.
     - Rows ``back_to_back`` and ``history`` in ``signoff/sense_amp.toml`` at every corner.
   * - R17
     - medium
     - The study's worst offset was over the plan's 33 mV target, so a fresh draw on the extracted netlist had a
       large chance of passing 40 mV.
     - 33 mV at every corner in the schematic Monte Carlo before layout, with energy met by other means than
       taking area from the pairs; the sizing procedure sizes to that target.
     - ``doc/topology.md`` runs, ``tclsh sizing/derive.tcl --check`` in ``make test``, and row ``offset``.
   * - R18
     - medium
     - An own deck's ``.spiceinit`` holding only the seed drops the kit's ``ngbehavior=hsa``, and ngspice then
       stops on multi-finger devices.
     - Every generated ``.spiceinit`` starts with the kit's spinit lines, then the seed.
     - ``tests/test_coefficients.tcl``: an nf=4 pair runs with the run folder's ``.spiceinit`` from an empty HOME.
   * - R19
     - high
     - P and Q were still low one rated cycle after a read, so the next read's offset reached 49 mV at ss_hot.
     - A PMOS reset of P and of Q on SAE.
     - Rows ``offset_in_use_after_pos`` and ``offset_in_use_after_neg``.
