Design review
=============

The plan was reviewed before design work started, and a second reading of the plan and the specification added
two more cases. Each finding below is kept with the failing case, its severity, the fix that the design carries,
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
       corner; -1.5 to -0.3 mV at the five corners that decide). The ``lvs`` check of ``sense_amp``. The dummies
       of the input pair and of the PMOS latch have their gate on the common source rather than on the rail,
       because the sign-off LVS drops a dummy only when its gate and both diffusions are on one net; with the
       source at or above VSS the dummy is off either way. Layout-check cases with a dummy diffusion on a drain net and a
       dummy gate on a signal net come with the layout check (``tyrmatchcells:check:layout``).
   * - R2
     - high
     - A decision read 300 ps after SAE is too early at ss_cold, so a matched amplifier measures a large offset
       or none, and a narrow range clips the narrow-input fault.
     - Bisection over +-250 mV in 13 steps with SAE high for 4 ns. A step decides only when one output is above
       0.9 VDD and the other below 0.1 VDD, and any other outcome or a result at a range end prints no figure.
       ``resolved_100mv`` is judged 1 ns after SAE.
     - ``tests/test_offset_unresolved.tcl`` (a latch that can't resolve leaves the row without a figure). Row
       ``offset_layout`` at ss_cold, which gives no figure yet because the extracted amplifier does not decide near
       its offset inside the window at the ss corners (``sense_amp:spec:offset`` in ``signoff/pending``). The
       ``narrow_input`` fault comes with the ramped-input bench (``tyrmatchcells:fault:narrow_input``).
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
     - No own deck runs mismatch yet: the benches of this release run only under signoff, which sets the seed. The
       repeat-run and repeated-reset tests come with the sizing procedure (``tyrmatchcells:study:sizing``).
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
