# Alavex

Alavex sizes, lays out and signs off a current-mode LVDS driver, `lvds_tx`, on IHP SG13G2. The driver is built only from the kit's 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos) with rhigh resistors and cap_cmim capacitors, and it is sized with its 100 ohm termination inside the loop. The netlist is written in Tcl from a sizes file, the layout is drawn by Magic Tcl from the same file, and the block is judged by the `signoff` command.

## 1 Fresh Machine

The following two commands are all that a fresh machine needs, run from the project's root.

| Command     | Effect                                                                                   |
|-------------|------------------------------------------------------------------------------------------|
| `make`      | writes the netlist `design/lvds_tx.spice` and the layout `build/gds/lvds_tx.gds` of lvds_tx from source |
| `make test` | runs the tcltest suites and the whole sign-off, `signoff run signoff/lvds_tx.toml`       |

`.ci/run` installs the Debian packages that these use (tcl, tcllib, make, patch), builds every view from source, runs `make test` and prints the open items of `signoff/pending`. Its last line is 'N passed, N failed'.

## 2 Tools

The project needs the following tools on PATH, with the kit in `$PDK_ROOT/ihp-sg13g2`.

| Tool      | Use                                                        |
|-----------|------------------------------------------------------------|
| tclsh 8.6 | netlist writer and tcltest suites                          |
| ngspice   | benches, with the kit's PSP models                         |
| magic     | layout generator, extraction                               |
| netgen    | LVS, called by signoff                                     |
| klayout   | the kit's DRC deck, called by signoff                      |
| signoff   | the project's sign-off                                     |

`signoff` is the sign-off of this project. It runs the kit's DRC deck, Magic and netgen LVS, extraction, every bench on the extracted netlist at the 11 corners of `signoff/lvds_tx.limits.toml`, the Monte Carlo rows and the planted faults. The last line that it prints is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

## 3 Repository

The repository is laid out as in the following table.

| Folder     | Content                                                            |
|------------|--------------------------------------------------------------------|
| alavex/    | sizes reader and netlist writer (Tcl)                              |
| design/    | sizes file and netlist of lvds_tx                                  |
| layout/    | Magic Tcl layout generator, KLayout step for the rhigh layers      |
| benches/   | ngspice testbenches                                                |
| signoff/   | signoff configuration, locked limits, pending list                 |
| doc/       | design review table                                                |
| tests/     | tcltest suites, cases/ (own inputs), fixtures/, faults/            |

The sizes file `design/lvds_tx.sizes.tcl` is written by hand for the first cut and says so. `make views` writes the netlist and the layout from it without resizing, so a size fault planted in that file reaches both views.

## 4 Files under Lock

`signoff/lvds_tx.limits.toml` and `sizing/proof.limits.toml` are copies of the locked specification and are never edited. `signoff/pending` started as the locked list and only loses rows that pass in a whole sign-off run, narrows them, or gains rows whose reason starts with 'tool:' or whose key is alavex:miss:NAME.

## 5 Figures

The figures below come from one whole run of `signoff run signoff/lvds_tx.toml` (signoff 1.6c) on the committed sources, on an 8-core machine, once as it is and once under `taskset -c 0,1`. The verdict was SIGNOFF OPEN, with every failing item on `signoff/pending`. Each DC figure is the worst of both data states at the 11 corners, or over 30 Monte Carlo samples at tt, on the extracted netlist with wire resistance.

| Figure                         | Value                      | Limit          |
|--------------------------------|----------------------------|----------------|
| Vod, 11 corners                | 345.0 to 348.8 mV          | 300 to 400 mV  |
| Vcm, 11 corners                | 1.1991 to 1.2013 V         | 1.0 to 1.4 V   |
| Supply current, 11 corners     | 3.569 to 3.612 mA          | at most 6 mA   |
| Vod, 30 Monte Carlo samples    | 339.9 to 351.2 mV          | 300 to 400 mV  |
| Vcm, 30 Monte Carlo samples    | 1.1897 to 1.2067 V         | 1.0 to 1.4 V   |
| Block area                     | 56696 um2                  |                |
| Wiring capacitance             | 922 fF                     |                |

DRC found no violation, and LVS matched 40 devices and 8 ports. The fault tail_w_half gave a Vod of 174.4 mV at ss_hot and fails spec:vod, and the fault outp_outn_short fails LVS with outp and outn shorted.

The run times are given in the following table.

| Run                            | Whole run | spec  | faults |
|--------------------------------|-----------|-------|--------|
| 8 cores                        | 59 s      | 36 s  | 23 s   |
| `taskset -c 0,1`               | 169 s     | 113 s | 55 s   |
