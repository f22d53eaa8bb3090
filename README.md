# Thrycap

Thrycap characterises the input pin capacitance of the ASAP7 sequential cells with ngspice and writes Liberty for them. Each input is driven by a straight ramp, and the charge that its source delivers between the slew thresholds of the kit's Liberty header is divided by the voltage between those thresholds. Every pin is measured on both edges, with the node that the pin faces moving (the switching case) and with it held, each after every history that leaves the facing stage in a different state and once more after an idle, so the Liberty figures carry the Miller part and the histories as a range. A sweep of every sequence of three earlier input events checks that range at the kit's corners. The method and its checks are described in `doc/reference.rst`.

This release measures DFFHQNx1_ASAP7_75t_R, DHLx1_ASAP7_75t_R and DLLx1_ASAP7_75t_R (R flavour) at the three corners that the kit ships.

| corner | process | vdd (V) | temperature (C) |
|---|---|---|---|
| tt_0p70v_25c | TT | 0.70 | 25 |
| ff_0p77v_0c | FF | 0.77 | 0 |
| ss_0p63v_100c | SS | 0.63 | 100 |

ICGx1_ASAP7_75t_R has its recipe and tests but is left out of the libraries, because its pins miss the timed-path gate. It, the other cells, the response models and the predicted corners are listed in `signoff/pending` with the reason each is open.

DFFHQNx1 is also written at the six corners that the kit lacks, from the quadratic response model of the Latin hypercube plan:

| corner | process | vdd (V) | temperature (C) |
|---|---|---|---|
| ss_0p55v_125c | SS | 0.55 | 125 |
| ss_0p60v_m40c | SS | 0.60 | -40 |
| tt_0p60v_85c | TT | 0.60 | 85 |
| tt_0p80v_25c | TT | 0.80 | 25 |
| ff_0p85v_m40c | FF | 0.85 | -40 |
| ff_0p85v_125c | FF | 0.85 | 125 |

Every CI run judges that model at 20 held-out points (spec rows `heldout` and `budget`) and each predicted corner against a direct session there (spec row `predicted`). Both latches miss at the held-out points on one settled case and are left out of the predicted corners. CI runs the three plans and the held-out points on a fixed sample of two cells, DFFHQNx1 and DHLx1 (`make plans`, report in `build/surrogate.md`), because all of them on every cell would take CI on two cores past its limit; `make study` runs them on every library cell and writes `reports/surrogate.md`, and `make corners` compares every cell's predictions with direct runs in `reports/corners.md`.

## Commands

    make liberty     # builds the program, runs one ngspice session and one history sweep per cell and the training of the predicted cells, writes build/liberty/thrycap_CORNER.lib
    make check       # the tests: ctest, make liberty, signoff, then prints signoff/pending
    make models      # make liberty, the held-out points and the direct sessions at the predicted corners, for thrycap check
    make study       # the response models: three training plans and the held-out points per cell, reports/surrogate.md
    make plans       # the same on the two cells that CI runs, build/surrogate.md

Both commands set themselves up from a clean checkout. Every point that passes is kept in `build/cache/` under the digest of its deck, so a later `make liberty` simulates only the points whose deck, kit files or ngspice changed. `make report` regenerates `reports/capacitance.md`, and `make samples` copies the typical corner's library to `liberty/`, where it is committed and compared with every rebuild.

The machine must have cmake, g++, Eigen, GoogleTest, Boost, nlohmann-json, toml++ and OpenSSL's libcrypto (`.ci/run` installs them with apt-get), ngspice 45 with OSDI, the ASAP7 kit in `$PDK_ROOT/asap7` and OpenROAD-flow-scripts in `$FLOW_HOME`, whose ASAP7 platform holds the kit's Liberty and LEF.

## Sign-off

The project needs the `signoff` tool. `make check` runs `signoff run signoff/thrycap.toml`, which reads and simulates the written libraries again, runs the project's direct benches at every corner and plants the faults under `tests/faults/`. Only a last line of SIGNOFF PASS means signed off. `signoff/thrycap.limits.toml` is the locked specification and is copied unchanged from the project's shared lock.

## The asynchronous flip-flop

The specification names a flip-flop with asynchronous set and reset, ASYNC_DFFHx1. The kit's netlists contain no cell of that name, so DFFASRHQNx1_ASAP7_75t_R, the kit's flip-flop with asynchronous set and reset, takes its place. Its pins are named as the kit's `.sp` netlist names them (RESETN and SETN). It is not built yet and stands in `signoff/pending` until it is built and passes.
