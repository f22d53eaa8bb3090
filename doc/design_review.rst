Design review
=============

Two reviews of the plan came before the build. The first hunted failures of ordinary operation, of limits and errors, and of budgets, and gave the findings R1 to R10. The second gave six cases, S1 to S6, found by reading the plan. Each row below says what the project did with a finding and which test or run covers it. A row that is not built yet names the part of the specification that will cover it, and that part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A clock edge on which the output cannot toggle (DFFHQNx1 CLK fall) has no "output toggles" case, so a recipe either loses the point or measures the held case twice.
     - high
     - Cases are defined per edge by the node that faces the pin. The clock's other edge uses the latch that opens, and an edge on which no state moves the facing node has one case, reported as such (DHLx1 CLK fall).
     - ``Recipes/FacingNode.EveryCaseAtTypical`` simulates every case of DFFHQNx1, DHLx1, DLLx1, ICGx1 and DFFASRHQNx1 at TT, DFFHQNx1 CLK fall and DFFASRHQNx1 RESETN rise included. The limits are tested just past 90 % and 10 % in ``unit_session.cc``. SDFHx1 has no recipe on the main line yet.
   * - R2
     - ICGx1 ENA drives a NOR2 with SE, whose output switches on every ENA edge while SE is low, so the held case holds nothing.
     - medium
     - ENA is held with SE high and switched with SE low, and SE the other way round.
     - ``Recipes/FacingNode.EveryCaseAtTypical`` on every ICGx1 case at TT (ENA and SE each switching with the other enable low and held with it high), and ``Histories.ClockGateEnableHeldWithScanLowFails``: an ENA edge with SE low, measured as held, fails the facing-node check.
   * - R3
     - A scalar ``alter`` of the supply leaves a PWL supply at the deck's level, so a point runs at another supply than it is filed at.
     - high
     - Every source is written in terms of ``vdd``, set with ``alterparam`` and ``reset``. v(VDD) and every held input must be within 1 mV of the intended level before each ramp. Solver options are ``.options`` of the circuit.
     - ``Cells/CellSession.ExtremePointsAgainstEachAlone`` (SS 0.55 V -40 C and FF 0.85 V 125 C in one session against each alone, 0.1 %) and the level tests of ``unit_session.cc``.
   * - R4
     - A training point that aborts twice dropped its cell from every library and ended CI open.
     - high
     - A failed point is recorded without a value, fails ``thrycap accuracy`` and every figure that it feeds, and is never a pending omission.
     - The records and check code are covered by ``unit_records.cc``. ``Failures.AbortedPointFailsTheCheck`` applies ``tests/faults/session_abort_ss_m40.patch`` to a copy, whose transients at SS and -40 C stop after 1 ps, runs DHLx1 at tt_0p70v_25c and SS 0.55 V -40 C, and requires ``thrycap accuracy`` to fail naming the cell, pin, edge, case and point of every failed case and no other, with no figure.
   * - R5
     - With the default ``chgtol`` of 1e-14 C the step control accepts charge errors of the size of the result (about 3e-16 C).
     - high
     - ``chgtol``, ``reltol`` and the step inside a ramp are set explicitly, chosen by a convergence test.
     - ``Cells/CellSession.ConvergenceAtTheExtremes`` at SS 0.55 V 125 C and FF 0.85 V -40 C, and ``Method.GateAgainstFineStepReference``.
   * - R6
     - The CI budget left out signoff, the benches and the fault copies.
     - high
     - Fault builds remake only the faulted cell at the corners their check reads, sessions are short, and CI prints each stage's time.
     - ``make check`` prints the time of each stage, and ``.ci/budget`` runs ``.ci/run`` on a fresh clone on two cores from an empty cache into the report "CI on two cores". At commit 54f5a53 it took 3350 s (test 1019, models 395, plans 1080, signoff 766), past the 45-minute budget. With points of short histories alone, the sweep out of CI, no random or Sobol plan and both signoff configurations, it took 2383 s at commit 28129b2 (test 756, models 139, signoff 1391).
   * - R7
     - The budget figure counted training points, so a retried point could never fail it.
     - medium
     - Every record counts the transients that fed it, retries included.
     - ``thrycap accuracy --predicted`` prints ``max_transients_per_pin`` from the training records of the predicted cells for the spec row ``budget`` (at most 30). ``HeldoutFigures.MostTransientsInEitherOrder``: three retries on one cell's D read 30, four on the other's read 31, in both orders of the cells, and ``Budget.*`` on the count itself.
   * - R8
     - A swap of supply and temperature planted in a shared row builder changes no prediction.
     - medium
     - The patch changes the training records only. The report "Response models over supply, temperature and corner" gives the largest difference between a case's supply and temperature slopes at the centre as 0.0624 fF a coded unit for DHLx1 and 0.0612 for DLLx1, both on the settled case of V4, and 0.0598 for DFFHQNx1. The held-out row judges DFFHQNx1 alone in this release, so the patch goes on DFFHQNx1, the cell of the largest difference among those that the row judges.
     - ``tests/faults/dffhqnx1_swapped_columns.patch``, which signoff's fault ``swapped_columns`` must catch on the spec row ``heldout``, and ``Surrogate.SwappedColumnsMissTheHeldOutBound``, which fits the same records of an exact quadratic with the clean program (ratio below 1e-6) and with a copy built with the patch (past 1).
   * - R9
     - ``report_net`` prints two digits and a range, so a 0.1 % comparison fails.
     - medium
     - ``report_net -digits 6``, each load's upper figure against its ``capacitance`` and its lower against its lowest range value. The net's figures are not the sums of the loads' figures where the pins are least or greatest on different edges: OpenSTA adds one edge at a time, and on the predicted sample's net of three DFFHQNx1 D pins (least on the rise, 0.462642 fF) and three CLK pins (least on the fall, 0.452501 fF) it printed a lower figure of 2.748243 fF, the fall sum, where the sum of the loads' least values is 2.745429 fF, 0.10 % away. The net's lower figure is compared with the lesser of the two edges' sums of range minima, and its upper with the greater of their sums of maxima.
     - ``NetLoad.*`` on both committed samples (the measured corner's net of the three cells and the predicted corner's net of six DFFHQNx1 pins), a pin 0.2 % off on each, and ``NetLoadCompare.NetFiguresAreSumsOfOneEdge`` (both orders of the loads, and the sum of the loads' least values missing).
   * - R10
     - The Miller fault's test read no recipe and passed on the faulty copy.
     - medium
     - A hand-written DHLx1 testbench in ``tests/cases/`` is compared with the reported Miller part, and the facing-node check also fails the faulty case.
     - ``MillerPart.DHLx1DataAgainstHandWrittenTestbench`` and the faults ``miller_opaque_rebuilt`` and ``miller_opaque_testbench``, which signoff catches on the faulty copy.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 20 34

   * - id
     - case
     - verdict
     - what stands
   * - S1
     - The six predicted corners are never compared with SPICE, because the direct benches run only at the signoff corners and all three of those are measured.
     - fixed
     - The predicted corners are a signoff configuration of their own, ``signoff/thrycap_predicted.toml``, with the direct bench of every predicted cell at all six corners (D4). They hold DFFHQNx1 and DFFASRHQNx1, because the latches' and SDFHx1's settled values lie outside their models' ranges at ss_0p60v_m40c (G1, Y4). Signoff's logic and arcs checks reach the DC operating point at the two corners of -40 C by ngspice's transient operating point with a finer step (W9).
   * - S2
     - The held-out and budget limits have no row in the locked table, so a model past them still signs off.
     - fixed
     - ``signoff/thrycap.toml`` holds the rows ``heldout`` (at most 1.0) and ``budget`` (at most 30) on the bench ``accuracy``, which runs ``thrycap accuracy`` with the predicted cells (Makefile, ``PREDICTED_CELLS``). A cell whose model misses at a held-out point is left out of that list and of every predicted corner, and stands in ``signoff/pending`` by name with its error; in this release that is both latches (V4).
   * - S3
     - DLLx1, ICGx1, SDFHx1 and DFFASRHQNx1 have no direct row, so a wrong netlist or recipe on them could ship.
     - partly fixed
     - DLLx1 has its ``direct_dllx1`` bench and spec row in ``signoff/thrycap.toml``. ICGx1, SDFHx1 and DFFASRHQNx1 are not in the library, and their rows in ``signoff/pending`` say why.
   * - S4
     - No gate times a path, so the libraries are never shown to give the right delays.
     - fixed
     - ``thrycap paths`` times the kit's BUFx2 into every input pin of the library's cells (sixteen loads, four of each pin) in OpenSTA and in ngspice, for both edges, and fails when a library cell's input pin is not on the net. The locked row ``timed_path`` holds the worst error to 10 % of the ngspice delay at every signoff corner. ``make liberty`` and ``thrycap paths`` at commit 421c87c8423e gave 7.42 % at tt_0p70v_25c (OpenSTA 41.26 ps, ngspice 38.41 ps on the rise), 6.55 % at ff_0p77v_0c and 5.71 % at ss_0p63v_100c. The 5 % or 2 ps bar stays as the project's own goal in the stretch row ``timed_path_point``, printed and not gating, and the same run gave a share of 1.42 of it at tt_0p70v_25c, 1.14 at ss_0p63v_100c and 0.97 at ff_0p77v_0c. The kit's buffer table alone, timed into a capacitor of the written load, stays within 0.4. The written figure is charge over swing between the slew thresholds, while the delay sees the charge up to the 50 % point, which is about a fifth smaller because the pins' gate capacitance is lower in the first half of the swing. A probe of DFFHQNx1 at tt_0p70v_25c with the charge taken from the start of the ramp to 50 % gave D 0.444 fF and CLK 0.342 fF, 20 % and 28 % below the kit's figures, so such a figure would bring the kit median near its 25 % limit. The same OpenSTA run with the kit's SEQ library for the loads misses by 1.86, and OpenSTA gave the same delays with receiver capacitance added to the pins, because it does not read it for an NLDM driver. No single NLDM pin capacitance was found that meets both the goal and the kit median.
   * - S5
     - SE of SDFHx1 has two opposite switching cases (selected data rising or falling), and one of them can make the held case the larger.
     - not built yet
     - The case holds. A probe session (``thrycap session`` at tt_0p70v_25c with two draft SDFHx1 recipes, one for each polarity) gave SE rise 0.972 fF with D low and SI high and 0.829 fF with D high and SI low, and the held case itself moved by 0.082 fF between D = SI = 0 and D = SI = 1. The SDFHx1 recipe is to measure SE switching with both polarities and held at both levels on each edge, and to take the range over all of them. The rule is in the SDFHx1 row of ``signoff/pending``.
   * - S6
     - A permanent pending row for the substituted asynchronous flop would block every release.
     - fixed
     - The row for DFFASRHQNx1 stands only until the cell is built and passes. The README keeps the name mapping.

Review of the first landing
---------------------------

The first landing was tried as a new user would try it: a clean clone, ``.ci/run`` with an empty HOME, and ``signoff run``. Each case below was run and seen on that landing, and each fix comes with a test that plants the case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - The specification bounds a whole timed path at 10 %, but the timed path was only a stretch row against the 5 % or 2 ps bar of a point, and its net held a fixed set of pins that would not follow the library.
     - high
     - ``thrycap paths`` prints ``worst_error_pct``, the worst edge's error as a percentage of the ngspice delay, for the locked row ``timed_path`` (at most 10 % at every signoff corner). The 5 % or 2 ps share stays as the stretch row ``timed_path_point``. Every input pin of every cell in ``[library]`` must be a load on the net, in the case that its written capacitance takes, and a run fails naming the cell and pin that is not.
     - ``unit_paths.cc``: a delay pair at 10.01 % and 9.99 % on both sides of the ngspice delay, the two edges unequal in both orders, garbled and missing OpenSTA and ngspice lines, the figure of 41.26 against 38.41 ps (7.42 %) against a hand calculation, and a netlist lacking one cell's pin. The run at commit 421c87c8423e gave 7.42 %, 6.55 % and 5.71 % at the three kit corners.
   * - U2
     - Two ``thrycap session`` runs into one ``--out`` folder overwrote each other's decks, both ended 0, and the surviving ``records.json`` could carry one point's label with the other's values (DHLx1 at tt 0.7 V -40 C and 125 C).
     - high
     - A session locks its run folder (``flock`` on ``session.lock``, released by the kernel however the process ends) and a second session into it is refused. Each point block of the output echoes its process, supply and temperature, and a block that names another point than the one written at its place fails the session.
     - ``FolderLock.SecondSessionInTheFolderFails``, ``PointLabels.*`` and ``ParseOutput.BlockLabel``.
   * - U3
     - A record deleted from ``records.json`` collapsed a range silently (``rise_capacitance_range (0.518738, 0.518738)`` where a clean run gives (0.504639, 0.518738)), and ``liberty``, ``check`` and ``make liberty`` ended 0.
     - high
     - One reader, ``cell_records``, serves ``liberty``, ``check`` and ``report``. It requires exactly one record of every case of the recipe at the corner and fails naming the file, cell, pin, edge, case and corner.
     - ``CellRecords.MissingCaseIsNamed``, ``CellRecords.AbsentCornerIsNamed`` and ``CellRecords.RepeatedOrForeignRecordFails``.
   * - U4
     - A valid but changed slew threshold in the kit's header was written beside values measured at the old one (30 % written next to 10 % values).
     - high
     - Every record carries the eight thresholds that it was measured with, and reading refuses records whose thresholds differ from the header that the library is written with. Sessions depend on the kit files that they read (``thrycap kit`` lists them for Make), so a changed header runs them again.
     - ``CellRecords.OtherThresholdsRefused``, ``RecordsJson.RecordWithoutThresholdsFails`` and the header case of ``MakeRules.RemakeWhatIsMissingOrFailed``.
   * - U5
     - ``thrycap session`` without ``--out`` overwrote the project's records. After ``rm build/runs/CELL/records.json``, ``make liberty`` had nothing to do, because ``.SECONDARY`` made every file intermediate. Failed records stayed after the cause was fixed.
     - medium
     - ``--out`` is required. The Makefile marks every file as not intermediate, and a session that leaves a failed point writes ``build/runs/CELL/failed``, whose presence makes the next ``make liberty`` run the session again.
     - ``MakeRules.RemakeWhatIsMissingOrFailed`` (a deleted record file, a failed point, the run after it) and ``CommandLine.Refusals``.
   * - U6
     - A facing node that is not a net of the prepared netlist (a recipe typo) was reported as a failed point after the whole session, and ``make liberty`` ended 0.
     - medium
     - The session plan reads the nets of the cell's own subcircuit and refuses a facing node that is not one of them, naming the node, the pin and edge and the recipe, before any deck is written.
     - ``SessionPlan.MisspeltFacingNodeRefused`` and ``SubcktNets.*``.
   * - U7
     - Points outside the model's range (``tt:0:25``, ``tt:-0.7:25``, ``tt:0.7:500``) ran and failed with NaN or a singular matrix. Unknown flags were ignored. A corner name took ``m40`` while ``--point`` refused it.
     - low
     - Every point must lie in the sampling space (0.55 to 0.85 V, -40 to 125 C, process tt, ff or ss) and is refused with a message that names it. Each command lists the options it takes and refuses any other. Corner names and ``--point`` read the temperature with one function that takes both ``m40`` and ``-40``.
     - ``CheckPoint.*`` (each limit just inside and just outside), ``Temperature.MinusSpeltEitherWay`` and ``CommandLine.Refusals``.
   * - U8
     - A hard kill during the merge left a 0-byte library that the next ``make liberty`` kept.
     - medium
     - The merge writes a file of its own run beside the library (``thrycap_CORNER.lib.partial.PID``) and moves it into place only when complete (W4).
     - The killed-merge case of ``MakeRules.RemakeWhatIsMissingOrFailed``, which kills make's process group during the merge.
   * - U9
     - Editing a test file ran every ngspice session again, because the Makefile counted ``tests/`` among the program's sources.
     - low
     - The program depends on ``src/`` and ``CMakeLists.txt`` only, and the test programs on ``tests/`` as well.
     - The test-source case of ``MakeRules.RemakeWhatIsMissingOrFailed``.

Histories and the settled state
-------------------------------

An independent testbench at ten points and a change of ``period_ps`` showed that each case was one stimulus whose value depended on the recipe's order and timing. A reviewer then worked the planned change through by reading and gave H1 to H5. The rows below say what was built for each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - Reached by other orders than the recipe's, DFFHQNx1 and DHLx1 D rise held were 16 to 19 % lower (the n-stack node at 0 V instead of precharged), DHLx1 D fall held 6 to 7 % higher, DFFHQNx1 D fall held 6 % lower, and DFFHQNx1 CLK rise 0.4 to 0.7 % above the written figure with QN rising.
     - high
     - Every case is measured over its histories: each floating node of the facing stage at each level it can reach, and each switching case with the facing node going each way the cell allows. The new recipes hold 14 (DHLx1) and 18 (DFFHQNx1) short cases. At tt_0p70v_25c DHLx1 D rise now spans 0.4272 to 0.5249 fF, and DFFHQNx1 CLK rise reaches 0.4458 fF with QN rising.
     - ``Recipes/FacingNode.EveryCaseAtTypical`` (facing node and floating classes at TT), ``KitCorners/HistorySweep.*`` (every window of three earlier events at the kit corners within the written range).
   * - V2
     - A longer event spacing moved SS 0.55 V 125 C D rise held from 0.4648 fF (200 ps) to 0.4168 fF (100 ns), and the idle cost 33 s a microsecond because the 20 ps print step of ``tran`` also capped the largest step.
     - high
     - Two named states. Short cases keep the 200 ps spacing and make up a point. The settled cases are measured after idles in the sweep's idle decks alone (G1, G2), with a largest step chosen per cell by Newton iterations.
     - ``Timeline.SettledAfterOneIdle``, ``Timeline.IdleKeepsTheShortStimulus``, ``SweepPlan.IdleDeckTakesTheRecipesStep``, ``Cells/CellSession.ConvergenceAtTheExtremes`` (half the largest step too).
   * - H1
     - One converged spacing for every event would erase the histories, so the sweep could not fail and the short values that a clocked pin sees would be measured nowhere.
     - high
     - Idles go only before measured edges of the settle section, and the histories and the walk run at 200 ps.
     - ``Histories.LatchDataHeldDiffersShortAndAgreesSettled``: at SS 0.55 V 125 C the two DHLx1 D rise held histories differ by more than 5 % at 200 ps and agree within 0.25 % after an idle of 10 us.
   * - H2
     - Some histories cannot be set up (every CLK rise of DHLx1 opens the latch, the storage node is the inverse of D while transparent), so a recipe written to the letter would fail every point.
     - medium
     - Recipes name the floating nodes of each facing stage and their rails, declare every history that cannot be set up with its reason, and the reader refuses a gap that is not declared.
     - ``Recipe.FloatingLevelGap``, ``Recipe.DirectionGap``, ``Recipe.UnreachableWithoutReason`` and the other recipe cases, and ``Histories.ForcedUnreachableDirectionFails`` (a direction declared unreachable, forced, fails the facing-node check).
   * - H3
     - A doubling test passes while values still drift, and a case that never converges would keep its last value.
     - high
     - Replaced by G1. No idle is taken as the settled one: every settled case is measured after each of 1 ns, 100 ns and 10 us at nine corners and one held-out point, and each value is held against the written range.
     - ``SweepMisses.*``, ``Evaluate.SettledCasesCarryTheirIdle`` and the committed sweep reports. The rules of rest and their tests were removed with the settling section.
   * - H4
     - A swept value below the written range could stand on the pending list while the wrong range ships.
     - high
     - ``thrycap liberty`` judges the committed sweep report against the written range at every kit corner that the session ran, and at the predicted points for a predicted cell, and leaves the cell out of every library on a miss, naming the worst. The direct benches run the same walk.
     - ``Histories.MissingHistoryLeavesTheLatchOut`` applies ``tests/faults/dhlx1_no_toggle_history.patch`` to a copy and requires DHLx1 left out with the miss named (the walk's 0.4272 fF against 0.5067 to 0.5188 fF at tt_0p70v_25c), and ``SweepMisses.*`` tests the limit in both regimes.
   * - H5
     - With the print step as the largest step, eight idles of 0.1 us cost about 53 s a point.
     - high
     - An explicit largest step, one idle for each static state, every case in one transient per point, and no operating-point start. The idles have since left the points (G2).
     - The cost of a point of every cell is measured by ``make report`` and given in the report "Input capacitance at the kit's corners", section Cost of a point.
   * - V3
     - Both settling tests pass at the first idle wherever leakage cannot move a node measurably within it. A probe of DHLx1 D rise held found the value still 2 to 15 % from its end point at 25 C and -40 C (the nodes settle in about 10 us at 25 C and well over 100 us at -40 C), and a node that charges in subthreshold through a conducting device drifts by about the same voltage in every decade, so it never passes.
     - medium
     - Closed by G1. No rule of rest is applied: every settled case, switching ones after a transparent phase included, is measured after each idle and held against the written range. The histories that leave a stack node coupled above vdd are still measured short only, because that node drifts for microseconds at -40 C.
     - The committed sweep reports. DFFHQNx1 D rise after 10 us at tt_0p70v_25c lies within its written range there (``reports/sweep/DFFHQNx1.md``).

   * - V4
     - An idle of 1 ns is taken as at rest when its watched nodes move less than 1 mV over its last half, which is a drift of up to 2 mV a nanosecond, so a node that leakage is still moving passes there. The settled value then jumps where the accepted idle changes from 1 ns to 10 us. In the held-out runs of ``make study`` at commit 1542fbf, DLLx1 D rise held (settled, closed on D low) at tt 0.7986 V 80.57 C moved its n-stack node by 0.812 mV, 72.0 mV and 0.006 mV over the last halves of the three idles and read 0.5429, 0.5266 and 0.4743 fF; the first was taken. The quadratic model cannot follow such a step, and both latches miss at the held-out points on that case: DHLx1 by 5.56 % (ratio 1.112) and DLLx1 by 6.14 % (ratio 1.228).
     - medium
     - still open. Taking the node test at the last idle only, and the agreement of the values at T and 100 T below it, removes the step: the ngspice output of the same runs, evaluated again under that rule outside the program, gives the latches' worst ratios 0.855 (DLLx1) and 0.784 (DHLx1). But 19, 28 and 41 settled values of DLLx1, DHLx1 and DFFHQNx1 in their Latin hypercube and held-out runs then do not settle within 10 us (nodes still moving by up to 130 mV over its last half, at points from -37 C to 40 C), and each would fail its point. The fix needs longer idles, which cost what the budget cannot carry today (H5). Both latches are left out of the predicted corners and the held-out row judges DFFHQNx1 only.
     - Closed by G1, which writes no settled value. ``make sweep`` runs its idle decks at tt 0.7986 V 80.57 C, the held-out point where the settled value jumped between idles, and they read DLLx1 D rise held (settled, closed on D low) at 0.5429, 0.5265 and 0.4743 fF after 1 ns, 100 ns and 10 us, all within the range of 0.4623 to 0.5661 fF that its model gives there (``reports/sweep/DLLx1.md``), and the latches' models meet the held-out bound (G1). ``Miss.SettledRate`` and the rows ``thrycap-scope:settled_rate`` and ``thrycap-scope:settled_transparent`` went with the rule.

The clock gate and the timed nets
---------------------------------

ICGx1 was built with its histories and failed the timed-path gate in CI. The cases below were run on that build.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - One timed net carried every pin of the library, so the excess of charge over swing above the charge that the delay sees (about a fifth, S4) added up over every cell. The three cells of this release gave 9.55 % at tt_0p70v_25c on that net of 24 loads, and 13.41 % with ICGx1's twelve loads added (``thrycap paths`` of commits 82ddcfa and ff8268d), so any further cell would have missed the gate whatever its model, and the miss could not be laid to a cell.
     - high
     - One kit BUFx2 and one net for each library cell, loaded by four of each of its input pins, with the worst edge of every net as the figure. The gate's limit is unchanged. The three cells gave a worst error of 5.56 % at tt_0p70v_25c on their own nets, 4.57 % at ss_0p63v_100c and 4.81 % at ff_0p77v_0c (``thrycap paths`` at commit 2dba048). A lighter net gives a wrong pin more weight, because the net's delay is shorter.
     - ``TimedPath.DoubledPinMissesOnItsCellsNet`` (DHLx1 D doubled in a copy of the committed sample misses on DHLx1's net while the other nets pass), and ``PathLoads.*``: a missing pin, a pin tied off, a cell with no net, a net of two cells, a cell on two nets, a cell outside the library and a driver off the input or shared, each failing by name.
   * - T2
     - On a net of its own ICGx1 still misses: 12.16 % at tt_0p70v_25c (OpenSTA 49.81 ps, ngspice 44.41 ps on the rise), 10.98 % at ff_0p77v_0c and 10.25 % at ss_0p63v_100c. Its CLK pin is written at 2.2 fF, charge over swing with GCLK switching, and ngspice's delay matches a capacitor of about three quarters of the net's written load, where the other cells' nets match about four fifths.
     - high
     - still open. ICGx1 keeps its recipe, Liberty writer support and tests and is left out of the library, and its row in ``signoff/pending`` gives the error. No NLDM figure within the measurement method was found that times it within 10 %.
     - Not covered by a gate while the cell is out. The figures are from ``thrycap paths`` of commit ff8268d with the net reduced to the twelve ICGx1 loads.
   * - T3
     - The history sweep of a cell with four inputs walks 4096 windows (about 820 ns of events 200 ps apart). ``thrycap sweep`` of a draft SDFHx1 recipe at tt_0p70v_25c ran the first 20 ns of the walk in 73 s on one core (16347 time points at 4.5 ms each, seven Newton iterations a point), so one corner takes about 50 minutes and the three kit corners two and a half hours, in ``make liberty`` and again in the direct benches. With ``reltol`` at 1e-3 the same 20 ns took 17 s, still about 12 minutes a corner. The extraction of SDFHx1 holds four resistors of 1e-5 ohm, one of them inside a p-stack net that floats, and with that resistor raised to 1 milliohm in a copy of the netlist Newton took three iterations a time point and the 20 ns took 25 s. With that change the whole sweep took 29 to 35 minutes a corner on one core (branch sdfh, commit f6fb621), about half of it at tt in ngspice's evaluation of the measure statements after the transient, while the architecture changes nothing in the kit's netlist.
     - high
     - The measure statements went (X3) and the walk runs in pieces side by side (X4). SDFHx1 has its committed sweep report, and its walk costs 1065 to 1357 s a corner on one core. SDFHx1 and DFFASRHQNx1 are still left out of the library, and their rows in ``signoff/pending`` say what each lacks.
     - Not covered by a gate. The figures are from ngspice runs of the sweep deck that ``thrycap sweep`` wrote.

Timed-path figures by commit
----------------------------

``thrycap paths`` at commit 2dba048, on the libraries of that commit's ``make liberty``, with a net of its own for each library cell (T1), gave these figures for the worst net and edge of each corner.

==============  ===============  ============  ============  ===============  ===========
corner          net, edge        OpenSTA (ps)  ngspice (ps)  worst error (%)  worst ratio
==============  ===============  ============  ============  ===============  ===========
tt_0p70v_25c    DLLx1, fall      35.15         33.30         5.56             0.93
ff_0p77v_0c     DFFHQNx1, fall   27.39         26.14         4.81             0.63
ss_0p63v_100c   DLLx1, rise      44.07         42.15         4.57             0.91
==============  ===============  ============  ============  ===============  ===========

Before the nets were split, one net carried every pin. The libraries with every history and settled state gave 7.68 %, 6.77 % and 6.07 % on it with two cells (``signoff run`` at commit 3047d12dbdd4), and 9.55 % at tt_0p70v_25c with DLLx1 added (commit 82ddcfa). The first landing's libraries, without the histories (commit 421c87c8423e), gave 7.42 %, 6.55 % and 5.71 %. On those libraries the held case of the DHLx1 D and CLK loads at SS was larger than the switching case in which the timed net makes them rise, by 0.0024 fF and 0.0001 fF.

The settled state and the sweep's cost
--------------------------------------

Two reviewers worked the settling design through, the first by reading and by ngspice runs of the prepared DFFHQNx1 netlist (D1 to D5), the second against a fixed idle (G1 to G3). Settled values became a check on the written range rather than written figures, and the whole sweep left CI for committed reports.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - An operating point with nodesets on the storage nodes converged to the other stored state of DFFHQNx1 at TT 0.70 V 25 C and FF 0.77 V, and found no solution at FF 0.85 V -40 C and SS 0.55 V -40 C, with ``.ic``, gmin stepping or rshunt too.
     - high
     - No operating-point start. Every transient keeps its supply ramp with ``uic``, and the settled values are measured after idles in ``make sweep``.
     - The committed sweep reports, whose idle decks run at -40 C at ss_0p60v_m40c and ff_0p85v_m40c for every cell, and ``SweepReportSample.*``, which reruns the walks and the idle decks at tt_0p70v_25c in CI.
   * - D2
     - Copies of the cell in one circuit, one a settled state, multiplied the cost of a point (3.7 s with one copy of DFFHQNx1, 61.5 s with twelve).
     - high
     - No copies and no idle in a point. A point is one transient of the short section.
     - The report "Input capacitance at the kit's corners", Cost of a point (``make report`` at commit 84483051d4ff, median of five runs on one core): one point at tt_0p70v_25c took 4.9 s for DFFHQNx1 (budget 5 s), 2.6 s for DHLx1 and 2.4 s for DLLx1, against 23.8, 22.3 and 59.7 s for the program of commit f6b483327111, timed in the same run.
   * - D3
     - The four-input walk (4096 windows) costs 15 to 17.5 CPU minutes a corner even without measure statements, which CI on two cores cannot carry.
     - high
     - ``make sweep`` runs every walk and idle and commits ``reports/sweep/CELL.md`` with the digest of every deck. CI recomputes the digests and reruns a fixed sample. The random and Sobol plans left CI for ``make study``. Charges are read from raw vectors, and the walk runs in pieces of the recipe's ``walk_piece_windows`` under the sweep's own option set (X3, X4). SDFHx1's walk took 1065 to 1357 s a corner on one core in 16 pieces, and CI's sample of four cells 5.4 minutes on two workers (the report "Input capacitance at the kit's corners", Cost of the sweep).
     - ``SweepReportDigests.*``, ``SweepReportSample.*``, ``SweepDigests.ChangedInputsChangeTheDigests`` (a changed line of the recipe, the netlist and a deck template, each in a copy, and another ngspice version line), ``SweepReport.RerunWithinAQuarterPercent`` (a value edited by 1 % fails), and the stage times in the report "CI on two cores".
   * - D4
     - CI ran only the kit-corner configuration, so a value written 10 % off at a predicted corner would pass.
     - high
     - ``make check`` runs ``signoff run`` on ``signoff/thrycap.toml`` and on ``signoff/thrycap_predicted.toml``, which includes the locked limits of the six predicted corners and the direct bench of each predicted cell, and fails when either fails. The spec row ``predicted``, which compared the same figures with a session on Thrycap's own netlist preparation, went.
     - The fault ``predicted_value_scaled`` of the predicted configuration (``tests/faults/dffhqnx1_predicted_scaled.patch``: DFFHQNx1 D written 10 % high at ff_0p85v_125c) must fail ``spec:direct_dffhqnx1``.
   * - D5
     - A supply ramp from 0 V contradicts an operating-point start, with every node set high on the wrong side at t = 0.
     - medium
     - No operating point is solved (D1).
     - No test of its own. D1's cover the start.
   * - G1
     - A fixed idle of 1 us does not make the settled value smooth. At TT 0.70 V the floating node of DLLx1 sits at 0.44 V after a 1 us idle at -40 C and at its leakage balance from 59 C up. DLLx1 D rise held drops about 7 % across a knee in temperature, and a quadratic fitted to 27 Latin hypercube points of it missed held-out points by up to 6.69 %.
     - high
     - Settled values are neither written nor fitted. The written range comes from the short histories, and ``make sweep`` holds every settled case after 1 ns, 100 ns and 10 us at nine corners and one held-out point against it. A miss at a point where the cell is written leaves it out of every library. Where a cell would be written only from its model, a value outside the model's range keeps the cell out of the predicted corners.
     - ``make study`` at this release: the Latin hypercube quadratic models' worst held-out ratios are 0.258 (DFFHQNx1), 0.375 (DHLx1) and 0.370 (DLLx1) (``reports/surrogate.md``). The committed sweep reports find no miss where a cell is written. At ss_0p60v_m40c the latches' settled D rise held after a long transparent phase lies above their models' ranges (ratios 1.010 and 1.065), so both are left out of the predicted corners and stand in ``signoff/pending`` with those errors.
   * - G2
     - Idles broke the point budget: one DLLx1 point took 67 s and one DFFHQNx1 point 17.4 s, each with an 80.8 us transient, and ngspice cut its step by eight after failed solves through a 10 us idle even with the node at rest.
     - high
     - No idle in a point or a direct bench. The idles run only in ``make sweep``, each deck with the largest step of fewest Newton iterations over the 10 us idle deck at three points, given in the recipe as ``idle_step_ns``: 10 ns for DFFHQNx1 and DHLx1, 3 ns for DLLx1.
     - The committed trials ``reports/sweep/CELL_idle_steps.md`` of ``make idle-steps``, which ``make sweep`` and ``IdleSteps.RecipesTakeTheCommittedChoice`` check against the recipe, and the Cost of a point (D2).
   * - G3
     - From the measured 3350 s, CI would pass 60 minutes once the new cells' sessions, their sweeps and the second signoff configuration entered.
     - high
     - Every walk and idle runs in ``make sweep``, and CI reruns the walks at the kit corners and the idle decks at tt_0p70v_25c. The window count is every window of three earlier events before each measured edge, stated once in the reference manual. Each CI stage's time on two cores is kept in the report "CI on two cores".
     - ``.ci/budget`` under ``taskset -c 0,1`` from an empty cache (``reports/ci_budget.md``).

Results that could still be silently wrong
------------------------------------------

A probe of the program at commit f6b4833 found four results that a user could take as good with exit status 0, and three smaller faults. Bringing the predicted corners under signoff found two more. Each row plants its case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - A ``value_ff`` edited by hand in ``build/cache/DIGEST.json`` went into the Liberty with exit status 0 (``rise_capacitance_range (0.43522, 1.32975)``).
     - high
     - Each entry stores the SHA-256 of its records, as compact JSON, when it is written. An entry with no digest, a malformed one, or one that its records do not match stops the session with an error naming the file. The entry format is 3, so older entries miss.
     - ``CacheKey.EntryMustMatchItsDigest`` (a value edited by 1e-6 fF, the digest removed or garbled), ``CacheKey.SessionStopsAtAnEditedEntry`` (through ``run_session``), ``CacheKey.GarbledEntryIsAnError``.
   * - W2
     - A misspelt recipe key (``cell_atributes`` under ``[liberty]``) was dropped, and the library came out unchanged with exit status 0.
     - high
     - Every table of a recipe accepts only the keys that its reader knows (edges, floating nodes and outputs where a table is keyed by name) and refuses any other, naming the file and the key. A list of tables given as a value or a single table is refused. Liberty attribute tables are written as given and hold no fixed list.
     - ``Recipe.MisspeltLibertyKey``, ``Recipe.UnknownTopLevelKey``, ``Recipe.UnknownStepKey``, ``Recipe.UnknownSettleKey``, ``Recipe.UnknownUnreachableKey``, ``Recipe.UnknownKeyInEveryOtherTable``, ``Recipe.ListOfTablesGivenOtherwise``, ``Recipe.EveryRecipeReads``.
   * - W3
     - After PDK_ROOT or FLOW_HOME changed, ``make liberty`` rebuilt nothing and ended 0, because ``build/kit.mk`` still listed the old kit's files, and another kit's files can be older than the outputs anyway. The library kept the old header's thresholds.
     - high
     - ``build/kit.roots`` holds each root as named and as resolved, rewritten only when either changes. ``build/kit.mk`` depends on it, and it joins the kit files that every stage depends on.
     - The kit cases of ``MakeRules.RemakeWhatIsMissingOrFailed``: another PDK_ROOT, then another FLOW_HOME, then the first kit again, each with its old file times, remake ``build/kit.mk`` and rerun every session; the same roots again run none.
   * - W4
     - Two ``make liberty`` runs that both reached a corner's merge shared ``thrycap_CORNER.lib.partial``. The second run's move failed, and ``.DELETE_ON_ERROR`` deleted the library that the first run had reported as made.
     - medium
     - Each merge writes a file of its own run (``.partial.PID``) beside the library and moves it into place. A failed merge removes only its own file, and the merged libraries are precious, so Make never deletes one that another run moved into place. ``build/kit.mk`` and ``build/sweep.mk`` are written the same way.
     - The merge cases of ``MakeRules.RemakeWhatIsMissingOrFailed``: two merges started together both end 0 with the library whole, a merge that fails while another run's library stands leaves it in place, and the killed merge still leaves no library.
   * - W5
     - ``make liberty CORNERS=tt_0p75v_50c`` handed the program ``.`` as the corner and failed with "corner name '.' is not of the form".
     - low
     - The Makefile refuses a CORNERS entry that is not a kit corner, and a PREDICTED_CORNERS entry that is not a predicted corner, naming it, before anything runs.
     - The refused-corner cases of ``MakeRules.RemakeWhatIsMissingOrFailed`` (``CORNERS=tt_0p75v_50c`` and ``PREDICTED_CORNERS=tt_0p85v_25c``: non-zero exit, the name in the message, no session started).
   * - W6
     - A ``thrycap session`` killed with SIGKILL left its ngspice running in the run folder. A later session in that folder ran beside it, and its output gained the orphan's tail (an extra ``thrycap end 1``).
     - medium
     - ngspice runs as thrycap's own child (fork and exec, the shell replaced by ``exec``). It is killed by ``PR_SET_PDEATHSIG`` when thrycap dies, and it keeps the folder lock's descriptor, so the lock holds until it has ended. ``run_tool`` keeps its output file, exit status and "could not be run" error for OpenSTA, Yosys and ``ngspice -v``.
     - ``Session.KilledSessionLeavesNoNgspice`` (``tests/scripts/killed_session.sh``: thrycap killed during a transient, ngspice gone within 20 polls, and the next session's output holds its own blocks alone), ``FolderLock.ToolKeepsTheLock``, ``RunTool.*``.
   * - W7
     - A netlist whose ``.include`` names a missing file, or a model that does not parse, failed every point, and ``thrycap session`` ended 0. With a garbled SS model beside a good TT one, ngspice ran the SS point on the TT circuit, and it passed with TT values under its own label.
     - high
     - A complaint outside the point blocks, before a point's block, fails that point whatever its values. If the retry shows it again, the session writes ``records.json`` and ``failed`` and ends non-zero, quoting ngspice. A point that fails twice for ordinary reasons still ends 0, so Make reruns it and ``thrycap accuracy`` fails on it.
     - ``Evaluate.MissingIncludeDidNotLoad``, ``Evaluate.UnparsedModelDidNotLoad``, ``Evaluate.PointOnTheLastCircuitThatLoadedFails``, ``ComplaintsBefore.*``, ``Session.UnloadedCircuitFails`` (``tests/scripts/unloaded_circuit.sh``), ``CircuitLoad.PointOnAnotherCircuitFailsTheSession``, and ``Failures.AbortedPointFailsTheCheck`` for the ordinary case.
   * - W8
     - With the libraries of the short histories, the timed path at ff_0p77v_0c stopped: the transient of DLLx1's driver alone into a capacitor of its written fall load ended with "Timestep too small" at 0.558 ns on the first option set, and the whole bench gave no figure.
     - high
     - Every transient of the timed path is an ngspice run of its own, and one that stops or complains is run again on the retry set (Gear), as a point of a session is. One that stops twice fails the bench with both runs' words.
     - ``TimedPath.StoppedTransientRunsAgainOnTheRetrySet`` (a stand-in ngspice stops DHLx1's driver-alone transient on the first set: it is run again on the retry set and no other transient is) and ``TimedPath.TransientThatStopsTwiceFails``.
   * - W9
     - In the predicted configuration, signoff's logic and arcs checks solve a DC operating point before their transients, and ngspice finds none for DFFHQNx1 at ss_0p60v_m40c and ff_0p85v_m40c (gmin and source stepping fail, then "Transient op failed, timestep too small"), the cold-corner failure of D1. ``start = {QN = "vdd"}`` puts ``.ic v(qn)`` in signoff's deck and the operating point still fails.
     - medium
     - Signoff's own logic and arcs decks of that run, copied from its run folder and run in ngspice 45, converged with a higher DC iteration limit (``itl1`` of 1000 for the logic decks and 20000 for the arcs deck at ss_0p60v_m40c), but DFFASRHQNx1's arcs deck at ss_0p60v_m40c still failed 3 of its 11 operating points at 100000 and passed only at 500000. ngspice's transient operating point, which it tries after gmin and source stepping, stops with a timestep too small at its default step of 100 ns over 10 us. With a step of 10 ps over 10 ns (``optran 1 1 1 10p 10n 0``) every deck of both cells converged at the default iteration limit, so the predicted configuration gives that line under ``[spice] init``, which signoff adds to every simulation of that configuration. It changes no element of the circuit, and ngspice takes it only where the plain solution, gmin stepping and source stepping fail. The four 'tool:' rows left ``signoff/pending``.
     - Signoff's logic and arcs checks of ``signoff/thrycap_predicted.toml`` at ss_0p60v_m40c and ff_0p85v_m40c for DFFHQNx1 and DFFASRHQNx1, which run in CI.
   * - W10
     - The gate that keeps an accuracy row off ``signoff/pending`` matched ``thrycap:`` and ``thrycap-scope:`` keys only, so a row of the predicted configuration (``thrycap_predicted:spec:direct_dffhqnx1``) could have stood there.
     - high
     - ``make pending`` refuses a spec or reference row of either configuration.
     - ``PendingList.PredictedGateRefused`` and ``PendingList.GateRefused``.

Raw vectors, walk pieces and the first four-input sweep
--------------------------------------------------------

Reading the charges from raw vectors, cutting the walk into pieces and sweeping SDFHx1 found the cases below. The figures are from ``make sweep``, ``make report`` and ``ctest`` at the commit that adds this section, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - X1
     - ``make`` ran the three kit corners of one cell's ``thrycap liberty`` side by side in one folder, and one job read the ngspice version file that another had just truncated, so CI failed at commit 1e353eb ("names no ngspice version and is empty").
     - high
     - Each ``thrycap liberty`` job builds its sweep decks in a folder of its own, ``build/sweep/CELL/liberty_CORNER``, and ``thrycap sweep-report`` in ``build/sweep/CELL/report``.
     - ``SweepFolders.LibertyJobsOfOneCellHaveTheirOwn``.
   * - X2
     - A charge read from the raw file by the trapezoidal rule agrees with ngspice's ``meas integ`` in the same run within 0.01 % at three of the twelve kit points of the four library cells, and differs by up to 0.0178 % at the other nine (SDFHx1 CLK fall held at ss_0p63v_100c, and 0.0161 % for DHLx1 CLK fall there). In that DHLx1 point every other charge agrees within 0.0002 %, and the one that differs has a time point of the simulator just before the lower crossing.
     - low
     - The charge stays the trapezoidal integral on the simulator's own points. The nine points stand in ``tests/cases/raw_charge_misses.txt`` and in ``signoff/pending`` with their figures, and five written figures at ss_0p63v_100c moved by 0.0124 to 0.0163 % from those of the measure statements.
     - ``Cells/RawCharges.AgreeWithMeasStatements/*`` at every kit point of every library cell, which fails an unlisted point past 0.01 % and a listed point that meets it.
   * - X3
     - Measure statements took about half of a four-input walk.
     - high
     - Each point writes its vectors to a raw file that the program reads and deletes. A missing, truncated, garbled or foreign file, or one short of a vector, fails the point by name.
     - ``RawFile.*`` (a crossing inside a step and on a time point, a ramp that never crosses, a garbled and a truncated file, a missing vector), ``Evaluate.RawValuesWorkedOut``, ``Evaluate.MissingRawFileFailsThePoint``, ``Evaluate.RawFileWithoutAVectorFailsThePoint`` and X2's test.
   * - X4
     - One walk deck a corner could not spread over the cores, and its cut had to be the same on every machine for the digests to hold.
     - high
     - The walk runs in pieces of the recipe's ``walk_piece_windows`` (8 windows for the two-input cells, 256 for SDFHx1 and DFFASRHQNx1), each with its own three leading events, under the sweep's option set (``reltol`` 2e-4, five knots a ramp). Halving that set's steps and ``reltol`` must move no swept value by more than 0.5 %. For the two-input cells the pieces cost more in sum than one whole walk (10.1 to 21.5 s a corner against 7.0 to 14.7 s for the whole walk of the earlier program, the report "Input capacitance at the kit's corners"), because each deck starts ngspice and ramps its supply.
     - ``SweepPlan.PiecesJoinIntoTheWalk``, ``SweepDecks.PiecesAtTheKitCornersAndIdlesAtTenPoints``, ``Cells/SweepConvergence.HalfTheStepAndReltol/*``, ``SweepReportSample.*``.
   * - X5
     - SDFHx1's first recipe measured D only while D was selected. Its walk found D rise at 0.3645 fF at tt_0p70v_25c with SI low selected and the master transparent, 3.9 times the allowance below the written range of 0.4434 to 0.4680 fF, and 48 of 450 judged extremes missed.
     - high
     - The recipe holds D on both edges while SI is selected at each level. Its sweep report then has no miss among 450 judged extremes at the kit corners.
     - ``reports/sweep/SDFHx1.md``, ``SweepReportDigests/SDFHx1`` and ``SweepReportSample.*`` of SDFHx1, and ``Recipes/FacingNode.EveryCaseAtTypical/SDFHx1``.
   * - X6
     - Under the resistor floor and the sweep's option set the idle-step trials chose 100 ns for the three library cells, the largest candidate, and 30 ns for SDFHx1, where they had chosen 10, 10 and 3 ns.
     - low
     - The recipes take the trials' choice, and the convergence test halves it with the rest of the set.
     - ``IdleSteps.RecipesTakeTheCommittedChoice`` and X4's convergence test.
   * - X7
     - The direct bench ran the whole walk, which is 4096 windows for a four-input cell.
     - high
     - It runs the cases and then only the windows of each edge's least and greatest value in the committed walk at the kit corners (14 to 16 windows for the two-input cells), in one deck.
     - ``ExtremeWindows.*`` and ``WindowsPlan.*``.

The scan flip-flop in the library
---------------------------------

SDFHx1 entered the library at the kit corners. The cases below were found on the way, each on the run named in its row.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Y1
     - The recipe reader accepted a history that a recipe both declared unreachable and measured, so a forced case could stand beside its own declaration.
     - medium
     - The reader refuses such a recipe, in the short and the settle section, naming the pin, edge, case and history. With the declaration dropped, SDFHx1's D fall switching forced against node 11 fails its direction check at tt_0p70v_25c ("facing node N_M6_d went up, not down").
     - ``Recipe`` tests of ``tests/cases/unit/recipe_unreachable_measured.toml`` and ``recipe_unreachable_level_measured.toml``, and ``Recipes.ScanFlopForcedUnreachableDirectionFails``.
   * - Y2
     - SE rise has SDFHx1's largest Miller part at tt_0p70v_25c (0.04726 fF from the session records), and no testbench outside the recipe had measured it.
     - medium
     - A hand-written testbench in ``tests/cases/sdfhx1_miller.sp`` sets the state with its own stimulus and gives 0.049656 fF, 0.0024 fF from the recipe's.
     - ``MillerPart.SDFHx1ScanEnableAgainstHandWrittenTestbench``, within 0.02 fF.
   * - Y3
     - Yosys 0.69 ``dfflibmap`` skips SDFHx1 because its ``next_state`` is a multiplexer, and maps a scan flip-flop onto DFFHQNx1 with a ``$_MUX_``.
     - low
     - still open. The counter still maps onto DFFHQNx1 with SDFHx1 in the library, and the mapping part of SDFHx1 stands in ``signoff/pending`` with Yosys's words.
     - The two ``CounterMap`` tests of the sample with SDFHx1.
   * - Y4
     - SDFHx1's quadratic Latin hypercube model meets the held-out bound (worst ratio 0.233), but its settled D fall after a 10 us idle at ss_0p60v_m40c reads 0.4280 to 0.4416 fF, above the range that the model would write there by 1.150 of the allowance.
     - high
     - SDFHx1 is left out of the predicted corners, as the latches are, and stands in ``signoff/pending`` with both figures.
     - ``reports/sweep/SDFHx1.md`` and ``thrycap liberty``'s judgement of it.
   * - Y5
     - Static ties cannot give every SDFHx1 pin its written case on the timed net: SI fall sees its switching case, while the written value is the held case "closed on SI high", 3.1 % higher at ss_0p63v_100c.
     - low
     - The loads take the case closest to the written one, and the file gives each shortfall. SDFHx1's timed-path error is at most 5.37 % (fall at ff_0p77v_0c, ``thrycap paths`` outside signoff on the kit's models).
     - ``TimedPath.*`` and the locked row ``timed_path`` (at most 10 %).

The asynchronous flip-flop in the library
-----------------------------------------

DFFASRHQNx1 entered the library at the kit corners and the predicted corners, standing in for ASYNC_DFFHx1. The cases below were found on the way, each on the run named in its row.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Z1
     - The recipe measured edges into and out of RESETN and SETN low together (RESETN rise out of the start, SETN edges while RESETN was low, and a settled SETN fall into it), a state whose output the written ``ff`` group gives by ``clear_preset_var1`` and ``clear_preset_var2``.
     - medium
     - A recipe declares such levels under ``not_measured`` with a reason. The reader refuses an edge measured into or out of them in either section, and the walk passes through them without measuring such an edge. RESETN rise moves node 12 only from that state, so it has held cases alone (``single``).
     - ``NotMeasured.*`` (an edge out of and into the levels, one in the settle section, an unknown pin, an unknown level, no levels, no reason, an unknown key) and ``SweepPlan.WalkMeasuresNoEdgeThatTheRecipeExcludes``.
   * - Z2
     - At 200 ps the slave's NAND stages flipped node 11 only 84.4 % of the way by the next event at ss 0.55 V 125 C (``thrycap idle-steps`` at commit 6eb11b5, every candidate step) and 87.6 % at the held-out point ss 0.563 V 34.4 C, so CLK rise switching (slave 0, D high) failed its facing-node check there.
     - high
     - The recipe's period is 300 ps. A session at the two points gave 98.5 % and 99.3 %, and 99.5 % at ss 0.55 V -40 C.
     - The committed idle-step trials, which passed at every candidate, and the held-out runs of the spec row ``heldout``, whose points include ss 0.563 V 34.4 C.
   * - Z3
     - RESETN rise after a reset from Q high left the NAND stack node N_M13_d at 0.101 V of 0.7 V at TT, between the classes of a floating node.
     - low
     - The case with N_M13_d high follows a set pulse while RESETN is low, whose SETN edges are not measured (Z1).
     - ``Recipes/FacingNode.EveryCaseAtTypical/DFFASRHQNx1``.
   * - Z4
     - The first sweep found RESETN fall and SETN fall above the written range at every kit corner (walk ratios up to 1.671 and 1.395, settled idles up to 1.545; ``make sweep`` at commit 7f00c93). SETN fall from reset sets the slave through its NAND as well as node 7, and RESETN fall while CLK is high resets the master through its NAND as well as node 12. No case of the recipe did either.
     - high
     - Two switching cases, "reset, transparent on D low" and "set while CLK high, D low", with their settled cases. At tt_0p70v_25c they give 1.022 and 0.7057 fF against the walk's largest 1.0218 and 0.7098 fF, and the committed sweep report has no miss.
     - ``reports/sweep/DFFASRHQNx1.md``, ``SweepReportDigests.*`` and ``SweepReportSample.*``, and ``thrycap liberty``'s judgement of the report.
   * - Z5
     - A settle section had to begin with an idle, but the first edge out of every input low is not measured (Z1), and an idle before it would add 10 us of the set state to the longest deck.
     - low
     - The rule is dropped. A measured settled case must still follow an idle.
     - ``Recipe.SettledCaseBeforeIdle``.
   * - Z6
     - ``thrycap idle-steps`` wrote only yes or no for each trial, so the failed case behind a no was not named.
     - low
     - Each failed case is written to standard error with its candidate step and point. The failures of Z2 were read that way.
     - No test of its own.
   * - Z7
     - With DFFASRHQNx1 in the library, dfflibmap maps the counter without reset onto it, with RESETN and SETN tied off, once DFFHQNx1 is taken out, so the tests of a library without a flip-flop no longer failed where they meant to.
     - low
     - Those tests take out both flip-flops. A counter with an asynchronous reset maps onto DFFASRHQNx1, and a proof on a cell model written from the transistors shows count 0 while reset_n is low. A model built from the library's own ``ff`` group cannot serve, because dfflibmap wires the reset by the same ``clear`` and ``preset``.
     - ``AsyncCounterMap.*`` (the library without the cell fails, and ``clear`` and ``preset`` swapped in a copy fail the proof) and ``CounterMap.*``.
   * - Z8
     - ``.ci/budget`` at commit e2f6b34 took 4158 s on two cores, past the 60-minute limit (test 1686 s, ``make models`` 426 s, signoff 1882 s). Every signoff fault whose patch touches the program configured and built it afresh in its copy, one job at a time, because a build folder copied from another checkout names that checkout's sources: ``swapped_columns`` spent 4.5 minutes building before its check ran.
     - medium
     - The program is compiled through ccache, whose store lies under ``build/`` with the checkout as its base folder, so a copy compiles only the sources that differ. ccache keys an object on the locale as well, and signoff's Python sets ``LC_CTYPE`` for the commands that it runs, so the copies of the first run with ccache (commit 9ea8f65) found none of the checkout's objects; every compile now takes the C locale. A copy of a checkout built with no locale set, in another folder, with the ``swapped_columns`` patch applied and ``LC_CTYPE=C.UTF-8`` as signoff sets it, rebuilt the program at one job in 12.9 s with 34 of its 35 sources from the store.
     - The faults stage of ``.ci/budget`` (reports/ci_budget.md).
   * - Z9
     - The documents called RESETN and SETN low together outside the flop's function, though the ``ff`` group gives its output there, and RESETN rise out of it reads above the written figure.
     - low
     - The documents say so.
     - Not measured (Z1).

Runs behind the reference manual's figures
------------------------------------------

The section Figures of the reference manual gives the figures of ``.ci/run`` on a fresh clone at commit d1958d8, with an empty HOME, pinned to six cores while a two-core run of ``.ci/budget`` used the other two. Its test stage took 787 s, ``make models`` 383 s and signoff 795 s, 2047 s in all. The kit configuration's checks took 140 s (arcs), 141 s (logic), 329 s (spec) and 266 s (faults), and the predicted configuration's 122 s (logic), 115 s (arcs), 157 s (spec) and 40 s (faults). Both configurations ended SIGNOFF PASS with the five cells at the kit corners and DFFHQNx1 and DFFASRHQNx1 at the predicted corners. The same run at commit e2f6b34, before ccache (Z8), took 2287 s, 1219 s of it in signoff, whose faults took 476 s and 309 s, and gave the same figures.

Before it, the run at commit c9b0ef3 with four cells took 1626 s (test 442 s, ``make models`` 117 s, signoff 1014 s) and gave a kit median error of 8.27 % and a worst timed-path error of 5.46 % (tt_0p70v_25c). The kit configuration ended SIGNOFF PASS, and the predicted configuration SIGNOFF OPEN on the four items of W9.

Earlier, the run at commit 28129b2 with three cells gave a kit median error of 6.72 %, worst direct ratios of 0.148 (DFFHQNx1, ss_0p63v_100c), 0.138 (DHLx1, tt_0p70v_25c) and 0.147 (DLLx1, ss_0p63v_100c), and a worst timed-path error of 5.46 % (tt_0p70v_25c), and ended SIGNOFF PASS. Its direct benches, which measured the whole history walk as well as the cases, found the walk's extremes up to 0.14 of the tolerance outside the written range. The predicted configuration gave a worst direct ratio of 0.352 (DFFHQNx1, ss_0p55v_125c) and ended SIGNOFF OPEN on the four items of W9.
