Thrycap reference manual
========================

Thrycap measures the input pin capacitance of ASAP7 sequential cells with ngspice and writes it as Liberty. The measurement follows the input capacitance of a receiver as a timing tool uses it. An ideal source drives the pin with a straight ramp, the charge that the source delivers between the lower and upper slew thresholds is integrated, and the capacitance is that charge divided by the voltage between the two thresholds. Rise and fall are measured separately. The response models of "Timing Analysis Techniques Review for sub-30 nm Circuit Designs" (section III, Eq. 1 and Eq. 2) are fitted over its sampling plans (section II), checked at held-out points, and write the corners that the kit lacks for the cells whose models pass there.

Flow
----

``make liberty`` runs these steps for each cell. Every file under ``build/`` is generated.

================  ==========================================  ================================================================
step              input                                       output
================  ==========================================  ================================================================
netlist           the kit's ``.sp`` netlist of the flavour    ``build/netlist/CELL.sp``
session           recipe ``cells/CELL.toml``, deck templates  ``build/runs/CELL/records.json``, ``build/cache/``
liberty           records of one corner, the committed sweep  ``build/liberty/CORNER/CELL.lib``
                  report ``reports/sweep/CELL.md``
merge             every cell of one corner                    ``build/liberty/thrycap_CORNER.lib``
================  ==========================================  ================================================================

``make report`` writes ``reports/capacitance.md`` from the records, and ``make samples`` copies the typical corner's library to ``liberty/``. ``make sweep`` runs the history walks and the settled idles of every cell and writes the committed reports under ``reports/sweep/`` (History sweep and settled state).

The cells are those of ``[library] cells`` in ``signoff/thrycap.toml``, in the order in which ``make -j`` starts their sessions and ``reports/capacitance.md`` gives them. The Makefile reads that one line with ``src/library_cells.awk``, and ``thrycap accuracy``, the timed path and the tests read it through ``library_cells()``. Both refuse a missing or empty list, a name given twice and a name without the kit's suffix ``_ASAP7_75t_R``, and make stops before any rule runs. A new cell needs its recipe ``cells/CELL.toml``, its name in that list, four loads of each of its input pins on a net of its own in ``tests/cases/timed_path.v``, and a bench ``direct_CELL`` with its spec row in ``signoff/thrycap.toml``. Its committed idle-step trials and sweep report then come from ``make sweep``.

Netlist preparation
-------------------

A cell is taken from the kit's netlist with every ``PM_CELL%NET`` subcircuit that holds its extracted resistors and capacitors. Each MOSFET line is renamed to start with ``N`` so that ngspice binds it to the OSDI BSIM-CMG model, its ``W=`` is dropped because BSIM-CMG takes ``nfin``, and every ``$`` annotation is removed. Every resistor below 1 milliohm is raised to exactly 1 milliohm. The extraction joins nets by 1e-5 ohm resistors (251 in the R netlist, 3 in DFFHQNx1 and 4 in SDFHx1). One of SDFHx1's lies inside the floating p-stack net 14, where it stopped both option sets of a draft recipe with a timestep too small at TT, and a TT point of the recipe of this release takes 73688 Newton iterations without the floor and 31357 with it. ngspice has no minimum resistance option, while other simulators apply one by default. The value is read with the SPICE scale suffixes (``t``, ``g``, ``meg``, ``k``, ``m``, ``u``, ``n``, ``p``, ``f``, in either case), the parameters after it are kept, and a value that cannot be read is an error that quotes the line. Nothing else is changed. A cell that the netlist lacks is an error that names it.

Recipes
-------

A recipe in ``cells/`` gives the stimulus that sets every state it measures in, because the state after the supply ramp is not assumed. It has two sections of steps. Each step ramps one input to its other level, every input starts and ends each section low, and a step with a case is measured. The short section runs its steps 200 ps apart, the spacing that a clocked pin sees, and is what a point measures. DFFASRHQNx1 takes 300 ps, because its slave, whose keeper is a NAND with SETN, flips node 11 only 84 % of the way within 200 ps at ss 0.55 V 125 C and 98.5 % within 300 ps. The settle section lists the settled cases, one for each static state from which an edge is measured, each entered by a step marked ``idle``. Only the sweep runs it, after the short section has set the cell's state, with one idle before every step so marked.

====================  ==================================================================================
key                   meaning
====================  ==================================================================================
name, cell            brief name and netlist name
inputs, outputs       pins, as the ``.subckt`` line of the kit's ``.sp`` netlist names them
clocks                inputs marked ``clock : true`` in Liberty
period_ps             time from one step to the next in the short section
idle_step_ns          largest step of the transient in the sweep's idles, the candidate of fewest Newton
                      iterations (History sweep and settled state)
walk_piece_windows    windows of the history walk in one deck of the sweep (8 for a cell of two inputs, 256
                      for one of four)
liberty               sequential group (``ff`` or ``latch``), its two variables, its attributes and the functions
facing                node inside the cell that faces each pin on each edge (extracted netlist names)
floating              stack nodes of the facing stage that float before each pin and edge
rails                 the rail that each floating node sits near when its stage last conducted from that side
single                an edge on which no state moves the facing node, with the reason
unreachable           a history that the cell cannot set up, with the reason
not_measured          input levels in which no edge is measured, in either section or the walk, with the
                      reason
