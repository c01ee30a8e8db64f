# Alavex

Alavex sizes, lays out and signs off a current-mode LVDS driver, `lvds_tx`, on IHP SG13G2. The driver is built only from the kit's 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos) with rhigh resistors and cap_cmim capacitors, and it is sized with its 100 ohm termination inside the loop. A Tcl engine computes the sizes file from the specification and gm/ID tables, the netlist is written in Tcl from that file, the layout is drawn by Magic Tcl from the same file, and the block is judged by the `signoff` command.

## 1 Fresh Machine

The following two commands are all that a fresh machine needs, run from the project's root.

| Command     | Effect                                                                                   |
|-------------|------------------------------------------------------------------------------------------|
| `make`      | writes the gm/ID tables, sizes lvds_tx from the specification into `design/lvds_tx.sizes.tcl` with the bench parameters `design/lvds_tx.bench.sp` beside it, writes the netlist `design/lvds_tx.spice`, the layout `build/gds/lvds_tx.gds` and its LEF abstract `build/lef/lvds_tx.lef` from those sizes, and builds the serializer's Verilator model `build/digital/prbs7.so` (`make digital`), so that `signoff run signoff/lvds_tx.toml` then runs every bench |
| `make test` | runs the tcltest suites, the project's own checks of the layout (`make checks`), the kit's KLayout LVS deck (`make lvs-klayout`), the serializer's testbench (`make digital-test`), the serializer driving the extracted block (`make cosim`), the proof of the engine's predictions (`make proof`), the whole sign-off, `signoff run signoff/lvds_tx.toml`, the prbs bench's checks of that run's starts and ring margins (`make prbs-runs`), its hand checks (`make prbs-hand`) and the behavioural model's check against that run (`make model-check`, section 12), each whatever the one before returns |

`.ci/run` installs the Debian packages that these use (tcl, tcllib, make, patch, and iverilog, verilator, g++ and xschem where the machine has none on PATH), builds every view from source, writes the xschem symbol again and fails when it differs from the committed one (`make symbol`), checks the design targets (`make check`), writes the gm/ID tables (`make tables`), runs the engine and fails when the committed sizes file or bench parameters differ from its output (`make sizes`), sizes and draws the variant `tests/cases/variants/shares.tcl` and runs the own layout checks (`make checks`), the kit's KLayout LVS deck (`make lvs-klayout`) and the sign-off's DRC, LVS and LEF checks on it, does the same side by side for the sets edge_250_cross_021 and edge_250 of the predriver sweep (`tests/cases/predriver/sweep.tcl`), which have the smallest predriver devices of the sweep, runs `make test` and prints the open items of `signoff/pending`. Its last line is 'N passed, N failed'.

## 2 Tools

The project needs the following tools on PATH, with the kit in `$PDK_ROOT/ihp-sg13g2`.

| Tool      | Use                                                        |
|-----------|------------------------------------------------------------|
| tclsh 8.6 | sizing engine, netlist writer and tcltest suites           |
| ngspice   | benches, with the kit's PSP models                         |
| magic     | layout generator, LEF writer, extraction                   |
| netgen    | LVS, called by signoff                                     |
| klayout   | the kit's DRC deck, called by signoff, the kit's LVS deck in `make lvs-klayout`, and through `$PYTHON_EXE` the own checks and the figures |
| iverilog, vvp | the serializer's testbench in `make digital-test`      |
| verilator, g++ | the serializer's model for d_cosim, through ngspice's `vlnggen` script in `make digital` |
| openroad  | reads and places the LEF abstract in `tests/views.test`    |
| xschem    | netlists the symbol's testbench in `tests/views.test`      |
| openvaf   | compiles the Verilog-A model in `make model`               |
| signoff   | the project's sign-off                                     |

Icarus Verilog, Verilator and xschem are the builds on the machine's PATH (`/usr/local/bin`), which are newer than Debian's, and g++ is Debian's. Where the machine lacks any of them, `.ci/run` installs Debian's packages iverilog, verilator, g++ and xschem. OpenROAD and OpenVAF have no Debian package and come with the machine, as Magic, netgen, KLayout and signoff do. The `vlnggen` script and the d_cosim code model come with ngspice.

`signoff` is the sign-off of this project. It runs the kit's DRC deck, Magic and netgen LVS, extraction, every bench on the extracted netlist at the 11 corners of `signoff/lvds_tx.limits.toml`, the Monte Carlo rows and the planted faults. The last line that it prints is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

The benches that signoff runs are given in the following table. Each terminates the pins with 100 ohm, keeps the CMFB connected and reads both data states.

| Bench | File                 | Method                                                                      | Figures                                   |
|-------|----------------------|-----------------------------------------------------------------------------|-------------------------------------------|
| dc    | `benches/dc.sp`      | operating point                                                             | vod_mv, vcm_v, isupply_ma, itail_ma, vbias_v |
| zdiff | `benches/zdiff.sp`   | 1 V AC source in series with the load, Z = 1/Iac less the 100 ohm, 1 kHz    | zdiff_ohm, zdiff_total_ohm, zdiff_100m_ohm, and the real and imaginary parts at 100 MHz and 1 GHz |
| zcm   | `benches/zcm.sp`     | load split into two 50 ohm halves, AC current into the centre tap, 1 kHz    | zcm_ohm, zcm_1m_ohm, zcm_100m_ohm         |
| zse   | `benches/zse.sp`     | AC current into each pin in turn, every reading printed, 1 kHz              | zse_ohm, zse_100m_ohm                     |
| loop  | `benches/loop.tcl`   | Tian's probe at the OTA input, sweep from 0.1 Hz, line 0 and 1              | gain_db (1 Hz), ugf_mhz, pm_deg           |
| cosim | `benches/cosim.sp`   | PRBS7 serializer through the lumped line, 16 bits of lead-in and 127 bits, far end at each bit's centre | bits, errors, ones, zeros, far_high_mv, far_low_mv |
| prbs  | `benches/prbs.sp`    | PRBS7 serializer through the lumped line, 16 bits of lead-in and 127 bits, 35 ps maximum step at trtol 1, figures read from the waveforms by the post script `benches/prbs.tcl figures` | vcm_min_v, vcm_max_v, vcm_pp_mv, isupply_ma, eye_height_mv, eye_latency_ui, eye_phase |

