Design review findings
======================

This table is the project's record of the findings R1 to R7 of the design review of the knownpad architecture, of the cases C1 to C4 of a later review, of the findings R8 to R12 of the second round of the design review, of findings R18 and R19 of its fourth round, and of a fault F1 found in the written files. Each row gives the failing case, the fix or the reason there is none, and the test or run that covers it. A part that does not exist yet is marked "not built yet".

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - R1
     - high
     - The sign-off logic check pulls a three-stated PAD towards each rail and expects it there within one vector step. With a step of 6.41 ns PAD reached only 1.004 V and then 0.678 V of 3.3 V.
     - None in the design. The sign-off command's pull is a conductance that scales with 1/step_ns (5.87 uS for 42 ns at step_ns = 60, 0.587 uS for 423 ns at step_ns = 600, read from its logic deck), so it moves the same charge whatever the step. PAD with the driver off holds about 2 pF (1.96 pF in the tt Liberty; 20 ns against 10 kohm in ``knownpad float``), and reached 0.283 V at step_ns = 60. No step can pass, so the logic item of PAD is a 'tool:' row in signoff/pending. step_ns = 60 is kept because it gave the shortest logic run measured (7 vectors).
     - The own float check tests/test_float.py stands in: with OE_N = 1, PAD follows a 10 kohm pull to each rail, and the time constant agrees with the Liberty capacitance of PAD within 10 %. reports/float-tt.md holds the measurement.
   * - R2
     - high
     - The kit's plain SPICE gives no AD, AS, PD or PS on any MOS line, so a simulation of it has no junction or wiring capacitance. The plain OUT to PAD arc at tt was 15 to 44 % off the kit's tables, with a median of 29.5 %.
     - The extraction of the kit's layout is characterised and judged against the 10 % bound. The plain netlist is kept for comparison.
     - reports/kit-comparison-tt.md and reports/kit-comparison-ff.md, written by ``knownpad compare``, and the CI test tests/test_kit_gate.py, which reads the committed Liberty of every comparable corner against the kit's tables. At ff:-40 the extracted netlist misses with a median of 15.18 %, so that corner is left out of the library and listed in signoff/pending, with the runs that locate the offset in reports/kit-offset-ff.md.
   * - R3
     - high
     - The junction fit of PAD's capacitance still meets its bound of 5 % or 10 fF with the grading coefficient m held at 1, so the bound cannot tell a wrong law. PAD's curve also contains the step of the receiver's gate capacitance.
     - The law is tested on cases with a single junction (a kit diode and the drains of the two devices on PAD), whose fitted m and phi must lie within a stated bound of the model's own mj and temperature-adjusted pb at the temperature of each corner. On PAD the law is fitted to a receiver cut, a copy in which the receiver's gates are moved to VSSIO, and the receiver term (the whole pin less the cut) is measured at every point and reported apart. The cv report names every parameter that the PAD data cannot separate.
     - tests/test_single_junction.py, which catches the m = 1 fault (tests/faults/m_fixed.patch); tests/test_cv_gate.py on the CI sample's PAD sweep; reports/cv-PAD-ss-125.md.
   * - R4
     - medium
     - A sign error in y3 leaves R_pi and the delays unchanged when the net is driven by an ideal source, so such a test cannot catch it. A one-pole Elmore model of the sink is off by about 10 %.
     - The pi elements from the AC fit are checked against the exact moments of the net's conductance and capacitance matrices and against OpenSTA's own reduction of the written SPEF. Each sink is modelled with the first two moments of its transfer function (two poles, or a pole and a zero where the sink's spread exceeds its delay), and every sink's 50 % delay is compared with the full net through a source resistance.
     - tests/test_reduce_ladders.py on the ladders of knownpad/ladder.py, which catches the flipped y3 (tests/faults/y3_sign.patch, C_far off by 200 %) and Rg in place of Rg/3 (tests/faults/rg_for_rg3.patch); reports/ladders.md. Through a tenth of the line's resistance the sinks near a driven end miss, and OpenSTA's reduction of a ladder driven from both ends misses R_pi by 100 to 308 %; each miss is a row of signoff/pending.
   * - R5
     - high
     - Magic's extresist crashes on the output driver subcell. Where it runs, the gate net is split into one net per finger, and the check of 5 % or 2 ps then passes whatever the extraction holds.
     - The whole net from the predriver to the gates is taken from one resistance extraction of the pad, with the metal tie markers taken out of a flattened copy of its GDS, so that extresist completes. Every gate is a sink with its gate capacitance, and each net is driven through the predriver's measured resistance and, to test the sink models, through the net's R_eff.
     - tests/cases/gpio_ext.spice (written by `knownpad gatenet`, rebuilt by `make test` and compared with the committed deck as a network); tests/test_gate_net.py; reports/gate-net.md. OpenSTA's pi model misses on all four nets, whose resistor networks hold loops; each miss is a row of signoff/pending.
   * - R6
     - medium
     - A disable delay that ends when PAD has moved 10 % towards a pull includes the time constant of the pull and the load. With 1 kohm at 90 pF this adds 9.5 ns.
     - The disable delay ends when the driver's current has fallen to a share of its on value (R18), with PAD held at 50 % of VDDIO by an ideal source, so neither a pull nor the load enters it.
     - knownpad/oe_n.py and knownpad/decks/disable_tran.spice.j2; tests/test_oe_n.py; the disable rows of reports/kit-comparison-tt.md for each kit load; tests/test_disable.py simulates the committed disable tables of tt:25, ss:125 and ff:-40 again. The disable runs take Gear's method, because the trapezoidal rule left a ripple on the hold source's current that at ff:-40 crossed the share again (tests/test_oe_n.py checks the method around the runs).
   * - R7
     - high
     - The CI time was never added up from its runs. Added up, it comes to about 63 minutes on 2 cores.
     - A budget from measured times is kept in reports/ci-budget.md. CI characterises one sample arc at one corner.
     - reports/ci-budget.md (a clean run of .ci/run of commit 4c292e8 took 29.5 minutes on 8 cores, projected at 36 minutes for 2 cores) and the wall time that .ci/run prints.
   * - C1
     - high
     - With a load axis of outside load only, OpenSTA adds PAD's Liberty capacitance to ``set_load`` and reads a point about 1.1 pF heavier, which is 24 % slower at light load. Subtracting the pad capacitance in Tcl cannot reach loads below the pad capacitance.
     - index_2 is the outside load plus the PAD capacitance of the same file, which is the kit's own convention. The Tcl subtraction is dropped.
     - tests/test_liberty.py reads a written file in OpenSTA and checks the lookup point. The sign-off arcs check places the whole index_2 outside PAD, so it simulates 1.96 pF more than the table point and missed the fall slew by 11.5 % on the grid and 8.3 % between points. Those two items are 'tool:' rows in signoff/pending, and tests/test_resimulate.py simulates the same two points with the table's outside load, within 5 % or 2 ps.
   * - C2
     - high
     - A disable delay that ends when the driver's current falls to a share of its on current has no value when the load holds PAD at the driven rail, because there is then no on current.
     - PAD is held at 50 % of VDDIO by an ideal source, so the driver that is on gives its whole current through it. Each edge starts from its own operating point, so the on current is the settled one. The share is the kit header's (R18). An on current under 1 mA, a current that never falls to the share, one that changes sign after the edge and passes the share the other way, and one that rises past it again are errors that name the run folder, and the disable tables are held to the 10 % kit median like the other arcs.
     - tests/test_oe_n.py (a crossing between samples, a current that stays on, on currents just under and over 1 mA, a late rise, a reversed current just past and just under the share and one that falls through zero, each with an on current of each sign, both edges from a raw file, one raw file too few or too many, a raw without the hold current or OE_N); tests/test_kit_gate.py; tests/test_disable.py.
   * - C3
     - medium
     - SDF INTERCONNECT delays taken from the gate net inside the pad give board or core wires the delay of an unrelated internal net.
     - Planned: INTERCONNECT delays come only from reductions of the design's own nets in its SPEF, matched by pin name. The gate net keeps its SPEF and its pi model as separate views.
     - Not built yet (``knownpad sdf``).
   * - C4
     - medium
     - A timed path with SDF loaded hides errors in the Liberty and the SPEF, because SDF replaces the calculated delays.
     - Planned: two OpenSTA sessions for each path, one with Liberty and SPEF only and one with Liberty and SDF, each held to 10 % against ngspice.
     - Not built yet (timed paths).
   * - R8
     - high
     - The sign-off arcs check places the whole index_2 outside PAD, so it simulates PAD's own capacitance twice at every PAD table point, at every corner.
     - index_2 stays the net total that OpenSTA and the kit look up. Each item that misses only through the double count is a 'tool:' row in signoff/pending.
     - tests/test_resimulate.py simulates every such item of the sign-off run at each corner of the library (two at tt:25, four at ss:125 and five at ff:-40) with the table's outside load, within 5 % or 2 ps, as a CI gate, in the corner's own ngspice session. The arcs check simulates no three_state_enable table (it notes the enable as shown by no allowed input sequence), so the enable cannot miss through the double count there. The same test simulates the enable at one grid point and one point between grid points of each corner with the table's outside load, and the 'tool:' row arc:OE_N-PAD:enable/signoff says why.
   * - R9
     - high
     - Three corners do not fit the CI budget on 2 cores when the pad is simulated from the unreduced extraction (about 63 minutes).
     - The characterised copy shorts metal ties under 0.05 ohm and merges parallel MOS instances (knownpad/characterised.py). The own re-simulations of each corner share one ngspice session, and the sessions of all corners start before the first test and run beside the other tests, which run at a lower priority. A raw file's vectors are read in one pass. The copy check is a developer run whose report CI holds by its digests.
     - ``knownpad copycheck`` compares one OUT to PAD point and PAD's capacitance at two biases on the reduced and the unreduced copy within 0.5 % (reports/netlist-reduction.md). tests/test_copycheck.py recomputes the SHA-256 digests that the report records (both copies, the four decks, the model library and the kit header) and holds its figures within 0.5 %, without simulating. reports/ci-budget.md gives each part in core seconds from a clean run and the sum projected for 2 cores.
   * - R10
     - medium
     - A predriver fault named by gate and drain nets can hit both devices of the last stage, or the other edge, once parallel fingers are merged.
     - The fault selects its device by model, gate net and unordered drain and source pair, and its build fails unless exactly one merged instance matches. It is caught by an own command that re-simulates a committed OUT to PAD point of middle load.
     - The ``[[fault]]`` entry in signoff/knownpad.toml with tests/faults/predriver_length.patch and tests/test_predriver_point.py. reports/predriver-fault.md gives the device and the delay change it makes.
   * - R11
     - medium
     - SDF INTERCONNECT delays or a SPEF that name the gate net inside the pad point to pins that a design holding the pad as one cell does not have.
     - INTERCONNECT delays come only from the design's own nets, matched by pin name. The gate net keeps its own SPEF and pi model.
     - Not built yet (``knownpad sdf`` and ``knownpad reduce``).
   * - R12
     - low
     - A reader that matched ``when`` by substring could take the DM = 010 group, whose text holds the configured condition, and the kit's enable and disable groups from OE_N share one ``when``.
     - The kit reader matches ``when`` exactly after removing spaces and outer parentheses, then selects by timing_type where one is given, and refuses a match of more than one group.
     - tests/test_kit.py reads the DM = 010 group apart from the configured one, refuses the two OE_N groups under one ``when`` without a timing_type, and tells the enable from the disable by it.
   * - R18
     - high
     - The disable ended at 10 % of the driver's on current, a share of the project's own definition, while the kit header states its own (``zstate_leak_threshold_pct : "0.1"``), and the tt:25 disable missed the kit by a median of 21 %.
     - The share is the header's ``zstate_leak_threshold_pct``, read by the kit header reader with the other thresholds, and a header without it, with a value that is not a number, or with a value outside (0, 100) is an error. The written Liberty states the same share in its header. The bench keeps PAD held by an ideal source, because with the kit's pull PAD moves and its own capacitance's current hides the driver's at 0.1 %.
     - tests/test_kit.py (a header without the attribute, with a value that is not a number or not finite, with 0, 100 and values past them, values just inside each end, and the real headers of tt:25, ss:125 and ff:-40). ``knownpad liberty --corners tt:25`` on KLU judged the tt:25 disable at a median of 4.54 % for the tables (4.86 % in ``knownpad compare``, reports/kit-comparison-tt.md), so it is in lib/knownpad__top_gpiov2_tt_25.lib.
   * - R19
     - high
     - ff:-40 missed the kit's OUT to PAD tables by a median of 15.2 %, and no candidate measured in reports/kit-offset-ff.md explained it. The kit's pad tables follow the kit's older model set, libs.tech/ngspice, while the views are made on libs.tech/combined, and the two sets place ff further apart than tt.
     - ``knownpad compare --models`` runs the comparison on another model library for study, and its record and report name it; ``knownpad liberty`` refuses any library but the combined one. The shift s of an arc type at a corner is the change of its signed median from the older set to the combined set there, less the same change at tt:25. The kit bound is 10 % plus \|s\|, at most 20 %, only where the older set meets 10 % at the corner and s has the sign of the combined set's offset, and knownpad/modelsets.py reads it from the committed comparisons, so the library's judgement, ``knownpad compare`` and the CI gate take the same bound.
     - tests/test_modelsets.py (s by hand on small comparisons and in both orders of the corners, the 20 % cap at s just under, at and just past 10 points, s against the offset's sign, the older set just inside and just past 10 %, a missing, garbled or mislabelled comparison, and a missing or garbled model library, which must fail); reports/kit-model-sets.md, with the comparisons of tt:25 and ff:-40 on both sets and the kit's hd inverter and buffer on both sets.
   * - F1
     - high
     - Five bidirectional pins carried no capacitance, so OpenSTA read 0 pF.
     - Each is measured with the driver and analog switches off, and the writer refuses an inout pin without one.
     - tests/test_inout_capacitance.py, against direct AC runs.
