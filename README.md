# Thrycap

Thrycap characterises the input pin capacitance of the ASAP7 sequential cells with ngspice and writes Liberty for them. Each input is driven by a straight ramp, and the charge that its source delivers between the slew thresholds of the kit's Liberty header is divided by the voltage between those thresholds. Every pin is measured on both edges, with the node that the pin faces moving (the switching case) and with it held, each after every history of events 200 ps apart (300 ps for DFFASRHQNx1) that leaves the facing stage in a different state, so the Liberty figures carry the Miller part and the histories as a range. A committed sweep checks that range: every sequence of three earlier input events at the kit's corners, and every settled state after idles of 1 ns, 100 ns and 10 us at nine corners. The method and its checks are described in `doc/reference.rst`.

This release measures DFFHQNx1_ASAP7_75t_R, DHLx1_ASAP7_75t_R, DLLx1_ASAP7_75t_R, the scan flip-flop SDFHx1_ASAP7_75t_R and the flip-flop with asynchronous set and reset DFFASRHQNx1_ASAP7_75t_R (R flavour) at the three corners that the kit ships.

| corner | process | vdd (V) | temperature (C) |
|---|---|---|---|
| tt_0p70v_25c | TT | 0.70 | 25 |
| ff_0p77v_0c | FF | 0.77 | 0 |
| ss_0p63v_100c | SS | 0.63 | 100 |

ICGx1_ASAP7_75t_R has its recipe and tests but is left out of the libraries, because its pins miss the timed-path gate. It, the other cells, the response models and the predicted corners are listed in `signoff/pending` with the reason each is open.

DFFHQNx1 and DFFASRHQNx1 are also written at the six corners that the kit lacks, each from the quadratic response model of its Latin hypercube plan:

| corner | process | vdd (V) | temperature (C) |
|---|---|---|---|
| ss_0p55v_125c | SS | 0.55 | 125 |
| ss_0p60v_m40c | SS | 0.60 | -40 |
| tt_0p60v_85c | TT | 0.60 | 85 |
| tt_0p80v_25c | TT | 0.80 | 25 |
| ff_0p85v_m40c | FF | 0.85 | -40 |
| ff_0p85v_125c | FF | 0.85 | 125 |

Every CI run judges those models at 20 held-out points each (spec rows `heldout` and `budget`), and signs off each predicted corner with the direct benches of both cells there. Both latches' and SDFHx1's models meet the held-out bound, but after a long idle at ss_0p60v_m40c a settled value of each lies above the range that its model would write there, so they are left out of the predicted corners. `make study` runs the random, Latin hypercube and Sobol plans and the held-out points on every library cell and writes `reports/surrogate.md`, and `make corners` compares every cell's predictions with direct runs in `reports/corners.md`.

## Commands

    make liberty     # builds the program, runs one ngspice session per cell and the training of the predicted cells, writes build/liberty/thrycap_CORNER.lib
    make check       # the tests: ctest, make models, signoff, then prints signoff/pending
    make models      # make liberty, the held-out points and the direct sessions at the predicted corners, for thrycap accuracy
    make sweep       # every piece of every history walk and every settled idle of every swept cell, reports/sweep/CELL.md
    make study       # the response models: three training plans and the held-out points per cell, reports/surrogate.md

Both commands set themselves up from a clean checkout. Every point that passes is kept in `build/cache/` under the digest of its deck, so a later `make liberty` simulates only the points whose deck, kit files or ngspice changed. `make liberty` reads the committed sweep reports and leaves out a cell whose report misses its written range or whose deck digests differ from the decks as built, so a change of a recipe, a netlist, a deck template or ngspice needs `make sweep`. CI checks every digest of the reports and runs the first piece of each walk and every eighth after it, and the idle decks at tt_0p70v_25c, again. `make report` regenerates `reports/capacitance.md`, and `make samples` copies the typical corner's library to `liberty/`, where it is committed and compared with every rebuild.

The machine must have cmake, g++, ccache, Eigen, GoogleTest, Boost, nlohmann-json, toml++ and OpenSSL's libcrypto (`.ci/run` installs them with apt-get), ngspice 45 with OSDI, the ASAP7 kit in `$PDK_ROOT/asap7` and OpenROAD-flow-scripts in `$FLOW_HOME`, whose ASAP7 platform holds the kit's Liberty and LEF.

## Sign-off

The project needs the `signoff` tool. `make check` runs `signoff run` on two configurations, `signoff/thrycap.toml` for the kit corners and `signoff/thrycap_predicted.toml` for the predicted corners, and fails when either fails. Each reads and simulates the written libraries of its corners again, runs the project's direct benches at every corner and plants the faults under `tests/faults/`. Only a last line of SIGNOFF PASS means signed off. `signoff/thrycap.limits.toml` and `signoff/thrycap_predicted.limits.toml` are the locked specification and are copied unchanged from the project's shared lock.

## The asynchronous flip-flop

The specification names a flip-flop with asynchronous set and reset, ASYNC_DFFHx1. The kit's netlists contain no cell of that name, so DFFASRHQNx1_ASAP7_75t_R, the kit's flip-flop with asynchronous set and reset, takes its place, and its row in `signoff/pending` keeps that substitution. Its pins are named as the kit's `.sp` netlist names them (RESETN and SETN, both active low). Its Liberty `ff` group carries `clear`, `preset` and both `clear_preset_var`s, and Yosys `dfflibmap` maps a counter with an asynchronous reset onto it (`yosys/counter_async_map.ys`). No edge into or out of RESETN and SETN low together is measured. RESETN rise out of that state (reset released while set is still asserted) moves node 12, which no measured case does, and lies above the written RESETN rise figure, so that figure does not cover this use.