No row reads the cosim bench, so the whole run leaves it out, and `make cosim` runs it at tt through `signoff sim` (section 10). vbias_v, zcm_1m_ohm and the parts of zdiff at 100 MHz and 1 GHz are bound by no row and feed the behavioural model's parameters (section 12).

The loop bench is a command, because the CMFB loop lies wholly inside the extracted block. It moves the gates of the OTA input off vcms in the netlist that signoff gives it, writes a deck from `benches/loop_load.sp` (sources, load and lumped line) and `benches/loop.sp` (the two injections and the measures), and exits non-zero when it does not find exactly the OTA input on vcms, when ngspice fails or when a figure cannot be read. `tests/loop_cross.test` compares it at tt with the closed-loop response to vref (`benches/loop_vref.sp`) and with a two-stage hand estimate.

Every bench takes the reference current and vref from `design/lvds_tx.bench.sp`, which the engine writes from the design targets `ibias_ua` and `vref_v` beside the sizes file, and the loop command reads the file beside the sizes file that it is given. The crossing runs, the termination study and the gradient study read the same file, and no deck holds either value as a number. `tests/parameters.test` reads the written file back, fails a missing, garbled, unknown or repeated parameter, and fails any deck of `benches/` or `tests/cases/` that gives the reference current, vref or a nodeset of the common mode as a number.

Every ngspice run on the extracted netlist takes the KLU solver, through the `[spice]` options of `signoff/lvds_tx.toml`, an `.options klu` line in each bench deck and one in the loop command's own deck. KLU can't place a nodeset or a gmin step on a node that only sources or rhigh terminals meet. The loop bench therefore sets its nodeset on the cut gate instead of vcms, and the dc bench takes itail_ma as the supply current less iref instead of reading a 0 V source in series with vsupply, which left such a node and failed at the -40 C corners. `tests/solver.test` runs one point of each bench kind at tt on the extracted block (`make extracted`, which calls `signoff extract`) with KLU and with ngspice's default solver, and fails where a figure moves by more than its bound. The following table gives the figures, their largest difference and the time of each run, from the clean-clone `.ci/run` of commit 8a03372 under `taskset -c 0,1`.

| Bench          | Figures                                       | Largest difference            | Bound          | KLU    | Default |
|----------------|-----------------------------------------------|-------------------------------|----------------|--------|---------|
| dc             | vod_mv, vcm_v, isupply_ma, itail_ma           | none in the printed 7 digits  | 8 uV, 1e-5     | 2.4 s  | 5.1 s   |
| zdiff          | zdiff_ohm, zdiff_total_ohm, zdiff_100m_ohm    | none in the printed 7 digits  | 1e-5           | 2.9 s  | 6.6 s   |
| loop, line 1   | gain_db, ugf_mhz, pm_deg                      | 3.4e-6 (ugf_mhz)              | 1e-5           | 7.1 s  | 16.6 s  |

The loop figures differ in their sixth digit, and by a little more or less from one run of the test to the next (2.7e-6 for ugf_mhz and none for pm_deg in a run under `taskset -c 4,5`).

## 3 Repository

The repository is laid out as in the following table.

| Folder     | Content                                                            |
|------------|--------------------------------------------------------------------|
| alavex/    | sizing engine (Tcl): specification reader, targets check, table lookup, sizing steps, loop model, proof, sizes reader, netlist writer |
| spec/      | design targets that the specification table does not give         |
| tables/    | generator of the gm/ID and passive tables                          |
| design/    | sizes file, bench parameters and netlist of lvds_tx                |
| layout/    | Magic Tcl layout generator, KLayout step for the rhigh layers      |
| benches/   | ngspice testbenches, the loop bench's Tcl command, the study and crossing runners, the serializer's co-simulation and its check, the prbs bench's post script and hand checks |
| digital/   | PRBS7 serializer and its Icarus testbench                          |
| signoff/   | signoff configuration, locked limits, pending list                 |
| views/     | committed LEF abstract, xschem symbol with its generator and testbench, OpenROAD placement script |
| models/    | Verilog-A behavioural model, its netlist with the parameters and their generator |
| checks/    | the project's own checks of the layout and the inputs and verdict of the kit's KLayout LVS deck, in KLayout Python, and the OpenROAD read of the abstract, the symbol's testbench run and the model check, in Tcl |
| doc/       | design review table, compensation record, tables, sizing, layout with its figures and their generator, matching, own rule scripts, termination study, crossings, prbs bench, behavioural model |
| tests/     | tcltest suites, cases/ (own inputs), fixtures/, faults/            |

The sizes file `design/lvds_tx.sizes.tcl` and the bench parameters `design/lvds_tx.bench.sp` beside it are written by the engine (`make sizes`) and say so in their first lines. CI runs the engine again and fails when either committed file differs from what it writes. `make views` writes the netlist and the layout from the committed file without resizing, so a size fault planted in that file reaches both views.

## 4 Files under Lock

`signoff/lvds_tx.limits.toml` and `sizing/proof.limits.toml` are copies of the locked specification and are never edited. `signoff/pending` started as the locked list and only loses rows that pass in a whole sign-off run, narrows them, or gains rows whose reason starts with 'tool:' or whose key is alavex:miss:NAME.

## 5 Figures

The figures below come from the whole run of `signoff run signoff/lvds_tx.toml` (signoff 1.6c) in the clean-clone `.ci/run` of commit 49e4e11, with the KLU solver, the bench parameters of section 2, the guard rings of section 9 and the KLayout LVS and rule scripts in the same run, under `taskset -c 0,1` with nothing else on the machine. The run of ad9ea2a, before the rule scripts and the KLayout LVS, gave the same figures to the digits shown, Monte Carlo rows included. The run of 8a03372, before the guard rings, gave the same figures at the corners to the digits shown, as did the whole runs of 67e6b2e and of 68a35fb with ngspice's default solver, and runs of 181555e and 67b0241, before the centroid check and its fault. The Monte Carlo figures of ad9ea2a differ from those of 8a03372 (Vod 342.0 to 363.4 mV, Vcm 1.1864 to 1.2104 V, phase margin 78.4 to 79.6 deg). Its extracted netlist lists the devices in another order than that of 0888793 (its X14 is a Miller unit, where it was a PMOS of the top array), so the 30 fixed-seed samples are not the same draws. The verdict was SIGNOFF OPEN, with every failing item on `signoff/pending`. Each figure is the worst of both data states at the 11 corners (at line 0 and 1 for the loop), or over 30 Monte Carlo samples at tt, on the extracted netlist with wire resistance. The last two columns give the run of commit cb9b7a6, with the arrays in the fixed floorplan of the first cut, and that of commit a1d50a6, before the arrays.

