# nilgai-shift

nilgai-shift sizes a 60 GHz reflection-type phase shifter (RTPS) and its oscillation-based test (OBT) core on IHP SG13G2 from one description file, design/rtps60.toml. It renders the cells and testbenches as SPICE from Jinja2 templates, draws the layouts through Magic Tcl with Magic's SG13G2 device generators, and hands both to the installed sign-off command. The method follows the thesis Design of mm-wave Reflection-Type Phase Shifters with Oscillation-Based Test capabilities.

The first drawn cell is the reflective load, rtps_load, sized by the load study. The load, its series line and the coupler's impedance and coupling were then sized together on the phase shifter's own figures (the margin pass of the load study). The phase shifter is simulated whole with its OBT lines attached and off, each ended by the switched RF short that the OBT tank study chose, and meets the phase and loss rows at three corners and at the five crossing corners with about 15 deg and 1.3 dB to spare. The tank study also measured the test-mode tank, its band and tail window, and the calibration residual it predicts, which misses its row. It is also laid out whole as rtps60 (coupler, junctions, series lines, both loads, meandered feed stubs and OBT lines, DC blocks, the Metal1 plane, the obt_core area kept free), drawn from the sizing and judged by sign-off for DRC, LVS and area; it is not simulated as a whole. The coupler is modelled and synthesised from the kit's back-end data (a CS-CPW field-path and partial-inductance model, no field solver), and the single lines are sized as microstrips whose capacitance comes from a closed form; the feed stubs and OBT lines are drawn folded, at the length at which each fold with its runs coupled stands for the sized straight line at 60 GHz, and modelled on their drawn paths with that coupling. Their netlists go into build/rtps60/models/lines.spice. The rest of the plan is listed, with the reason each part is open, in signoff/pending.

## Commands

The main job runs the flow from the description to sign-off:

    make

It runs `nilgai-shift size` (which characterises the load in ngspice, writes the equal-phase code table, synthesises the coupler and sizes the lines), `layout`, `render` (cells, benches and lines.spice, whose folded lines follow the layout's paths), draws the GDS with Magic, and runs `signoff run signoff/rtps60.toml` on what it built. Sign-off runs the load bench and the sparam bench (the whole phase shifter between two 50 ohm ports, with the extracted loads, at three corners) and plants the varactor_width fault. The flow then compares the extracted load with its schematic at both ends of the code table (`make check-load`), compares the line models with their second computations (`make check-lines`: two field solvers, Wheeler's rule and the ladder in ngspice against the even/odd modes), compares the analytic phase shifter with the sparam bench (`make check-analytic`), compares Magic's strip-to-shield capacitance of the drawn coupler with the model (`make check-strips`), and draws the load's curves, the coupler, the phase shifter's phase, loss and S11, and a picture of each drawn cell into build/plots/ (`make plots`, `make plots-sparam`, `make pictures`).

The last two steps of the main job study the OBT's test-mode tank on the extracted load. `make tank` runs the tank bench (the phase shifter in test mode seen from the pair's collectors, with the line models at the OBT band in build/rtps60/models/lines_band.spice) at the three corners, sweeps the pair alone over its tail current at ss_hot, and writes the band, tank resistance and margin of every code, the tail window for each feed option and the residual predicted from the sign-off's sparam phases to build/rtps60/tank.json, with two plots in build/plots/. `make check-ringdown` compares the band that the band finder takes from one code's .ac at tt with the frequency of a ring-down of the same circuit in .tran, the pair held on a tail below its start.

The search of the load's design space takes a few minutes and runs on its own:

    make study-load

It writes build/rtps60/study/load_study.json and build/plots/load_study.png.

The search that sizes the load, the series line and the coupler together takes about ten minutes on eight cores and also runs on its own:

    make study-margin

It draws and extracts every load of its grid, synthesises the couplers, judges each point with the analytic phase shifter at three corners, runs the best four on the sparam bench, and writes build/rtps60/study/margin_study.json and build/plots/margin_front.png.

The choice of the OBT lines and their far ends runs on its own, after the main job, in about six minutes on eight cores:

    make study-tank

