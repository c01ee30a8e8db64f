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
| layout/    | Magic Tcl layout generator                                         |
| benches/   | ngspice testbenches                                                |
| signoff/   | signoff configuration, locked limits, pending list                 |
| doc/       | design review table                                                |
| tests/     | tcltest suites, cases/ (own inputs), fixtures/, faults/            |

The sizes file `design/lvds_tx.sizes.tcl` is written by hand for the first cut and says so. `make views` writes the netlist and the layout from it without resizing, so a size fault planted in that file reaches both views.

## 4 Files under Lock

`signoff/lvds_tx.limits.toml` and `sizing/proof.limits.toml` are copies of the locked specification and are never edited. `signoff/pending` started as the locked list and only loses rows that pass in a whole sign-off run, narrows them, or gains rows whose reason starts with 'tool:' or whose key is alavex:miss:NAME.