| Figure                                   | Value                | Limit             | cb9b7a6              | a1d50a6              |
|------------------------------------------|----------------------|-------------------|----------------------|----------------------|
| Vod, 11 corners                          | 347.2 to 357.0 mV    | 300 to 400 mV     | 347.2 to 357.0 mV    | 347.7 to 357.8 mV    |
| Vcm, 11 corners                          | 1.1978 to 1.2015 V   | 1.0 to 1.4 V      | 1.1978 to 1.2015 V   | 1.1978 to 1.2015 V   |
| Supply current, 11 corners               | 3.601 to 3.711 mA    | at most 6 mA      | 3.601 to 3.711 mA    | 3.596 to 3.704 mA    |
| CMFB loop gain at 1 Hz, 11 corners       | 61.7 to 65.3 dB      | at least 40 dB    | 61.6 to 65.3 dB      | 61.8 to 65.5 dB      |
| CMFB phase margin, 11 corners            | 73.6 to 85.0 deg     | at least 60 deg   | 73.5 to 84.9 deg     | 74.2 to 85.4 deg     |
| CMFB unity-gain frequency, 11 corners    | 8.97 to 23.2 MHz     |                   | 8.97 to 23.2 MHz     | 7.60 to 20.8 MHz     |
| zdiff at 1 kHz, 11 corners               | 4788 to 5900 ohm     | at least 1000 ohm | 4783 to 5897 ohm     | 4772 to 5885 ohm     |
| Vod, 30 Monte Carlo samples              | 347.3 to 369.2 mV    | 300 to 400 mV     | 340.7 to 363.4 mV    | 345.3 to 365.0 mV    |
| Vcm, 30 Monte Carlo samples              | 1.1853 to 1.2147 V   | 1.0 to 1.4 V      | 1.1903 to 1.2104 V   | 1.1904 to 1.2097 V   |
| Phase margin, 30 samples, line 1         | 78.4 to 79.9 deg     | at least 60 deg   | 78.4 to 80.0 deg     | 79.4 to 80.7 deg     |
| zse at 1 kHz, 11 corners (stretch)       | 1.84 to 51.6 ohm     | 40 to 140 ohm     | 1.84 to 51.6 ohm     | 1.81 to 51.5 ohm     |
| zcm at 1 kHz, 11 corners (stretch)       | 1.80 to 2.55 ohm     | at most 200 ohm   | 1.80 to 2.55 ohm     | 1.77 to 2.51 ohm     |
| zdiff at 100 MHz, 11 corners             | 581 to 912 ohm       |                   | 581 to 912 ohm       | 585 to 918 ohm       |
| zcm at 100 MHz, 11 corners               | 124 to 179 ohm       |                   | 124 to 179 ohm       | 127 to 182 ohm       |
| zse at 100 MHz, 11 corners               | 115 to 231 ohm       |                   | 115 to 231 ohm       | 119 to 234 ohm       |
| Block area                               | 13657 um2            |                   | 56666 um2            | 56666 um2            |
| Wiring capacitance                       | 751 fF               |                   | 786 fF               | 769 fF               |

The whole run in the clean-clone `.ci/run` of 80638ca, the first with the prbs bench (section 11), gave every figure of the table above to the digits shown and met the three switching rows at every corner and edge. It ended SIGNOFF PASS, the first whole run to do so, with the zse stretch row still unmet and the open items of `signoff/pending` all the project's own.

DRC found no violation, and LVS matched with the 12 dummies dropped. The fault tail_w_half, which now halves the tail's finger count, gave a Vod of 177.8 mV at ss_hot and fails spec:vod, cc_tenth gave a phase margin of 26.9 deg at ss_cold, line 1, and fails spec:phase_margin, outp_outn_short fails LVS with outp and outn shorted, tail_no_dummies, which draws the mirror's row without its end dummies, fails `make checks`, nw_b1_near, which then widened a predriver well to 1.0 um from the switch well, failed `make checks` with the NW.b1 check's violation of 1.000 um, guard_ring_gap, which cuts a 1.0 um gap into the P+ ring round the NMOS switches, fails `make checks` with "NMOS outp: P+ ring round it is open at (44.760, 34.200)", and outp_outn_short_klayout, the same short as outp_outn_short, fails `make lvs-klayout` with the merged net outn,outp. In the clean-clone `.ci/run` of 17e0449, nw_b1_near, which now widens the well to 1.7 um and stays clear of the guard ring, failed `make checks` with a violation of 1.700 um between ptop and vdd at (27.110, 46.480), and the rows of its `spec/table.md` gave the figures above to the digits shown. The zse stretch row is unmet. A current into the high pin is taken out of the top source by the CMFB loop and never reaches the load, so that pin reads about 2 ohm. A current into the low pin passes the load while the loop holds the common mode, so that pin reads about 50 ohm, half the load.

The arrays doubled the OTA's current, because its load now has two fingers a side, and the engine took a third Miller unit for it (`doc/sizing.rst` section 6). Against a1d50a6 the unity-gain frequency rose by 12 to 18%, the phase margin fell by 0.6 deg at its worst and the loop gain by 0.15 dB, all inside the rows and their margins. The computed floorplan cut the block to 24% of the first cut's area and the wiring capacitance by 51 fF. The guard rings added 112 um2 of area and 16 fF of wiring capacitance against 8a03372. Against cb9b7a6 the worst phase margin rose by 0.13 deg, the worst loop gain by 0.01 dB and the worst Vod by 0.04 mV, and the lowest Vcm under mismatch fell by 3.9 mV. The Monte Carlo spread of Vod, 21.9 mV over 30 samples about a mean of 353.9 mV, lies within the engine's 3 sigma estimate of 19.3 mV on either side of the mean.