step, settle          pin; where measured, ``case`` (switching, held or single) and ``history``, and for a
                      switching case ``moves`` (the way the facing node goes), for a held case ``levels``
                      (the class of each floating node before the edge); ``idle`` in the settle section
====================  ==================================================================================

Every pin and edge must have a switching and a held case, or single cases only, in both sections, so every pin and edge has a settled value for the sweep to check. A switching case must be measured with the facing node going each way, and a held or single case with each floating node of its pin and edge low and high, unless the recipe declares the history unreachable with a reason. The recipe reader refuses a key that it does not know in any table, naming the file and the key (``cells/DHLx1.toml: unknown key liberty.cell_atributes``), a function for a pin that is not an output, a rail for a node that floats on no edge, a gap that is not declared, a history that is declared unreachable and also measured in either section, an edge measured into or out of the levels of ``not_measured``, a history named twice, a level of a node that does not float on that edge, a settled case before any idle and a section that leaves an input high. The session plan refuses a facing or floating node that is not a net of the cell before any deck is written.

DFFASRHQNx1 declares RESETN and SETN low together as ``not_measured``. The written ``ff`` group gives the output in that state by ``clear_preset_var1`` and ``clear_preset_var2``. No edge into or out of it is measured: every input starts low, so both sections begin and end there with unmeasured steps, and the history walk passes through it without measuring such an edge. RESETN rise then has held cases only (``single``), because it moves node 12 only with node 11 high, and node 11 is high while RESETN is low only with SETN low as well. RESETN rise out of that state (reset released while set is still asserted) does move node 12 and lies above the written RESETN rise figure, so that figure does not cover this use.

===========  ============  ===================  ==================================  ========================================
cell         pin, edge     facing node          floating nodes                      histories
===========  ============  ===================  ==================================  ========================================
DFFHQNx1     D             master node (net 8)  master stack nodes (nets 12, 16)    closed on D low or high, D toggled while
                                                                                    closed, transparent
DFFHQNx1     CLK rise      slave node (net 10)  master keeper nodes (nets 15, 13)   QN rising or falling, slave keeps 0 or 1
DFFHQNx1     CLK fall      master node (net 8)  master stack nodes (nets 12, 16)    master opens on a new D either way, or
                                                                                    on the same D after each stack level
DHLx1        D             storage node (8)     input stack nodes (nets 10, 13)     closed on D low or high, D toggled while
                                                                                    closed, transparent
DHLx1        CLK rise      storage node (8)     input stack nodes (nets 10, 13)     node 8 rising or falling, or kept after
                                                                                    each stack level
DHLx1        CLK fall      storage node (8)     none                                one case, with D low and with D high
DLLx1        D             storage node (8)     input stack nodes (nets 10, 13)     as DHLx1, with the clock inverted
DLLx1        CLK fall      storage node (8)     input stack nodes (nets 10, 13)     node 8 rising or falling, or kept after
                                                                                    each stack level
DLLx1        CLK rise      storage node (8)     none                                one case, with D low and with D high
ICGx1        ENA, SE       NOR output (net 5)   NOR p-stack node (net 18), falls    switching with the other enable low, held
                                                                                    with it high, latch open or closed
ICGx1        CLK rise      NAND output (10)     NAND stack nodes (nets 16, 17)      GCLK toggles when enabled, or stays low
ICGx1        CLK fall      storage node (9)     latch stack nodes (nets 12, 13)     the latch opens on a new enable either
                                                                                    way, or on the same after each level
DFFASRHQNx1  D             master node (net 9)  master stack nodes (nets 16, 23)    as DFFHQNx1, and transparent with SETN
                                                                                    low
DFFASRHQNx1  CLK rise      slave node (net 11)  master keeper nodes (nets 17, 13)   QN rising or falling, slave keeps 0 or 1
DFFASRHQNx1  CLK fall      master node (net 9)  master stack nodes (nets 16, 23)    as DFFHQNx1
DFFASRHQNx1  RESETN rise   NAND node (net 12)   NAND stack node (net 22)            one case: released after a set while
                                                                                    reset, or after a reset pulse
DFFASRHQNx1  RESETN fall   NAND node (net 12)   none                                the flop reset from set, or already
                                                                                    reset
DFFASRHQNx1  SETN rise     NAND node (net 7)    NAND stack node (net 19)            node 9 high, or low after each stack
                                                                                    level, with RESETN high
DFFASRHQNx1  SETN fall     NAND node (net 7)    none                                node 9 high, or low, with RESETN high
SDFHx1       D             master node (11)     n-stack node noxref_17 (rise),      as DFFHQNx1 with SE low, and held with
                                                p-stack node (net 16, fall)         SI selected at both levels, open and
                                                                                    closed
SDFHx1       SI            master node (11)     noxref_17 and noxref_15 (rise),     as D with SE high, and held with D
                                                p-stack node (net 14, fall)         selected, open or closed
SDFHx1       SE            master node (11)     noxref_15 and net 14 (rise), net    switching with D and SI unequal either
                                                14 (fall)                           way, held with D equal to SI at both
                                                                                    levels and with the master closed
SDFHx1       CLK rise      slave node (net 13)  master keeper nodes (nets 22, 19)   as DFFHQNx1, with D or SI selected
SDFHx1       CLK fall      master node (11)     noxref_17 and net 14                as DFFHQNx1, with D or SI selected
===========  ============  ===================  ==================================  ========================================

