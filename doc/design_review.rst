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
     - ``Recipes.FacingNodeOfEveryCaseAtTypical`` simulates every case of DFFHQNx1 and DHLx1 at TT, DFFHQNx1 CLK fall included. The limits are tested just past 90 % and 10 % in ``unit_session.cc``. DFFASRHQNx1 RESETN rise is not built yet (the remaining cells).
   * - R2
     - ICGx1 ENA drives a NOR2 with SE, whose output switches on every ENA edge while SE is low, so the held case holds nothing.
     - medium
     - ENA is held with SE high and switched with SE low, and SE the other way round.
     - Not built yet (the remaining cells, ICGx1).
   * - R3
     - A scalar ``alter`` of the supply leaves a PWL supply at the deck's level, so a point runs at another supply than it is filed at.
     - high
     - Every source is written in terms of ``vdd``, set with ``alterparam`` and ``reset``. v(VDD) and every held input must be within 1 mV of the intended level before each ramp. Solver options are ``.options`` of the circuit.
     - ``Session.ExtremePointsAgainstEachAlone`` (SS 0.55 V -40 C and FF 0.85 V 125 C in one session against each alone, 0.1 %) and the level tests of ``unit_session.cc``.
   * - R4
     - A training point that aborts twice dropped its cell from every library and ended CI open.
     - high
     - A failed point is recorded without a value, fails ``thrycap check`` and every figure that it feeds, and is never a pending omission.
     - The records and check code are covered by ``unit_records.cc``. The test that plants an aborted SS -40 C transient is not built yet (the remaining cells).
   * - R5
     - With the default ``chgtol`` of 1e-14 C the step control accepts charge errors of the size of the result (about 3e-16 C).
     - high
     - ``chgtol``, ``reltol`` and the step inside a ramp are set explicitly, chosen by a convergence test.
     - ``Session.ConvergenceAtTheExtremes`` at SS 0.55 V 125 C and FF 0.85 V -40 C, and ``Method.GateAgainstFineStepReference``.
   * - R6
     - The CI budget left out signoff, the benches and the fault copies.
     - high
     - Fault builds remake only the faulted cell at the corners their check reads, sessions are short, and CI prints each stage's time.
     - ``make check`` prints the time of each stage. The measurement on two cores from an empty cache is not built yet (the remaining cells).
   * - R7
     - The budget figure counted training points, so a retried point could never fail it.
     - medium
     - Every record counts the transients that fed it, retries included.
     - Records carry the count. The budget figure is not built yet (the surrogate).
   * - R8
     - A swap of supply and temperature planted in a shared row builder changes no prediction.
     - medium
     - The patch changes the training records only.
     - Not built yet (the surrogate).
   * - R9
     - ``report_net`` prints two digits and a range, so a 0.1 % comparison fails.
     - medium
     - ``report_net -digits 6``, upper figure against the sum of ``capacitance``, lower against the lowest range values.
     - Not built yet (the predicted corners).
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
     - not built yet
     - Each predicted corner is to be a ``[[corner]]`` of ``signoff/thrycap.toml``, so that every direct bench runs there and a value outside 5 % or 0.02 fF fails. The predicted corners stand in ``signoff/pending``.
   * - S2
     - The held-out and budget limits have no row in the locked table, so a model past them still signs off.
     - not built yet
     - The surrogate is to add the rows ``heldout`` (at most 1.0) and ``budget`` (at most 30) to ``signoff/thrycap.toml``. It stands in ``signoff/pending``.
   * - S3
     - DLLx1, ICGx1, SDFHx1 and DFFASRHQNx1 have no direct row, so a wrong netlist or recipe on them could ship.
     - not built yet
     - Each of these cells is to come with its ``direct_CELL`` bench and spec row in ``signoff/thrycap.toml``. The rows of the four cells in ``signoff/pending`` say so.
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