The run times are given in the following table, as signoff printed them for each check. The clean-clone `.ci/run` of 1cdfd34 under `taskset -c 0,1`, the first with the behavioural model's check, ended "10 passed, 0 failed" in 63 min 58 s of wall time with nothing else running on the machine, which is over the 55 minutes that section 8 of the plan allows CI on two cores and over the 60 minutes that CI may take. Its tcltest suites passed 811 cases, and `make model-check` after the whole sign-off took about 76 s, read from the times of its run folders. The whole run of 0d9f700 in a clean clone on four cores (`signoff run -j 4` under `taskset -c 4-7`) took 29 min 52 s with the spec check at 1417 s and the faults at 355 s. The clean-clone `.ci/run` of f410d78 under `taskset -c 0,1`, the first with the predriver sets, ended "10 passed, 0 failed" in 69 min 44 s of wall time, which is over the 60 minutes that CI may take. Its first ten minutes ran beside `make predriver-sweep` on the other six cores, its predriver sets step took 2 min 8 s, and its spec check took 2419 s. The whole runs of e26bf28 and ab997ce, made side by side under `taskset -c 2,3` and `taskset -c 4,5`, took 3011 s and 3001 s of wall time, with spec checks of 2651 s and 2644 s, so the prbs bench's new start and its 35 ps step together left the time of the spec check as it was (`doc/prbs.rst` section 6). The checks of the whole run of 9786552, with the LEF checks and nine faults, took 1687 s in all, and its whole `.ci/run` took 44 min 29 s of wall time on two cores (section 12). The checks of the whole run of 80638ca, with the 22 prbs runs in its spec check, took 1796 s in all, and its whole `.ci/run` took 45 min 44 s of wall time on two cores. The checks of the whole run of 7617931, with eight faults and the serializer, took 483 s in all, and its whole `.ci/run` took 17 min 28 s of wall time on two cores. The checks of the whole run of 49e4e11, with seven faults, took 458 s in all, and its whole `.ci/run` took 15 min 37 s of wall time on two cores, against 14 min 9 s for that of ad9ea2a. The checks of the whole run of ad9ea2a, with six faults, took 427 s. With KLU the whole run of 8a03372 took 8 min 26 s of wall time, and the whole run of 68a35fb with the default solver 18 min 4 s. The two started together under `taskset -c 2,3` and `taskset -c 6,7`, with a clean-clone `.ci/run` on cores 0 and 1 and a variant's run on cores 4 and 5. The KLU run shared the machine with those three for all of its time, and the run of 68a35fb for its first 8.5 minutes and with one or two runs after. An earlier run of 68a35fb under `taskset -c 6,7`, beside fewer runs, took 14 min 22 s (spec 555 s, faults 307 s). The whole run of 67e6b2e took 14 min 17 s of wall time, that of 67b0241 15 min 48 s and that of cb9b7a6 16 min 48 s, the last two wholly beside a clean-clone run on the other two cores, whose memory traffic they shared. The two-core times of a1d50a6 came from the sign-off step of `.ci/run` under `taskset -c 2,3`. The dummies add 12 devices to the extracted netlist.

| Run                                                             | Sum of checks | spec  | faults |
|-----------------------------------------------------------------|---------------|-------|--------|
| 1cdfd34, KLU, in `.ci/run` under `taskset -c 0,1`, model check | 2241 s        | 1941 s | 265 s |
| f410d78, KLU, in `.ci/run` under `taskset -c 0,1`, predriver sets | 2746 s      | 2419 s | 287 s |
| ab997ce, KLU, `taskset -c 4,5`, beside e26bf28, prbs at 35 ps   | 3047 s        | 2644 s | 356 s |
| e26bf28, KLU, `taskset -c 2,3`, beside ab997ce                 | 3056 s        | 2651 s | 358 s |
| 9786552, KLU, in `.ci/run` under `taskset -c 0,1`, views       | 1687 s        | 1477 s | 184 s |
| 80638ca, KLU, in `.ci/run` under `taskset -c 0,1`, prbs bench  | 1796 s        | 1590 s | 180 s |
| 7617931, KLU, in `.ci/run` under `taskset -c 0,1`, eight faults | 483 s         | 327 s | 137 s  |
| 49e4e11, KLU, in `.ci/run` under `taskset -c 0,1`, seven faults | 458 s         | 298 s | 142 s  |
| ad9ea2a, KLU, in `.ci/run` under `taskset -c 0,1`, six faults   | 427 s         | 272 s | 138 s  |
| 8a03372, KLU, `taskset -c 2,3`, five faults                     | 530 s         | 347 s | 158 s  |
| 8a03372, KLU, in `.ci/run` under `taskset -c 0,1`               | 548 s         | 330 s | 194 s  |
| 68a35fb, default solver, `taskset -c 6,7`, four faults          | 1110 s        | 640 s | 442 s  |
| 67e6b2e, `taskset -c 2,3`, four faults                          | 873 s         | 532 s | 325 s  |
| 67b0241, `taskset -c 0,1`                                       | 967 s         | 590 s | 357 s  |
| cb9b7a6, `taskset -c 0,1`                                       | 1033 s        | 693 s | 314 s  |
| a1d50a6, `taskset -c 2,3`, in `.ci/run`                         | 823 s         | 563 s | 244 s  |

## 6 Sizing Engine

The engine is plain Tcl 8.6. It reads the specification, checks the design targets against it, looks devices up in gm/ID tables and computes every size of lvds_tx: the sense resistors, the tail with the bias diode, the top source, the switches, the predriver, the CMFB amplifier and the Miller capacitor, the last from a nodal model of the loop with the line and both terminations. The same model predicts the loop gain, unity-gain frequency, phase margin, zdiff and supply current at the proof points, which `make proof` holds against ngspice. `doc/sizing.rst` gives the rules, each step and the proof.

`alavex/spec.tcl` reads the locked `signoff/lvds_tx.limits.toml` and `sizing/proof.limits.toml` with a reader of its own for the TOML subset that they use. tcllib 2.0 has no TOML module, and of the 61 packages that `apt-cache search toml` lists on this machine none is for Tcl. Anything outside the subset is an error that names the file and the line. The design targets that the table does not give (reference current, vref, target Vod, load, pin capacitance, lumped line and a margin for each binding row) are a Tcl dict in `spec/lvds_tx.tcl`.

The engine's commands and make targets are given in the following table.