The stack node between the D-gated and the clock-gated device of a clocked inverter floats while its stage is off. It keeps the level that the stage last left on it: near vdd less a threshold when the stage closed on D low, and slightly below 0 V after a D fall while closed, which takes 15 to 19 % off D rise held. The stored value plays no part, and no history keeps a latch closed across a clock pulse, because every opening rewrites both stack nodes. The recipes declare the switching direction that the storage node cannot take while its stage is transparent (it is the inverse of D) as unreachable. In SDFHx1 the master is a multiplexing clocked inverter, and node 11 is the inverse of the input that SE selects. Its n-stack nodes have no parasitic subcircuit and keep the extraction's names (``noxref_15`` under SI, ``noxref_17`` under the clocked device), and its p-stack nodes 16 and 14 are joined through the SE-gated device while SE is low.

Sessions
--------

Each cell gets one ngspice session in its own run folder. The control script loads each model corner's circuit once with ``source`` and runs its points one after the other. A point is applied with ``alterparam vdd``, ``reset`` and ``option temp``, and every source of the testbench (the supply ramp and each input's levels) is written in terms of the parameter ``vdd``. A scalar ``alter`` of the supply is not used, because a PWL source keeps the levels of its points. Each transient starts from a 50 ps supply ramp with ``uic``, because the DC operating point of a latch can fail to converge at cold corners. One ngspice run uses one thread.

The input transition is 40 ps from 10 to 90 %, the geometric middle of the kit's transition index (5 to 320 ps). Each ramp is written with knots at a tenth of its length, so that the time step inside a ramp is at most 5 ps while the rest of the transient takes the simulator's own steps. Solver and tolerance settings are ``.options`` lines of the circuit, because ``reset`` drops an option that the control script gives.

==========  ========  ========  ========  ==========  ============
option set  method    reltol    chgtol    ramp knots  largest step
==========  ========  ========  ========  ==========  ============
first       trap      1e-4      1e-18     10          30 ns
retry       gear      1e-4      1e-18     40          1 ns
sweep       trap      2e-4      1e-18     5           30 ns
==========  ========  ========  ========  ==========  ============

The measured charge is about 3e-16 C, far below ngspice's default ``chgtol`` of 1e-14 C, so ``chgtol`` is set explicitly. The largest step is the fourth argument of ``tran``. Without it the print step (20 ps) also caps the step. The ramp knots keep the step fine inside every ramp whatever the largest step. The first set was chosen by the convergence test (``Cells/CellSession.ConvergenceAtTheExtremes``): at SS 0.55 V 125 C and FF 0.85 V -40 C, half the ramp step, half the largest step and half ``reltol`` must move no value by more than 0.25 %. The halved run of that test retries with ngspice's default solver, because KLU stopped with a timestep too small in ICGx1's idles at FF 0.85 V -40 C under the halved set. The product's retry set keeps KLU, which is several times faster on these netlists. A point holds no idle, so its cost is that of its ramps (the report "Input capacitance at the kit's corners", Cost of a point). The sweep's decks take the sweep set, which judges values against a range with a 5 % tolerance and so may be looser. Its convergence test (``Cells/SweepConvergence.HalfTheStepAndReltol``) runs the first 16 windows of each swept cell's walk at ss_0p63v_100c and ff_0p77v_0c and the 10 us idle deck at tt_0p70v_25c again with half its ramp step, largest step and ``reltol``, and no swept value may move by more than 0.5 %. The sweep's idle decks take the recipe's ``idle_step_ns`` in place of the sweep set's largest step, and half of it in the retry set. Every transient reports its Newton iterations and time points through ``rusage``.

After each transient the control script writes the vectors that the point needs to a binary raw file in the run folder (``write point_N.raw``): each measured pin's level and source current, every held input and v(VDD), and each facing and floating node, with the block's number as a vector of its own. The program reads the file, integrates each source current with the trapezoidal rule on the simulator's own time points between the times at which the pin crosses its lower and upper slew thresholds, each crossing found within its step by linear interpolation, and reads levels and node voltages by interpolation at their times. The file is deleted once read. A file that is missing, truncated, garbled, of another block or short of a vector fails its point, and the message names the file. No measure statement is used, because ngspice spent about half of a four-input walk evaluating them after the transient. ``RawCharges.AgreeWithMeasStatements`` runs one point of DFFHQNx1 at tt_0p70v_25c with both the raw file and ngspice's ``meas integ`` and ``meas find`` statements in the same run, and every charge must agree within 0.01 % and every level within 1 uV.

History sweep and settled state
-------------------------------

A point is one transient of short histories, and the written range comes from those alone. Two things that the short histories do not hold are checked against that range instead of being written. The first is the order of events: a history walk runs every window of three earlier input events before each measured edge (64 windows for a cell of two inputs, 4096 for one of four), 200 ps apart, from every combination of input levels, and measures every event after the first three with the same charge integration, classified by its facing node. The walk is cut into pieces of the recipe's ``walk_piece_windows`` windows, the last taking what is left. A piece starts with every input low, toggles the inputs to the levels before its first window, plays that window's three leading events unmeasured and then measures its own windows, so the pieces joined in order measure every window of the walk once. The cut depends on the recipe alone, so the decks and their digests are the same on every machine. The second is the settled state: leakage moves a floating stack node while a cell is idle, so an edge after an idle can differ from every short history. Each idle deck runs the short section unmeasured to set the cell's state and then the settle section, with an idle of its length before every step marked ``idle``, and measures every settled case.

