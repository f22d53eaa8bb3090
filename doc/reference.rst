Thrycap reference manual
========================

Thrycap measures the input pin capacitance of ASAP7 sequential cells with ngspice and writes it as Liberty. The measurement follows the input capacitance of a receiver as a timing tool uses it. An ideal source drives the pin with a straight ramp, the charge that the source delivers between the lower and upper slew thresholds is integrated, and the capacitance is that charge divided by the voltage between the two thresholds. Rise and fall are measured separately. The response models of "Timing Analysis Techniques Review for sub-30 nm Circuit Designs" (section III, Eq. 1 and Eq. 2) and its sampling plans (section II) will predict corners that the kit lacks, and are not built in this release.

Flow
----

``make liberty`` runs these steps for each cell. Every file under ``build/`` is generated.

================  ==========================================  ===============================================
step              input                                       output
================  ==========================================  ===============================================
netlist           the kit's ``.sp`` netlist of the flavour    ``build/netlist/CELL.sp``
session           recipe ``cells/CELL.toml``, deck templates  ``build/runs/CELL/records.json``
liberty           records of one corner                       ``build/liberty/CORNER/CELL.lib``
merge             every cell of one corner                    ``build/liberty/thrycap_CORNER.lib``
================  ==========================================  ===============================================

``make report`` writes ``reports/capacitance.md`` from the records, and ``make samples`` copies the typical corner's library to ``liberty/``.

Netlist preparation
-------------------

A cell is taken from the kit's netlist with every ``PM_CELL%NET`` subcircuit that holds its extracted resistors and capacitors. Each MOSFET line is renamed to start with ``N`` so that ngspice binds it to the OSDI BSIM-CMG model, its ``W=`` is dropped because BSIM-CMG takes ``nfin``, and every ``$`` annotation is removed. Nothing else is changed. A cell that the netlist lacks is an error that names it.

Recipes
-------

A recipe in ``cells/`` gives the stimulus that sets every state it measures in, because the state after the supply ramp is not assumed. Inputs start low, and each step ramps one input to its other level. A step with a case is measured.

================  ==================================================================================
key               meaning
================  ==================================================================================
name, cell        brief name and netlist name
inputs, outputs   pins, as the ``.subckt`` line of the kit's ``.sp`` netlist names them
clocks            inputs marked ``clock : true`` in Liberty
period_ps         time from one step to the next
liberty           state group (``ff`` or ``latch``), its two variables, its attributes and the functions
facing            node inside the cell that faces each pin on each edge (extracted netlist names)
single            an edge on which no state moves the facing node, with the reason
step              pin, and ``case`` = switching, held or single where the step is measured
================  ==================================================================================

Every pin and edge must have one switching and one held case, or one single case, and the recipe reader refuses anything else. The facing node is the first stage whose state the edge can move.

==========  ============  ============================  ========================================
cell        pin, edge     facing node                   cases
==========  ============  ============================  ========================================
DFFHQNx1    D             master node (net 8)           CLK low (transparent), CLK high (held)
DFFHQNx1    CLK rise      slave node (net 10)           slave takes a new value, or the same
DFFHQNx1    CLK fall      master node (net 8)           master opens on a new D, or the same
DHLx1       D             storage node (net 8)          CLK high (transparent), CLK low (held)
DHLx1       CLK rise      storage node (net 8)          latch opens on a new D, or the same
DHLx1       CLK fall      storage node (net 8)          one case: the latch closes
==========  ============  ============================  ========================================

Sessions
--------

Each cell gets one ngspice session in its own run folder. The control script loads each model corner's circuit once with ``source`` and runs its points one after the other. A point is applied with ``alterparam vdd``, ``reset`` and ``option temp``, and every source of the testbench (the supply ramp and each input's levels) is written in terms of the parameter ``vdd``. A scalar ``alter`` of the supply is not used, because a PWL source keeps the levels of its points. Each transient starts from a 50 ps supply ramp with ``uic``, because the DC operating point of a latch can fail to converge at cold corners. One ngspice run uses one thread.

The input transition is 40 ps from 10 to 90 %, the geometric middle of the kit's transition index (5 to 320 ps). Each ramp is written with knots at a tenth of its length, so that the time step inside a ramp is at most 5 ps while the rest of the transient takes the simulator's own steps. Solver and tolerance settings are ``.options`` lines of the circuit, because ``reset`` drops an option that the control script gives.

==========  ========  ========  ========  ==============
option set  method    reltol    chgtol    ramp knots
==========  ========  ========  ========  ==============
first       trap      1e-4      1e-18     10
retry       gear      1e-4      1e-18     40
==========  ========  ========  ========  ==============

The measured charge is about 3e-16 C, far below ngspice's default ``chgtol`` of 1e-14 C, so ``chgtol`` is set explicitly. The first set was chosen by the convergence test (``Session.ConvergenceAtTheExtremes``): at SS 0.55 V 125 C and FF 0.85 V -40 C, half the ramp step and half ``reltol`` must move no value by more than 0.25 %.

Checks of every point
---------------------

The session samples each measured ramp in the same transient.