| Command                                       | Make target   | Effect                                                        |
|-----------------------------------------------|---------------|---------------------------------------------------------------|
| `tclsh alavex/alavex.tcl check spec/lvds_tx.tcl` | `make check` | checks each target and its margin against the rows it touches, and exits non-zero naming the row that it misses |
| `tclsh alavex/alavex.tcl size spec/lvds_tx.tcl` | `make sizes` | runs the check, computes the sizes from the tables of `make tables` and rewrites `design/lvds_tx.sizes.tcl` |
| `tclsh alavex/alavex.tcl proof spec/lvds_tx.tcl` | `make proof` | writes the proof decks and predictions into `build/sizes`, runs them and compares each figure with the locked tolerances |
| `tclsh tables/sweep.tcl --out build/tables`   | `make tables` | sweeps sg13_hv_nmos and sg13_hv_pmos at 5 processes, 3 temperatures and 6 finger widths, and rhigh and cap_cmim at 3 passive corners, into `build/tables` |
| `tclsh tables/sweep.tcl` with a narrow grid   | `make slice`  | rewrites the slice of the lookup tests in `tests/cases/tables` |

`doc/tables.rst` gives the grid, the columns, the passive fit, the lookup and its accuracy. The time and size of `make tables` are given in the following table. Both runs were made on commit 4795dc1 on an 8-core machine, once as it is and once under `taskset -c 0,1`.

| Run              | Time      | Runs | Size of build/tables                          |
|------------------|-----------|------|-----------------------------------------------|
| 8 cores          | 31 s      | 24   | 88 MB (87 MB of tables, gzip, and the run decks) |
| `taskset -c 0,1` | 1 min 54 s | 24  | 88 MB                                          |

## 7 Termination Study and Crossings

`make study` sizes a driver whose CMFB amplifier and compensation see open pins instead of the terminated line, and runs it beside the engine's driver in the terminated dc, loop, zse and zcm benches, with the zse and zcm benches also run with open pins and with a DC current load. `doc/termination_study.rst` gives the figures. It runs outside CI, and `tests/study.test` holds its Vod gate, figure reading and comparison in CI.

`tclsh benches/crossings.tcl` runs the dc, zdiff and loop benches on the extracted netlist at crossing corners that the limits file does not list, outside CI. `doc/crossings.rst` gives the corners and the figures.

## 8 More Monte Carlo Samples

`make mc SAMPLES=N` runs the dc and loop benches at tt with N mismatch samples through `signoff sim`, outside CI. The seeds are those of signoff, one a sample, so a run repeats. With SAMPLES=40 on commit 9aa9688 it took 1 min 45 s on 8 cores and gave a Vod of 342.8 to 352.9 mV, a Vcm of 1.1888 to 1.2105 V and a phase margin at line 1 of 78.3 to 79.6 deg.

## 9 Layout

`layout/lvds_tx.tcl` draws the current sources and the CMFB amplifier as rows of equal fingers with a dummy at each end. The tail mirror is one row with the bias diode at its centre, the CMFB tail stands in two halves on either side of it, the top source lies between two dummies, and the OTA input pair and load are each one ABBA row. The engine gives every matched group a finger count that such a row can centre, and `tests/arrays.test` holds the committed sizes file to those rules. Before it draws anything the generator stops `make layout` on a size that no centred row takes or on a finger that it cannot contact, with a message that names the device, and `tests/layout.test` runs Magic on one such sizes file for each case. `make figures` draws the arrays and the block from the GDS into `doc/figures` with KLayout, outside CI, and prints the device boxes against the block's area.

The least finger width that the generator can contact, 0.66 um, is stated once in `alavex/sizes.tcl`, and `sizes::drawable` there holds the generator's rules on a sizes table for both the generator and the engine, so the engine refuses a target set whose sizes the generator would refuse on those rules. `make predriver-sweep`, outside CI, sizes, draws and judges each of the 20 sets of predriver rules in `tests/cases/predriver/sweep.tcl` in its own folder under `build/predriver`, with `make checks` and `signoff run --only drc,lvs`, and prints a table of the sets through `checks/predriver_sweep.tcl`. It fails unless every set is drawn clean or refused by the engine with a predriver device named. `SWEEP_JOBS` sets how many sets run at once (4 by default). `doc/layout.rst` section 9 gives the table.

The floorplan follows from the sizes file alone. Every level, region and route is computed from the devices, their dummies and the named spacings, and the outline is what the block holds. A variant of the design targets is a small file that names `spec/lvds_tx.tcl` as its base and holds what it changes. The following commands size and draw one beside the committed views and judge its DRC, LVS and abstract, as CI does for `tests/cases/variants/shares.tcl`.

```
make sizes views TARGETS=tests/cases/variants/shares.tcl SIZES=build/variants/shares/lvds_tx.sizes.tcl \
    NETLIST=build/variants/shares/lvds_tx.spice GDS=build/variants/shares/lvds_tx.gds \
    LEF=build/variants/shares/lvds_tx.lef
signoff run signoff/lvds_tx.toml --only drc,lvs,lef -D variant=-shares \
    -D gds=build/variants/shares/lvds_tx.gds -D netlist=build/variants/shares/lvds_tx.spice \
    -D lef=build/variants/shares/lvds_tx.lef
```

The benches read the reference current and vref from `design/lvds_tx.bench.sp`, so a variant's spec rows are judged in a copy of the project with the variant's sizes and bench parameters in place of the committed ones. `doc/layout.rst` gives the floorplan, the arrays, their wiring, the guard rings, the refusals, the variants with their verdicts and worst figures, and the block's area against its device boxes.

`make checks` runs the project's own checks of the layout on the GDS, each in KLayout Python and each whatever the one before returns. The centroid check, `checks/centroid.py`, finds the gates of each matched group by their nets and fails a group whose centroids lie more than 0.05 um apart or whose row lacks a dummy at either end. The NW.b1 check, `checks/nw_b1.py`, takes the net of each n-well from its N+ ties with every PMOS channel kept apart and fails a pair of wells on different nets that stands closer than 1.8 um. It stands in for the kit's deck, which joins the switch well on ptop to the predriver wells on vdd through the PMOS channels and never applies the rule between them (pending row alavex:check:nw_b1). On the block the least space between wells on different nets is 2.130 um, and the fault nw_b1_near, which widens a predriver well to 1.7 um from the switch well, must fail `make checks`. On that copy signoff's DRC passes. The guard-ring check, `checks/guard_rings.py`, finds every transistor with a drain on outp or outn by KLayout's device extraction and fails a switch whose nearest ring of each kind is not closed: P+ on vss round an NMOS, and round a PMOS an N+ ring on its own well net inside the well with a P+ ring on vss round the well. A ring must hold no gap over 2 um between its contacts and carry Metal1 over its whole length. The fault guard_ring_gap, which cuts a 1.0 um gap into the P+ ring round the NMOS switches, must fail `make checks`. The LU.b check, `checks/lu_b.py`, fails an N+ area outside an n-well of which any part lies more than 20 um from a contacted substrate tie, and the wide-metal check, `checks/wide_metal.py`, fails a space beside a wide line of Metal1 to Metal5 or TopMetal2 under the kit's M1.e, M1.f, M2.e to M5.e, M2.f to M5.f and TM2.bR. `doc/rules.rst` gives both, their results on the block and where the kit's deck differs, among them an N+ strip from 15 to 25 um off a tie, which the deck passes and the script flags. The scripts read the GDS through `checks/extraction.py`.