``make sweep`` runs, for every library cell and every candidate cell (``CANDIDATE_CELLS`` in the Makefile, a cell that has its recipe, sessions and sweep but is not written yet), the pieces of the walk at the three kit corners and the idle decks of 1 ns, 100 ns and 10 us at the three kit corners, the six predicted corners and tt 0.7986 V 80.57 C, one of the held-out points of the response models. Each deck is one ngspice run in a folder of its own under ``build/sweep/CELL/``, so ``make -j`` spreads them over the cores, and each passes through the cache. ``thrycap sweep-report`` then writes ``reports/sweep/CELL.md``, which is committed. It gives the digest of every deck (the cache digest of the deck run alone, from the recipe, the netlist, the models, the deck templates and the ngspice version), the least and greatest value of every pin and edge in each deck with the window or the case and history that it came after, and the verdict of each against the range at its point.

The range at a kit corner is the one measured by the session there. At the other points it is the one that the cell's quadratic Latin hypercube model gives, and it is judged only for a cell that is written from its model (``PREDICTED_CELLS``); for the others the report gives the ratio and marks it not written. A value outside the range by more than 5 % or 0.02 fF, the larger, is a miss. ``thrycap liberty`` reads the report's Decks and Extremes tables, recomputes every digest from the decks as it would build them, judges the extremes afresh against the range that it has just written, and leaves the cell out of the library, naming the worst miss or the first deck whose digest differs, when either is found. A retrained model or a changed recipe is thereby held to the same swept values, and a changed cell cannot ship on an old sweep.

The idles' largest step is chosen per cell by ``make idle-steps``, which runs the 10 us idle deck at tt_0p70v_25c, ss_0p55v_125c and ff_0p85v_m40c under steps of 3, 10, 30 and 100 ns and writes the committed trials ``reports/sweep/CELL_idle_steps.md``, whose candidate of fewest Newton iterations in all is the recipe's ``idle_step_ns``. ``make sweep`` refuses a recipe that gives another step than its trials chose, and so does ``IdleSteps.RecipesTakeTheCommittedChoice`` in CI. The trials run apart from ``make sweep`` because their choice holds until the cell's netlist or stimulus changes. A larger step saves time points but costs Newton iterations where ngspice cuts its step after failed solves, which it does all through an idle even with the node at rest.

Each deck records its wall time, and ``make report`` gives the cost of every walk and of CI's sample in the report "Input capacitance at the kit's corners" (Cost of the sweep). CI does not run the whole sweep. ``SweepReportDigests.*`` recomputes every digest of each committed report and fails on any difference, and ``SweepReportSample.*`` runs the first piece of each walk and every eighth after it, and every idle deck at tt_0p70v_25c, again with no cache and fails where a least or greatest value differs from the report's by more than 0.25 %. The direct benches run the windows of the walk's extremes again at every signoff corner (Verification).

The settled values are not written because they are neither smooth nor cheap (the design review gives the runs that showed it). A long transparent phase at -40 C charges a latch's n-stack node through subthreshold conduction well past the level that 200 ps leave (0.544 V of a 0.6 V supply against 0.388 V for DHLx1), and no history of events 200 ps apart can reach it.

Checks of every point
---------------------

The session samples each measured ramp in the same transient.

========================  ==============================================================  ================================
check                     sampled                                                         limit
========================  ==============================================================  ================================
levels                    v(VDD) and every input 1 ps before the ramp                     within 1 mV of the intended level
facing node, switching    the facing node 1 ps before the ramp and 1 ps before the next   moves by more than 90 % of vdd
facing node, held         the same                                                        moves by less than 10 % of vdd
facing node, direction    the same, for a switching case                                  goes the way the recipe says
capacitance               charge over swing                                               a positive number
========================  ==============================================================  ================================

The level of each floating node before the edge is kept with the record. It is checked against the recipe's class at TT (``Recipes/FacingNode.EveryCaseAtTypical``) and not at every point, because the level that a history leaves depends on the point: at SS 0.55 V -40 C the p-stack node of DHLx1 stays at 0.90 of vdd after the latch closes on D high, where it is at 0.70 at TT. A node on the vss rail is low below 10 % of vdd and high above 20 %, one on the vdd rail high above 90 % and low below 80 %. The facing node is judged by its settled level after the step, so a short feedthrough bump of a clocked node (up to 22 % of the supply on the master node of DFFHQNx1 at CLK fall) does not fail a held case. A point that fails a check, or whose transient aborts or leaves a value missing, is run again with the retry set. A point that fails twice is recorded as failed with ngspice's words and never gets a value. Its cell is left out of that corner's library, whose file says so, and ``thrycap accuracy`` fails, naming cell, pin, edge, case and corner. A circuit that did not load is not such a point. ngspice shows it as complaints outside every point block, before the block of the point whose circuit it was (or where that block should have begun). Such a point fails whatever values it has, because after a circuit fails to parse ngspice runs the next points on the last circuit that loaded. If it fails the same way on the retry, the session writes ``records.json`` and ``failed`` and ends non-zero, quoting ngspice's words. ngspice runs as thrycap's own child. It is killed when thrycap dies, and it keeps the descriptor of the folder's lock until it ends.