========================  ==============================================================  ================================
check                     sampled                                                         limit
========================  ==============================================================  ================================
levels                    v(VDD) and every input 1 ps before the ramp                     within 1 mV of the intended level
facing node, switching    the facing node 1 ps before the ramp and 1 ps before the next   moves by more than 90 % of vdd
facing node, held         the same                                                        moves by less than 10 % of vdd
capacitance               charge over swing                                               a positive number
========================  ==============================================================  ================================

The facing node is judged by its settled level after the step, so a short feedthrough bump of a clocked node (up to 22 % of the supply on the master node of DFFHQNx1 at CLK fall) does not fail a held case. A point that fails a check, or whose transient aborts or leaves a value missing, is run again with the retry set. A point that fails twice is recorded as failed with ngspice's words and never gets a value. Its cell is left out of that corner's library, whose file says so, and ``thrycap check`` fails, naming cell, pin, edge, case and corner.

Liberty
-------

For each edge the larger of the two cases is ``rise_capacitance`` (or ``fall_capacitance``), and ``rise_capacitance_range`` is the smaller and the larger. ``capacitance`` is the larger of rise and fall. The Miller part is the switching case less the held case, and is reported beside the totals. Each library holds its corner's ``operating_conditions``, ``nom_voltage``, ``nom_temperature``, ``voltage_map``, the ``pg_pin`` groups, the slew and delay thresholds of the kit's SEQ RVT TT header, the area from the kit's LEF, and the state group with the function of each output. No timing arc is written.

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
     - ``thrycap check``, bench ``accuracy``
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
     - a hand-written DHLx1 testbench, 0.02 fF
     - ``MillerPart.*``
   * - session against single runs
     - two extreme points, 0.1 %
     - ``Session.ExtremePointsAgainstEachAlone``
   * - numerical settings
     - half the step and half ``reltol``, 0.25 %
     - ``Session.ConvergenceAtTheExtremes``
   * - recipe cases
     - every case of every cell at TT
     - ``Recipes.*``
   * - timed path
     - the kit's BUFx2 into every input pin of the library's cells, OpenSTA against ngspice for both edges, worst error at most 10 % of the ngspice delay
     - bench ``timed_path`` (``thrycap paths``), spec row ``timed_path``, stretch row ``timed_path_point``
   * - pending list
     - no accuracy gate stands on it
     - ``PendingList.*``, ``make pending``

The direct bench (``thrycap direct CELL``) runs at every signoff corner. It writes its own deck that includes ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so it does not depend on Thrycap's netlist preparation, measures every pin, edge and case, and prints ``worst_ratio``, the worst error of the seven capacitance figures of each pin in the written library as a share of the larger of 5 % and 0.02 fF.

Timed path
----------

The timed path (``thrycap paths CORNER``) is the kit's BUFx2 driving one net whose loads are every input pin of every library cell, four of each, so sixteen in this release. Both edges are timed in OpenSTA, from the kit's driver table into the written pin capacitance, and in ngspice, with the driver and every load as transistor netlists. The library cells are those that ``[library] cells`` of ``signoff/thrycap.toml`` lists, and their input pins are those of the written library at the corner. A run fails before OpenSTA starts, naming the cell and pin, when one of those pins is not a load on the net in ``tests/cases/timed_path.v``.

Each load is placed in the case that its written capacitance takes, which is the larger case of its pin and edge in the report "Input capacitance at the kit's corners". A second input (``data``) rises while the net is low, so the DHLx1 CLK loads open on a new D and their rise is the switching case. One netlist serves every corner, so at SS the DHLx1 D and CLK loads rise in the switching case although the held case is larger there, by 0.0024 fF and 0.0001 fF.

The gate is the locked row ``timed_path``. The worst edge's error against the ngspice delay, printed as ``worst_error_pct``, must be at most 10 % at every signoff corner. The project's own goal is an error within the larger of 5 % and 2 ps (``worst_ratio`` at most 1). It is the stretch row ``timed_path_point``, printed and not gating, because no single NLDM pin capacitance was found that meets it and the kit median together (Design review, second review, S4).

``make liberty`` and then ``build/cmake/thrycap paths`` at each corner, at commit 421c87c8423e, gave these figures. The rise was the worst edge at every corner.

==============  ============  ============  ===============  ===========
corner          OpenSTA (ps)  ngspice (ps)  worst error (%)  worst ratio
==============  ============  ============  ===============  ===========
tt_0p70v_25c    41.26         38.41         7.42             1.42
ff_0p77v_0c     31.65         29.71         6.55             0.97
ss_0p63v_100c   55.31         52.32         5.71             1.14
==============  ============  ============  ===============  ===========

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

Each fault's build remakes only the faulted cell, and only at the typical corner where its check reads no other.

Figures
-------

The figures below were made by ``make report`` at commit 765a52acb7ae and by ``signoff run signoff/thrycap.toml`` on the same records. The kit median error is 6.33 % over 24 figures, the largest single error is 18.6 % (DHLx1 CLK fall at ss_0p63v_100c), and the worst direct ratio is 2.5e-5. Per-pin values are in ``reports/capacitance.md``.