`make lvs-klayout` runs the kit's KLayout LVS deck (`libs.tech/klayout/tech/lvs/run_lvs.py`, flat mode) on the GDS against `design/lvds_tx.spice`, beside the sign-off's LVS. `checks/klayout_lvs.py` writes the deck's two inputs into `build/gds/klayout_lvs`, a copy of the GDS without the pin labels of the kit's device cells, which the deck's flat mode would take as net names, and the netlist with each kit device call written as its element line, as the deck's reader makes devices of element lines only and leaves the schematic empty on subcircuit calls. It then passes only where the deck's log says that the netlists match and its LVS database pairs every circuit, device, net and pin, because the deck exits 0 on a mismatch. No device class is excluded. The fault outp_outn_short_klayout plants the short of outp and outn and must fail `make lvs-klayout`. `doc/layout.rst` section 7 gives the deck's summary on the block. `make gradient` runs the gradient study of `benches/gradient.tcl` on the arrays and on the first placement of commit 8b4ae68, outside CI. `doc/matching.rst` gives both.

## 10 Serializer and Co-simulation

`digital/prbs7.v` is the PRBS7 serializer that drives lvds_tx in the switching benches. It runs x^7 + x^6 + 1 from a seed of seven ones, puts one bit a clock on `data` and its complement on `data_n`, and reloads the seed on a synchronous reset. The following make targets build and test it.

| Target              | Effect                                                                                        |
|---------------------|-----------------------------------------------------------------------------------------------|
| `make digital`      | compiles `digital/prbs7.v` with ngspice's `vlnggen` script (Verilator and g++) into `build/digital/prbs7.so` |
| `make digital-test` | runs `digital/prbs7_tb.v` on the serializer in Icarus Verilog and fails unless every check passes |
| `make cosim`        | runs the cosim bench at tt through `signoff sim` on the extracted block and checks its figures with `benches/serializer.tcl driven` |

The testbench captures two periods at the middle of each bit and checks that the sequence repeats after 127 bits and after no fewer, that a period holds 64 ones and 63 zeros, one run of seven ones, no run of eight ones and no run of seven zeros, that its first 32 bits and its whole first period equal the reference written out in the testbench from the polynomial, and that `data_n` is the complement at every bit. It ends with `$fatal` on the first failure and prints 'N passed, N failed'. The fault prbs7_wrong_tap of `signoff/lvds_tx.toml` plants the tap x^7 + x^5 + 1, and `make digital-test` must fail on it.

`benches/serializer.sp` holds the serializer for the decks. A pulse source clocks the Verilator model through an adc_bridge, and two dac_bridges put `data` and `data_n` out at 0 and `{vdd}` with rise and fall times of `tedge_ns`, because their default 1 ns edge would hide the predriver. The first clock edge, at half a UI, falls in the reset, so bit k stands from (k + 0.5) UI to (k + 1.5) UI. The bridges' and the model's delays are set to 1 ps to keep the bits on that grid. d_cosim holds both outputs low at the operating point, before its first event, which would turn on both PMOS switches and rail the CMFB, so an XSPICE inverter, AND gate and OR gate hold `data_n` high while reset is on and `data` is still low, and `data` passes a buffer of the same delay. The reset is drawn active low and inverted past its bridge, so that Newton's first guess and source stepping, which put the analog node near 0 V, read it as reset. Drawn active high, as up to e26bf28, it left every -40 C point of the extracted block to ngspice's transient fallback (`doc/prbs.rst` section 4). signoff writes out `$ROOT` in the model's path in its run folder, and `benches/serializer.tcl` does the same when it runs the serializer alone.

`tests/serializer.test` runs `benches/serializer_alone.sp`, the serializer without the driver, in ngspice and holds its first 127 bits, read at the centre of each bit, to the testbench's reference. A bit counts as a one with `data` above 0.9 of vdd and `data_n` below 0.1 of vdd, and as a zero the other way round. The test also runs the testbench on seven planted serializers in `tests/cases/digital`, each of which must fail at its own check, and checks the reading of the bits and of the driven run's figures on missing, garbled and out-of-order input.

`benches/cosim.sp` drives lvds_tx with the serializer through the lumped line (0.85 pF, 5 nH and 0.85 pF on each conductor, 100 ohm across the pins and 100 ohm across the far end) at `ui_ns` = 2.5 and `tedge_ns` = 0.1 with a 20 ps maximum step, for 16 bits of lead-in and one pattern of 127 bits. It reads the far-end differential voltage at the centre of each bit of the pattern and prints the count of bits judged, the count received inverted, the counts of ones and zeros, the least far-end voltage of the ones and the greatest of the zeros. `make cosim` fails unless 127 bits were judged with no error, ones and zeros both occur and add up to the bits, the ones stand above zero and the zeros below, and it fails on a figure that is not a finite decimal number.

The following results come from the clean-clone `.ci/run` of commit 7617931 under `taskset -c 0,1` with an empty HOME, which ended "8 passed, 0 failed" in 17 min 28 s. The whole run of 49e4e11 had taken 15 min 37 s. `make cosim` took about 2 minutes of the 17 min 28 s, from the end of `make digital-test` to the end of its ngspice run as the times of its files give them.