Cache
-----

Every point that passes is stored in ``build/cache/`` in a file of its own, named by the SHA-256 of the deck that would run the point alone (``DIGEST.json``, a JSON object that holds the point's records under ``records``, in the format of ``records.json``, and under ``sha256`` the SHA-256 of those records written as compact JSON, keys in order and numbers in their shortest form, taken when the entry is stored). A session looks up each of its points before it writes its deck, and the deck holds only the points that the cache lacks. A stored point returns its records as they were measured, with the count of transients that fed them. Each session under Make prints how many of its points came from the cache. ``make liberty`` passes ``--cache build/cache`` to every session, and ``make sweep`` to every deck of the sweep. The direct benches, the timings of ``make report``, the held-out points and the tests use no cache. CI starts from an empty ``build/``, so every landing simulates afresh.

==============  ====================================================================================
part of digest  contents
==============  ====================================================================================
deck            session deck and circuit deck of the point alone after template substitution, with
                supply, temperature, options, stimulus and measurements
files           contents of the OSDI file, the model file (or signoff's header), the netlist and
                every file that they include by a path that exists
point           process, supply, temperature and corner name
option sets     the first and the retry set
cases           pin, edge, case, history, state, idle and checked nodes of every measure, and the
                header's slew and delay thresholds
ngspice         the line of ``ngspice -v`` that names the version, read once per session
==============  ====================================================================================

Each file enters the deck by its place in that list and never by its path, so neither the run folder nor the checkout changes the digest. A change of a recipe, a template, the kit's model or netlist, the point, an option set or ngspice misses. A change of the program that leaves every deck as it was hits, and a rebuilt ``thrycap`` reruns the sessions under Make without starting a transient. The code that turns ngspice's output into records is not part of the digest. A change there must raise ``entry_format`` in ``src/session/cache.cc``, or ``build/cache/`` must be removed.

A point that fails is not stored, so that it runs again the next time. An entry is written beside its final name and then renamed, so a killed session leaves no partial entry. An entry that cannot be read, carries no digest or one that its records do not match (a value edited by hand), is not a list of records, or holds other cases, another point, a failed case or other thresholds stops the session with an error that names the file. It is never taken as a miss or as a value. ``make clean`` removes the cache with the rest of ``build/``.

Response models
---------------

``make study`` runs, for each cell, one training session at the 27 points of each plan and the 20 held-out points, and writes ``reports/surrogate.md``. Points are drawn in the unit cube and mapped onto 0.55 to 0.85 V, -40 to 125 C and the model corners by thirds of the third axis (SS, TT, FF). Random draws take the top 53 bits of each output of ``std::mt19937_64``, whose sequence the C++ standard fixes. The Latin hypercube puts one point in each of the 27 strata of every axis and pairs the strata by random permutation, so each corner gets nine points. The Sobol points are those of ``boost::random::sobol`` (Joe and Kuo direction numbers), which starts after the origin. The training seed is 20261219 and the held-out seed 7031, both set in the Makefile. The held-out points are drawn uniformly, run one deck each and never taken from the cache.

Every case of a cell (pin, edge, Miller case and history) is fitted on its own by least squares with Eigen's column-pivoting QR over the coded variables x1 = (vdd - 0.70) / 0.15, x2 = (temp - 42.5) / 82.5 and x3 = -1, 0, +1 for SS, TT and FF. The linear model is Eq. 1 and the quadratic model Eq. 2 of "Timing Analysis Techniques Review for sub-30 nm Circuit Designs", section III, with 4 and 10 terms. The residual term's scale is sqrt(RSS / (n - p)), and a prediction takes the residual term at zero. A design of lower rank than the model, a training point that failed and a case missing at a point are errors. Each prediction is compared with the held-out run as a share of the larger of 5 % and 0.02 fF. The budget figure counts the transients that fed each pin's training records, retries included.

``make surrogate`` runs the Latin hypercube session and the held-out points of each predicted cell (``PREDICTED_CELLS`` in the Makefile), and ``make check`` runs it before signoff. ``thrycap accuracy --predicted CELL`` then fits the quadratic model of every case of each predicted cell over its Latin hypercube records, compares it with every held-out run, and prints each cell's worst case and point, the transients of each pin, ``heldout_worst_ratio`` (the worst share of the larger of 5 % and 0.02 fF over every predicted cell, case and point) and ``max_transients_per_pin``, for the spec rows ``heldout`` (at most 1.0) and ``budget`` (at most 30) of the bench ``accuracy``, and then the kit median of every library cell. A failed training or held-out point fails the check with no figure. Cells named on the command line take the place of the library's cells. The predicted cell of this release is DFFHQNx1. Both latches meet the held-out bound, but their settled D rise held after a long transparent phase lies above the range that their models would write at ss_0p60v_m40c (History sweep and settled state), so they are left out of the list and of every predicted corner, and ``signoff/pending`` gives their errors. The fault ``swapped_columns`` swaps the supply and temperature columns of DFFHQNx1's training rows in a copy (``tests/faults/dffhqnx1_swapped_columns.patch``), and signoff must see the row ``heldout`` fail there.

CI runs the Latin hypercube plan and the held-out points of every predicted cell and none of the random and Sobol plans. ``make study`` runs every plan on every library cell and writes the committed report "Response models over supply, temperature and corner" (``reports/surrogate.md``).

Predicted corners
-----------------

``make liberty`` also writes the six corners that the kit lacks (ss_0p55v_125c, ss_0p60v_m40c, tt_0p60v_85c, tt_0p80v_25c, ff_0p85v_m40c and ff_0p85v_125c) for each predicted cell. ``thrycap liberty CELL CORNER OUT`` at such a corner fits the quadratic model of every case over the cell's Latin hypercube records and writes the case at the corner's supply, temperature and model corner, with the residual term at zero. The Liberty figures are then taken over the predicted cases as over measured ones, and the file's opening comment says that they are predicted. A failed training point fails the command, and a case predicted at zero or below is an error. The committed sweep report must pass at the kit corners and at the predicted points, or the cell is left out of every library. ``liberty/thrycap_tt_0p80v_25c.lib`` is the committed sample of a predicted corner.

The predicted corners have a signoff configuration of their own, ``signoff/thrycap_predicted.toml``, which includes the locked limits of those corners and names the cells of ``PREDICTED_CELLS`` in ``[library]``. Signoff reads and simulates every predicted library as it does a measured one, and the direct bench of each predicted cell runs at every predicted corner on signoff's netlist, with its spec row in the locked form (``direct_dffhqnx1``). A cell that a corner leaves out cannot stand in a configuration that judges every cell at every corner, which is why the latches and SDFHx1 are in the kit configuration only. The predicted cells are DFFHQNx1 and DFFASRHQNx1. The timed path stays at the kit corners, the only ones with the kit's driver table. ``make check`` runs both configurations whole and fails when either fails. ``make corners`` runs a direct session of every cell at the six corners and writes the report "Predicted corners against direct runs" (``reports/corners.md``).

Signoff's logic and arcs checks solve a DC operating point before their transients. At ss_0p60v_m40c and ff_0p85v_m40c the plain solution, gmin stepping and source stepping fail, and ngspice's transient operating point, which comes next, stops at its default step of 100 ns over 10 us. The predicted configuration gives it a step of 10 ps over 10 ns (``optran 1 1 1 10p 10n 0`` under ``[spice] init``), which signoff adds to every simulation of that configuration.

Liberty
-------

For each edge the largest value over every case and history is ``rise_capacitance`` (or ``fall_capacitance``), and ``rise_capacitance_range`` runs from the smallest to the largest. ``capacitance`` is the larger of rise and fall. The Miller part is the largest switching case less the largest held case, and is reported beside the totals with every case and history. Each library holds its corner's ``operating_conditions``, ``nom_voltage``, ``nom_temperature``, ``voltage_map``, the ``pg_pin`` groups, the slew and delay thresholds of the kit's SEQ RVT TT header, the area from the kit's LEF, and the sequential group with the function of each output. No timing arc is written.

Verification
------------

.. list-table::
   :header-rows: 1
   :widths: 20 55 25

   * - check
     - reference and limit
     - where
   * - kit median
     - the kit's rise and fall capacitance per pin at its three corners, median error at most 25 %
     - ``thrycap accuracy``, bench ``accuracy``
   * - direct runs
     - a fresh run on signoff's header and netlist, every value within 5 % or 0.02 fF
     - bench ``direct_CELL`` at every corner
   * - pin capacitance
     - signoff's own charge over swing, within a factor of 1.35
     - signoff ``arcs``
   * - reading
     - OpenSTA and Yosys, no error or warning
     - signoff ``liberty``
   * - function
     - the transistor netlist in ngspice
     - signoff ``logic``
   * - committed sample
     - ``liberty/`` against the rebuilt file, 1 %
     - signoff ``rebuilt``
   * - method
     - 1 fF and 2 fF from a hand calculation, and a NAND2 against a 0.25 ps reference, 0.5 %
     - ``Method.*``
   * - Miller part
     - hand-written testbenches of DHLx1 D and of SDFHx1 SE rise (``tests/cases/*_miller.sp``), each with its own stimulus, charge measurement and facing-node check, 0.02 fF; the SDFHx1 testbench sets up the largest switching and held case, so it checks the Miller part as written
     - ``MillerPart.*``, ``MillerTestbench.*`` (the limit just past, both orders, a missing or garbled value)
   * - resistor floor
     - DFFHQNx1 on its prepared netlist with and without the floor, one point at each kit corner, 0.01 %; each scale suffix just below, at and just above 1 milliohm, and a garbled value
     - ``ResistorFloor.*``
   * - session against single runs
     - two extreme points (SS 0.55 V -40 C, FF 0.85 V 125 C), 0.1 %
     - ``Cells/CellSession.ExtremePointsAgainstEachAlone``
   * - numerical settings
     - half the ramp step, half the largest step and half ``reltol`` at SS 0.55 V 125 C and FF 0.85 V -40 C, 0.25 %
     - ``Cells/CellSession.ConvergenceAtTheExtremes``
   * - recipe cases
     - every case of every cell at TT, its facing node and its floating nodes' classes
     - ``Recipes.*``
   * - case histories and settled state
     - every window of three earlier events before each edge at the three kit corners, and every settled case after idles of 1 ns, 100 ns and 10 us at nine corners and one held-out point, within the written range by 5 % or 0.02 fF (``make sweep``, ``reports/sweep/CELL.md``); ``thrycap liberty`` leaves a cell out on a miss or a digest that differs
     - ``SweepMisses.*`` (each limit just past, both orders, a missing value), ``SweepReport.*``
   * - committed sweep
     - every digest of each committed report against the decks as built; the walks and the idle decks at tt_0p70v_25c run again within 0.25 %; a changed recipe, netlist, template or ngspice version changes the digests
     - ``SweepReportDigests.*``, ``SweepReportSample.*``, ``SweepDigests.ChangedInputsChangeTheDigests``
   * - histories and settling
     - the two D rise held histories of DHLx1 differ by more than 5 % at 200 ps and agree within 0.25 % after an idle of 10 us (SS 0.55 V 125 C); a direction declared unreachable fails when forced, in DHLx1 and in a copy of SDFHx1's recipe that measures D fall with node 11 falling while the master is transparent on D; a recipe without the history of a D fall while closed leaves DHLx1 out
     - ``Histories.*``, ``Recipes.ScanFlopForcedUnreachableDirectionFails``
   * - timed path
     - a kit BUFx2 into four of every input pin of each library cell on a net of its own, OpenSTA against ngspice for both edges, worst error at most 10 % of the ngspice delay; a pin doubled in a copy of the sample misses on its cell's net
     - bench ``timed_path`` (``thrycap paths``), spec row ``timed_path``, stretch row ``timed_path_point``, ``TimedPath.DoubledPinMissesOnItsCellsNet``
   * - net load
     - OpenSTA's ``report_net -digits 6`` on a net of fourteen input pins of the five cells (``tests/cases/net_load.v``) in the committed measured sample, and on a net of six DFFHQNx1 pins and the four DFFASRHQNx1 pins, each on a flip-flop of its own (``tests/cases/net_load_predicted.v``), in the committed predicted sample: each load's upper figure against its ``capacitance`` and its lower against its least range value, the net's lower against the lesser of the rise and fall sums of range minima and its upper against the greater of their sums of maxima (OpenSTA adds one edge at a time), within 0.1 %; a ``capacitance`` 0.2 % off its ranges, and a library that OpenSTA warns about, fail
     - ``tcl/report_net_check.tcl``, ``NetLoad.*``, ``ReportNet.*``, ``NetLoadCompare.*``
   * - mapping
     - Yosys ``dfflibmap`` of a 4-bit counter (``tests/cases/counter.v``) onto each committed sample, measured and predicted, maps all four flip-flops onto DFFHQNx1 and leaves none generic, also beside SDFHx1; without the flip-flop dfflibmap stops (it cannot legalize one, and SDFHx1 does not stand in), and with it under another name the count fails
     - ``yosys/counter_map.ys``, ``CounterMap.*``, ``CounterMapBesideTheScanFlop.*``
   * - held-out points and budget
     - the quadratic Latin hypercube model of each predicted cell against 20 held-out runs, worst ratio at most 1.0; transients per pin at most 30
     - spec rows ``heldout`` and ``budget`` (bench ``accuracy``), ``HeldoutFigures.*``, ``Surrogate.SwappedColumnsMissTheHeldOutBound``
   * - predicted corners
     - each figure of a predicted corner's written library against a direct run on signoff's netlist there, worst ratio at most 1.0; the model's prediction at two corners and the comparison against hand calculations
     - locked row ``direct_dffhqnx1`` of ``signoff/thrycap_predicted.toml``, ``PredictedRecords.*``, ``CornerValues.*``, ``WrittenCornerValues.*``
   * - cache
     - a stored point returns its records, a changed model, netlist, recipe, template, point, option set or ngspice version misses, a garbled entry or one whose records do not match its digest fails by name, and a rebuilt program under ``make liberty`` starts no transient
     - ``CacheKey.*``, ``Cache.*``
   * - pending list
     - no accuracy gate of either configuration stands on it
     - ``PendingList.*``, ``make pending``

The direct bench (``thrycap direct CELL``) runs at every signoff corner. It writes its own deck that includes ``$SIGNOFF_HEADER`` and a copy of ``$SIGNOFF_NETLIST`` with the resistor floor of netlist preparation applied and no other change, so it does not depend on the rest of Thrycap's netlist preparation, measures every pin, edge, case and history and the extreme windows of the history walk, and prints ``worst_ratio``, the worst error of the seven capacitance figures of each pin in the written library as a share of the larger of 5 % and 0.02 fF. The extreme windows are those that the Extremes table of the committed ``reports/sweep/CELL.md`` gives before the least and the greatest value of each pin and edge in the walk at the three kit corners, and each is played once, as in a piece of the walk, in one ngspice run. A missing or unreadable report fails the bench.

Yosys 0.69 maps no flip-flop onto SDFHx1. Its ``dfflibmap`` takes a ``next_state`` that is one pin, the inverse of one pin or a flip-flop with enable, and skips SDFHx1 with the debug message "Inference failed on expression '(!D * !SE) + (!D * !SI) + (SE * !SI)' in next_state attribute of cell 'SDFHx1_ASAP7_75t_R' because it does not contain ff output 'IQN' - skipping." A scan flip-flop (``tests/cases/scan_flop.v``) is therefore mapped onto DFFHQNx1, with its multiplexer left to ``abc``.

Timed path
----------

The timed path (``thrycap paths CORNER``) times one net for each library cell. A kit BUFx2 drives each net from the common input, and the net's loads are four of each input pin of its cell. Both edges of every net are timed in OpenSTA, from the kit's driver table into the written pin capacitance, and in ngspice, with every driver and load as transistor netlists in one transient. Each driver is also run alone into a capacitor of its net's written load, which separates the kit's table from the pin figures. The library cells are those that ``[library] cells`` of ``signoff/thrycap.toml`` lists, and their input pins are those of the written library at the corner. A run fails before OpenSTA starts when a pin is not a load on its cell's net in ``tests/cases/timed_path.v``, when a net holds pins of two cells, or when a library cell has no net, and the message names the cell and pin.

A net of its own for each cell keeps one cell's figure free of the others. The written figure is charge over swing between the slew thresholds, while the delay sees the charge up to the 50 % point, which is about a fifth smaller because the pins' gate capacitance is lower in the first half of the swing. A net shared by every pin would sum that excess over the whole library. On its own net a cell's figure depends on its own pins, and a wrong pin weighs more than on the shared net because the net is lighter. ``TimedPath.DoubledPinMissesOnItsCellsNet`` doubles DHLx1 D in a copy of the committed sample, and DHLx1's net must miss the gate while the other nets stay within it.

Each load is placed in the case that its written capacitance takes, which is the larger case of its pin and edge in the report "Input capacitance at the kit's corners". A second input (``data``) rises while the net is low, so the DHLx1 CLK loads open on a new D and their rise is the switching case. One netlist serves every corner, so at SS the DHLx1 D and CLK loads rise in the switching case although the held case is larger there (the report "Input capacitance at the kit's corners" gives both cases). The SDFHx1 loads have every other input tied to a constant, with CLK low under the D, SE and SI loads. Because no constant lets the slave change, its CLK loads rise in the held case, up to 0.6 % below the written switching case. The written D rise (TT and SS) and SI fall (TT and SS) are held cases after the master has closed, which the transparent loads cannot reach, so those loads switch and lie up to 1.1 % (D) and 3.1 % (SI) below the written value.

The gate is the locked row ``timed_path``. The worst edge's error against the ngspice delay, printed as ``worst_error_pct``, must be at most 10 % at every signoff corner. The project's own goal is an error within the larger of 5 % and 2 ps (``worst_ratio`` at most 1). It is the stretch row ``timed_path_point``, printed and not gating, because no single NLDM pin capacitance was found that meets it and the kit median together. The section Figures gives the worst error of the current run.

Deliberate faults
-----------------

Each fault is a patch under ``tests/faults/`` that signoff applies to a copy of the project.

.. list-table::
   :header-rows: 1
   :widths: 25 50 25

   * - fault
     - patch
     - must fail
   * - ``miller_opaque_rebuilt``
     - the switching cases of DHLx1 D run with the latch opaque
     - ``rebuilt``
   * - ``miller_opaque_testbench``
     - the same
     - ``MillerPart.*``, run by ``make test-miller``
   * - ``fins_direct``
     - M2 of DFFHQNx1 (3 fins, driven by D) doubled in netlist preparation
     - ``spec:direct_dffhqnx1``
   * - ``fins_rebuilt``
     - the same
     - ``rebuilt``
   * - ``swapped_columns``
     - supply and temperature swapped in DFFHQNx1's training rows, not in the rows of the predictions
     - ``spec:heldout``
   * - ``predicted_value_scaled``
     - the rise capacitance of DFFHQNx1 D written 10 % high at ff_0p85v_125c alone (predicted configuration)
     - ``spec:direct_dffhqnx1``

Each fault's build remakes only the faulted cell, and only at the corners that its check reads. The changed netlist of the fin-count fault changes every deck of the cell's sweep, so ``fins_direct`` makes the cell's sweep report again in the copy, where the cell would otherwise be left out of the library for digests that differ, and ``fins_rebuilt`` catches that omission. The swapped columns change the fit alone, so their build remakes only the program, and the scaled value changes one predicted corner's library.

Figures
-------

``.ci/run`` on a fresh clone (``make check``: the tests, ``make models`` and ``signoff run`` of both configurations) gave, for the kit corners, a kit median error of 8.07 % over the five cells (at most 25 %), worst direct ratios of 0.140 (DFFHQNx1), 0.110 (DHLx1), 0.167 (DLLx1), 0.603 (SDFHx1) and 0.707 (DFFASRHQNx1), each at ss_0p63v_100c, a worst timed-path error of 7.40 % (DFFASRHQNx1's net, fall at ff_0p77v_0c), a held-out worst ratio of 0.258 and at most 27 transients a pin, and ended SIGNOFF PASS. The direct benches measure the cases and each corner's extreme windows of the committed walk. The predicted configuration gave worst direct ratios of 0.351 (DFFHQNx1, ss_0p55v_125c) and 0.745 (DFFASRHQNx1, tt_0p60v_85c) and ended SIGNOFF PASS. The design review gives the commit of the run. Per-pin values are in the report "Input capacitance at the kit's corners".