It runs every candidate of src/nilgai_shift/obt/study.py on the sparam bench, with its OBT attached and off, and on the tank bench at the three corners, prints a table of the phase and loss rows, the tank, the margin and the residual of each, and writes build/rtps60/tank_study.json. After `make crossings`, `make tank-crossings` runs the tank bench at the crossing corners against the tt map of `make tank` and writes build/rtps60/tank_crossings.json.

The split of the extracted load's loss by part also runs on its own, after `make gds`:

    make loss-split

It extracts rtps_load, runs the load bench at three corners on the extracted netlist, on copies with parts of its wiring shorted or removed and on the schematic, and writes the share of each part to build/rtps60/loss_split.json.

The crossing corners, which the specification's three corners do not cover, also run on their own, after the main job:

    make check-load
    make crossings

They run the sparam bench on the extracted load at each crossing, print its figures and write build/rtps60/crossings.json. The crossings and the reason each is run are held in one table in src/nilgai_shift/rtps/crossings.py.

The datasheet tables are regenerated from a run and committed: `make report-load` writes doc/load_extracted.rst from the last sign-off run, `make report-lines` writes doc/coupler_figures.rst from the last sizing and line checks, `make report-sparam` writes doc/sparam_extracted.rst and doc/sparam_analytic.rst from the last sign-off run and analytic check, `make report-layout` writes doc/layout_figures.rst from the last layout, strip check and sign-off run, `make report-crossings` writes doc/sparam_crossings.rst from the last run at the crossings, and `make report-tank` writes doc/obt_tank_figures.rst from the last tank, ring-down, study and crossing runs.

The tests run with:

    make check

This runs pytest, then the whole main job from source, then prints signoff/pending. It fails when pytest or sign-off fails. CI runs exactly this command through .ci/run.

## Tools it needs

| tool | use |
| --- | --- |
| signoff | the project's sign-off: DRC, LVS, extraction, the specification's rows over corners |
| Magic 8.3 | device generation and GDS writing, with the kit's magicrc |
| ngspice 45 | every simulation, run by signoff on the extracted netlists |
| IHP SG13G2 process kit under PDK_ROOT | models, Magic technology, KLayout decks, the interconnect technology file, the cross-section file for EM work and the DRC rule values |
| Python 3.11 or newer | the package in src/nilgai_shift |

Only a run of `signoff` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, and nothing is signed off by it.

The Python packages come from PyPI, each under its own name: numpy, scipy, scikit-rf, jinja2, spicelib, pytest, klayout and matplotlib. All of them are served. .ci/run installs them into .venv at the versions in .ci/constraints.txt.

## Layout of the repository

The package is grouped by the structure each part models. Imports run from the flow into the groups and from the groups into the base, never back up. Among the groups, layout and rtps use lines, load uses layout and rtps, and obt may use all of them, an order that tests/test_imports.py holds. The table shows where each part lives.

| path | contents |
| --- | --- |
| design/rtps60.toml | the one description |
| src/nilgai_shift/ | the flow (cli, render, report, plots) and the base that every group uses (description, kit, ngspice, magic, spec, spice, buildfiles) |
| src/nilgai_shift/lines/ | back-end stack, CS-CPW and microstrip models, coupler synthesis, line netlists, and the line checks with their two-dimensional second computations |
| src/nilgai_shift/layout/ | Magic Tcl emitters of rtps_load and rtps60, kit markers, GDS measurement and pictures, strip-to-shield capacitance |
| src/nilgai_shift/rtps/ | analytic phase shifter, its agreement with the sparam bench, Touchstone files |
| src/nilgai_shift/load/ | varactor load study, hand estimates, drawn and extracted loads, extracted against schematic |
| src/nilgai_shift/obt/ | band finder, calibration residual and tail window of the OBT, the test-mode tank at the corners, the pair over its tail, the ring-down and the tank study's candidates |
| templates/cells/, templates/benches/ | Jinja2 SPICE of the cells and the ngspice testbenches, with the network on each strip (benches/strip_load.j2) shared by the sparam bench and the analytic check |
| signoff/rtps60.toml | sign-off configuration |
| signoff/rtps60.limits.toml | copy of the locked specification |
| signoff/pending | what is not yet met or built, with the reason |
| tests/ | pytest, in folders named as the package's groups; tests/cases/ holds own inputs, tests/fixtures/ files from elsewhere |
| doc/ | load characterisation, load study, coupler and lines, the phase shifter, its layout, design review |