| Check                                   | Result                                                                   |
|-----------------------------------------|--------------------------------------------------------------------------|
| Testbench, `make digital-test`          | 10 passed, 0 failed                                                      |
| Serializer alone, `tests/serializer.test` | 127 of 127 bits equal the reference, 38 of 38 test cases passed        |
| cosim bench at tt, `make cosim`         | 127 bits judged, 0 errors, far end at least 177.7 mV for a one and at most -177.6 mV for a zero |
| ngspice run of the cosim bench          | 118 s on one core for 360 ns on the extracted block                      |
| Fault prbs7_wrong_tap                   | `make digital-test` failed with "FAIL  repeats after 127 bits"           |

The far-end figures agree with a hand figure from the same run. The dc bench's Vod at tt, 353.4 mV, is the tail current across 100 ohm in parallel with the driver's own 5406 ohm from the zdiff bench. With 100 ohm at both ends of the line the same current sees 50 ohm in parallel with 5406 ohm, so the far end settles at 353.4 mV times 49.54 / 98.18, or 178.3 mV. The least far-end voltage of the ones lies 0.35% under it, as the line still rings at the centre of a lone bit. In the `.ci/run` of 80638ca, with the serializer held in a valid state at the operating point, `make cosim` read 127 bits with no error and 178.24 mV and -178.26 mV at the far end. `make prbs-hand` runs a check of this kind in CI on the eye of the prbs bench (section 11).

## 11 PRBS7 Switching Bench

The prbs bench, `benches/prbs.sp`, drives lvds_tx with the co-simulated serializer through the lumped line for 16 bits of lead-in and one pattern of 127 bits at 400 Mb/s, at edges of 0.1 and 0.5 ns, and writes its waveforms. Its post script, `benches/prbs.tcl figures`, reads the common mode at the pins and at the far end, the mean supply current over one pattern period and the far-end eye searched over 32 phases and 5 latencies. It exits 1 with a message on a missing or garbled input, a run that ends early, a pattern that is not one whole PRBS7 period and an eye with no opening. `doc/prbs.rst` gives its conditions, figures, step study, results and tests.

The serializer's reset is drawn active low, so that the operating point of every run converges without ngspice's transient fallback, which every -40 C run took up to e26bf28. ngspice cuts a deck's trtol to 1 when it holds XSPICE devices, and the deck sets it through `xtrtol`. A study against trtol 1 at 5 ps at the ring rows' points of least margin found no setting faster than the old trtol 1 at 50 ps at no larger error, and the bench runs at trtol 1 and 35 ps, the most accurate setting at the old time. Its resolution, the largest error of that setting, is 5.32 mV on vcm_min and 4.41 mV on vcm_max, each reading on the optimistic side. `make prbs-runs`, after the sign-off in `make test`, fails where a run fell back to the transient operating point or where a ring row's reading stands closer to its limit than four times that resolution. The following table gives the worst of each row in the whole run of ab997ce (`doc/prbs.rst` sections 4 to 6).

| Row                        | Worst point            | Figure   | Limit          |
|----------------------------|------------------------|----------|----------------|
| ring_vcm_low               | ss_cold_high, 0.5 ns   | 1.0601 V | at least 1.0 V |
| ring_vcm_high              | ff_cold, 0.5 ns        | 1.2639 V | at most 1.4 V  |
| isupply_switching          | ff_cold, 0.5 ns        | 4.159 mA | at most 6 mA   |
| eye_height (stretch)       | ss_hot, 0.1 ns         | 350.2 mV | at least 200 mV |

`make prbs-hand`, the last step of `make test`, compares three figures of the whole run at tt and 0.1 ns edges with a hand figure each. The eye must lie within 5% of twice the dc bench's Vod times (50 || zdiff) / (100 || zdiff), the eye of a second run with 50 ohm at the far end within 5% of the first eye times (100 || 50 || zdiff) / (100 || 100 || zdiff), and the mean supply current within 3% of the dc bench's supply current plus the predriver's share. That share comes from `benches/predriver.sp`, which runs the schematic block with its predriver on its own 0 V source and switches the inputs at every UI, scaled to the 64 edges of a pattern. From the figures of the run of 80638ca, whose own hand step stopped on the two zdiff values of the dc states before the predriver's run was added, the hand check of the next commit reads the eye at 356.5 mV against 356.7 mV, the 50 ohm eye 238.3 mV against 238.4 mV, and the supply current 4.005 mA against 4.032 mA (3.667 mA and 0.724 mA times 64 / 127).



## 12 Views

A chip team places lvds_tx from three hand-over views, the LEF abstract in its floorplan, the xschem symbol in its schematics and the Verilog-A model in its link simulations. Each is written from the block's own sources or runs and checked by the tools that read it, as the following table gives.

| View          | File                 | Written by                                                        | Check |
|---------------|----------------------|-------------------------------------------------------------------|-------|
| LEF abstract  | `views/lvds_tx.lef`  | Magic, in the run of `layout/lvds_tx.tcl` that writes the GDS (`make lef`, also run by `make views`), into `build/lef/lvds_tx.lef`, of which the committed file is a copy | signoff's lef check on the committed copy (size, pins on their own nets' metal, all metal under a PIN or OBS), its rebuilt check against `build/lef/lvds_tx.lef`, and OpenROAD's read and placement (`make lef-read`) |
| xschem symbol | `views/lvds_tx.sym`  | `views/symbol.tcl` (`make symbol`) from the `.subckt` line of `design/lvds_tx.spice` and the PIN directions of `views/lvds_tx.lef` | CI writes it again and fails on a difference, and `views/lvds_tx_tb.sch` netlisted by xschem must carry the ports in the subcircuit's order and give the dc bench's Vod (`make symbol-bench`) |
| Verilog-A model | `models/lvds_tx.va`, `models/lvds_tx.spice` | the module by hand, compiled by OpenVAF into `build/models/lvds_tx.osdi` (`make model`), and the subcircuit with its parameters by `models/params.tcl` (`make model-params`) from the whole sign-off run of 0d9f700 | `make model-check`: the model in the dc, zdiff, zcm and prbs benches at tt, ss_cold_high and ff_hot against the extracted figures of the same `make test` run, and both netlists at tt in the far-end eye and its delay at 5 Gb/s and in zcm at 1 MHz |

The pins of both views are given in the following table, with the metal and the rectangle of each in the abstract that `make lef` wrote at commit 9786552, in um from the block's lower left corner. `doc/layout.rst` section 8 gives the abstract in full.

| Pin   | Direction | Use    | Metal  | Rectangle (um)                      |
|-------|-----------|--------|--------|-------------------------------------|
| vdd   | inout     | power  | Metal3 | (0.000, 81.380) to (2.000, 86.480)  |
| vss   | inout     | ground | Metal3 | (0.000, 0.000) to (2.000, 6.000)    |
| inp   | input     | signal | Metal4 | (0.000, 44.650) to (1.000, 45.150)  |
| inn   | input     | signal | Metal4 | (0.000, 43.650) to (1.000, 44.150)  |
| ibias | input     | analog | Metal2 | (0.000, 7.235) to (1.000, 7.525)    |
| vref  | input     | analog | Metal4 | (0.000, 73.950) to (1.000, 74.450)  |
| outp  | output    | analog | Metal4 | (0.000, 34.400) to (2.000, 38.400)  |
| outn  | output    | analog | Metal4 | (0.000, 39.000) to (2.000, 43.000)  |

The inputs inp and inn are complementary logic inputs that swing from 0 to vdd with aligned edges. The predriver runs from vdd and holds no level shifter, so logic from the 1.2 V core supply does not switch the block and must be shifted to vdd first.

The layout script sets each port's class and use, and Magic writes them as the DIRECTION and USE of each PIN. The abstract is CLASS BLOCK, 157.92 by 86.48 um, the bounding box of the GDS. The fault lef_outp_on_outn of `signoff/lvds_tx.toml` moves the outp PIN of the committed abstract onto the Metal4 track of outn and must fail signoff's lef check. `checks/lef_read.tcl` runs `views/lef_place.tcl` in OpenROAD, which reads the kit's `sg13g2_tech.lef` and then the abstract, places the macro once in a die 20 um larger on each side and writes no file. It fails on an error, on any line that OpenROAD prints as a warning or an error, and unless the placement is reported once. Magic writes the obsolete NOWIREEXTENSIONATPIN statement, which OpenROAD reports as a warning, so the layout script drops it.

The symbol is of type primitive, so that xschem writes no empty `.subckt lvds_tx` of its own over the included netlist, and its format names every pin, `@name @@vdd @@vss ... @@outn @symname`, so that the instance line follows the pins' names and not their drawing order. The supplies sit on top and bottom, the inputs on the left and the outputs on the right, each side in the subcircuit's order. The testbench `views/lvds_tx_tb.sch` places the symbol with the sources and load of `benches/dc.sp`, reads the reference current and vref from `design/lvds_tx.bench.sp` and includes `design/lvds_tx.spice`. xschem finds the symbol in the folder that it runs in, so the schematic is opened from `views/`. `checks/symbol_bench.tcl` copies both beside a link to `design/`, netlists the testbench with `xschem -n -s -q -x` and the kit's xschemrc, and runs the netlist and `benches/dc.sp` in ngspice at tt. It fails when the instance line differs from the subcircuit's ports in order (vss on GND), when the netlist defines its own `.subckt lvds_tx`, or when Vod in either data state differs from the dc bench's by more than 0.1 mV. The patch `tests/faults/symbol_outp_outn_swap.patch`, a deliberate test bug, swaps the names of the outp and outn pins, and `tests/views.test` holds that the check then fails on the instance line and on Vod, which changes sign.

In the clean-clone `.ci/run` of 9786552 under `taskset -c 0,1` the whole sign-off ended SIGNOFF PASS. Its lef check passed on the committed abstract (157.92 by 86.48 um, 8 pins, no metal under no PIN or OBS), its rebuilt check found the committed abstract equal to the built one, and the fault lef_outp_on_outn was caught by lef:lvds_tx/cover, with one piece of Metal4 under no PIN or OBS at (0.787, 36.4) on the outp track that the moved PIN left bare. The variant shares passed the lef check at 245.41 by 86.48 um. `tests/views.test` passed its 40 cases in the same run. On the tree of 9786552, `make lef-read` printed "placed u_driver (lvds_tx, CLASS BLOCK, 8 pins) at (20.000, 20.000) to (177.920, 106.480) in a die of 197.920 by 126.480 um" with no warning, and `make symbol-bench` read a Vod of 354.350 mV in both data states from the symbol's testbench and from the dc bench.

The whole `.ci/run` of 9786552 took 44 min 29 s of wall time on two cores, with 1477 s in the spec check and 184 s in the faults check of the whole sign-off. A whole sign-off run of the same tree on cores 4 and 5 shared the machine with it for its first 12 minutes.

The Verilog-A model, its parameters and its check are given in `doc/model.rst`. The module has the block's eight ports in the block's order and the sense node vcms as a ninth terminal, which the subcircuit of `models/lvds_tx.spice` keeps inside for the benches' nodesets. `signoff/lvds_tx.model.toml` runs the benches of `signoff/lvds_tx.toml` with the compiled model loaded, and the check runs it with `--schematic -D netlist=models/lvds_tx.spice`. The tolerances are set once in `checks/model_check.tcl`: Vod, Vcm and the ring rows 2%, the supply currents 5%, the eye 10%, zdiff and zcm 20%, and the dynamic figures 20%. The check of the committed netlist against the whole run of 0d9f700 held 58 of 58 figures within their tolerance, in 1 min 58 s on two cores under `taskset -c 2,3`, and the check in the clean-clone `.ci/run` of 1cdfd34 printed the same table against that run's own whole sign-off. Its figures closest to their tolerance are given in the following table.

| Figure                                | Extracted    | Model        | Error             | Tolerance |
|---------------------------------------|--------------|--------------|-------------------|-----------|
| eye at 5 Gb/s, tt                     | 232.24 mV    | 276.62 mV    | +19.1%            | 20%       |
| far-end delay at 5 Gb/s, tt           | 0.4469 ns    | 0.4469 ns    | 0.0%              | 20%       |
| zcm at 1 MHz, tt                      | 12.10 and 12.16 ohm | 10.77 ohm | -11.0 and -11.4% | 20%     |
| zcm at 1 kHz, ff_hot                  | 2.472 ohm    | 2.093 ohm    | -15.4%            | 20%       |
| ring_vcm_high, ss_cold_high, 0.5 ns   | 1.2597 V     | 1.2401 V     | -1.56%            | 2%        |
| ring_vcm_low, ss_cold_high, 0.5 ns    | 1.0601 V     | 1.0755 V     | +1.46%            | 2%        |

