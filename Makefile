# ==============================================================================
# Makefile    Views, tests and sign-off of lvds_tx
# ==============================================================================

PDK_ROOT   ?= /opt/pdk
PDK        := ihp-sg13g2
MAGICRC    := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

# A variant sets all four, so that its views land beside each other and the
# committed ones stay as they are
TARGETS    ?= spec/lvds_tx.tcl
SIZES      ?= design/lvds_tx.sizes.tcl
NETLIST    ?= design/lvds_tx.spice
GDS        ?= build/gds/lvds_tx.gds
LEF        ?= build/lef/lvds_tx.lef
MAGIC_RUN  := $(dir $(GDS))magic
LVS_RUN    := $(dir $(GDS))klayout_lvs
EXTRACTED  := build/extracted/lvds_tx.spice
SAMPLES    ?= 300

export PDK_ROOT PDK

TABLES     := build/tables
SLICE      := tests/cases/tables
LVS_DECK   := $(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/lvs
DIGITAL    := build/digital

.PHONY: all views netlist layout lef symbol lef-read symbol-bench figures predriver-sweep predriver-set checks lvs-klayout \
	extracted gradient tables slice check sizes proof study model model-check model-params \
	digital digital-test cosim prbs-runs prbs-hand test tcltest signoff mc clean

# The engine sizes the driver from the specification before the views, and
# the serializer's model is built for the benches that co-simulate it
all: sizes
	$(MAKE) views digital

# ------------------------------------------------------------------------------
# Views from the committed sizes
# ------------------------------------------------------------------------------
views: netlist layout lef

netlist: $(NETLIST)

$(NETLIST): $(SIZES) alavex/netlist.tcl alavex/sizes.tcl alavex/files.tcl
	tclsh alavex/netlist.tcl $(SIZES) $@

layout: $(GDS)

# The LEF abstract comes from the same Magic run as the GDS
lef: $(LEF)

# Magic exits 0 after an error in the script, so the old GDS and LEF go first
# and a failed layout leaves neither behind, with the script's message printed.
$(GDS) $(LEF) &: $(SIZES) alavex/sizes.tcl alavex/files.tcl $(wildcard layout/*)
	mkdir -p $(dir $(GDS)) $(dir $(LEF)) $(MAGIC_RUN)
	rm -f $(GDS) $(LEF)
	cd $(MAGIC_RUN) && ALAVEX_SIZES=$(abspath $(SIZES)) ALAVEX_GDS=$(abspath $(GDS)) ALAVEX_LEF=$(abspath $(LEF)) \
		magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/lvds_tx.tcl </dev/null >magic.out 2>&1 \
		|| { tail -n 40 magic.out; exit 1; }
	test -s $(GDS) -a -s $(LEF) || { grep -E 'Error|lvds_tx:' $(MAGIC_RUN)/magic.out || tail -n 40 $(MAGIC_RUN)/magic.out; exit 1; }
	$(PYTHON_EXE) layout/rhigh_layers.py $(GDS)

# The project's own checks of the drawn block, each whatever the one before
# returns
checks: layout
	status=0; \
	$(PYTHON_EXE) checks/centroid.py $(GDS) || status=1; \
	$(PYTHON_EXE) checks/nw_b1.py $(GDS) || status=1; \
	$(PYTHON_EXE) checks/guard_rings.py $(GDS) || status=1; \
	$(PYTHON_EXE) checks/lu_b.py $(GDS) || status=1; \
	$(PYTHON_EXE) checks/wide_metal.py $(GDS) || status=1; \
	exit $$status

# The kit's KLayout LVS deck beside the sign-off's LVS. The deck exits 0 on a
# mismatch, so its log and database give the verdict.
lvs-klayout: layout netlist
	rm -rf $(LVS_RUN)
	$(PYTHON_EXE) checks/klayout_lvs.py inputs $(GDS) $(NETLIST) $(LVS_RUN)
	$(PYTHON_EXE) $(LVS_DECK)/run_lvs.py --layout=$(LVS_RUN)/lvds_tx.gds --netlist=$(LVS_RUN)/lvds_tx.cdl \
		--topcell=lvds_tx --run_dir=$(abspath $(LVS_RUN))/run >$(LVS_RUN)/run_lvs.out 2>&1 \
		|| { tail -n 20 $(LVS_RUN)/run_lvs.out; exit 1; }
	$(PYTHON_EXE) checks/klayout_lvs.py verdict $(LVS_RUN)/run lvds_tx

# The committed block as signoff extracts it, for the solver comparison
extracted: $(EXTRACTED)

$(EXTRACTED): build/gds/lvds_tx.gds design/lvds_tx.spice signoff/lvds_tx.toml
	signoff extract signoff/lvds_tx.toml

# The gradient study of the arrays and of the first placement, outside CI
gradient: layout
	$(PYTHON_EXE) checks/centroid.py $(GDS) --positions $(basename $(GDS)).positions
	tclsh benches/gradient.tcl arrays $(basename $(GDS)).positions first tests/cases/first_placement.positions

# Figures of the block and its matched arrays for doc/layout.rst, outside CI
figures: layout
	$(PYTHON_EXE) doc/layout_figures.py $(GDS) $(basename $(GDS)).arrays doc/figures \
		$(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/sg13g2.lyp

# ------------------------------------------------------------------------------
# Predriver sweep, outside CI
# ------------------------------------------------------------------------------
SWEEP_LIST := tests/cases/predriver/sweep.tcl
SWEEP      := build/predriver
SWEEP_JOBS ?= 4
SET_DIR     = $(SWEEP)/$(SET)

# Every set of the list sized, drawn and judged in its own folder, and the
# table of doc/layout.rst from all of them
predriver-sweep: tables
	rm -rf $(SWEEP)
	mkdir -p $(SWEEP)
	tclsh checks/predriver_sweep.tcl names $(SWEEP_LIST) >$(SWEEP)/names
	xargs -P $(SWEEP_JOBS) -I NAME $(MAKE) --no-print-directory predriver-set SET=NAME <$(SWEEP)/names
	tclsh checks/predriver_sweep.tcl table $(SWEEP_LIST) $(SWEEP) >$(SWEEP)/table.txt; \
		status=$$?; cat $(SWEEP)/table.txt; exit $$status

# One set. Each step writes its exit status for the table, and a set that
# the engine refuses is not drawn.
predriver-set:
	rm -rf $(SET_DIR) build/signoff/lvds_tx-predriver-$(SET)
	mkdir -p $(SET_DIR)
	tclsh checks/predriver_sweep.tcl targets $(SWEEP_LIST) $(SET) $(SET_DIR)/targets.tcl
	$(MAKE) --no-print-directory sizes TARGETS=$(SET_DIR)/targets.tcl SIZES=$(SET_DIR)/lvds_tx.sizes.tcl \
		>$(SET_DIR)/sizes.out 2>&1; echo $$? >$(SET_DIR)/sizes.status
	if [ "$$(cat $(SET_DIR)/sizes.status)" = 0 ]; then \
		$(MAKE) --no-print-directory views SIZES=$(SET_DIR)/lvds_tx.sizes.tcl NETLIST=$(SET_DIR)/lvds_tx.spice \
			GDS=$(SET_DIR)/lvds_tx.gds LEF=$(SET_DIR)/lvds_tx.lef >$(SET_DIR)/views.out 2>&1; \
		echo $$? >$(SET_DIR)/views.status; \
	fi
	if [ "$$(cat $(SET_DIR)/views.status 2>/dev/null)" = 0 ]; then \
		$(MAKE) --no-print-directory checks SIZES=$(SET_DIR)/lvds_tx.sizes.tcl GDS=$(SET_DIR)/lvds_tx.gds \
			LEF=$(SET_DIR)/lvds_tx.lef >$(SET_DIR)/checks.out 2>&1; \
		echo $$? >$(SET_DIR)/checks.status; \
		signoff run signoff/lvds_tx.toml --only drc,lvs -D variant=-predriver-$(SET) \
			-D gds=$(SET_DIR)/lvds_tx.gds -D netlist=$(SET_DIR)/lvds_tx.spice >$(SET_DIR)/signoff.out 2>&1; \
		cp build/signoff/lvds_tx-predriver-$(SET)/report.json $(SET_DIR)/report.json; \
	fi

# ------------------------------------------------------------------------------
# Hand-over views
# ------------------------------------------------------------------------------
# The xschem symbol from the committed netlist and abstract, compared by CI
# with its committed copy
symbol:
	tclsh views/symbol.tcl design/lvds_tx.spice views/lvds_tx.lef views/lvds_tx.sym

# OpenROAD places the committed abstract after the kit's technology LEF
lef-read:
	tclsh checks/lef_read.tcl views/lvds_tx.lef build/views/lef_read

# The symbol's xschem testbench against the dc bench at tt
symbol-bench:
	tclsh checks/symbol_bench.tcl build/views/symbol_bench

# ------------------------------------------------------------------------------
# Behavioural model
# ------------------------------------------------------------------------------
MODELS        := build/models
MODEL_NETLIST ?= models/lvds_tx.spice

# The old library goes first, so that a failed compile leaves none behind
model: $(MODELS)/lvds_tx.osdi

$(MODELS)/lvds_tx.osdi: models/lvds_tx.va
	mkdir -p $(MODELS)
	rm -f $@
	openvaf models/lvds_tx.va -o $@ >$(MODELS)/openvaf.out 2>&1 || { cat $(MODELS)/openvaf.out; exit 1; }
	test -s $@ || { cat $(MODELS)/openvaf.out; exit 1; }

# The model in the dc, zdiff, zcm and prbs benches at three corners against
# the whole run's extracted figures, and both netlists at 5 Gb/s and in zcm
model-check: model digital views
	tclsh checks/model_check.tcl check $(MODEL_NETLIST) build/signoff/lvds_tx/spec/values.csv $(MODELS)/check

# The model's parameters from a named whole run, outside CI, for example
# make model-params RUN=/tmp/clone/build/signoff/lvds_tx RUN_NAME="the whole run of 0d9f700"
model-params:
	test -n "$(RUN)" -a -n "$(RUN_NAME)" || { echo "model-params needs RUN and RUN_NAME"; exit 1; }
	tclsh models/params.tcl $(RUN) "$(RUN_NAME)" models/lvds_tx.spice

# ------------------------------------------------------------------------------
# Specification targets and gm/ID tables
# ------------------------------------------------------------------------------
check:
	tclsh alavex/alavex.tcl check $(TARGETS)

tables: $(TABLES)/done

$(TABLES)/done: tables/sweep.tcl alavex/kit.tcl alavex/files.tcl
	rm -rf $(TABLES)
	tclsh tables/sweep.tcl --out $(TABLES)
	touch $@

# The engine rewrites the committed sizes file and the bench parameters beside
# it, and views stay as they are until make views
sizes: tables
	mkdir -p $(dir $(SIZES))
	tclsh alavex/alavex.tcl size $(TARGETS) $(SIZES)

# Predictions of the committed sizes against their own simulation at the
# proof points, one deck per corner triple
proof: tables
	tclsh alavex/alavex.tcl proof spec/lvds_tx.tcl
	cd build/sizes && { ngspice -b proof.control >proof.out 2>&1 || { tail -n 20 proof.out; exit 1; }; }
	tclsh alavex/proof.tcl compare build/sizes/predicted.csv build/sizes/proof.out \
		signoff/pending sizing/proof.limits.toml

# The termination study, outside CI: the engine with open pins inside the
# CMFB loop, both drivers in the terminated benches
study: tables
	tclsh benches/study.tcl

# The committed slice of the lookup tests, plain text and small
slice:
	rm -rf $(SLICE)
	tclsh tables/sweep.tcl --out $(SLICE) --processes tt --temps 27 --devices sg13_hv_nmos \
		--widths 1 --lengths 0.85,1,1.5 --vsb 0,0.5,1 --vds 0.5,0.75,1,1.5 --vgs 0,1.2,0.05 \
		--passives none --gzip no
	tclsh tables/sweep.tcl --out $(SLICE) --processes ss --temps -40 --devices sg13_hv_pmos \
		--widths 10 --lengths 0.4,0.45,0.5 --vsb 0,0.5 --vds 0.75,1,1.5,2 --vgs 0,1.5,0.05,1.8,0.1 \
		--passives none --gzip no
	tclsh tables/sweep.tcl --out $(SLICE) --temps 27 --devices none --passives typ,bcs,wcs
	rm -rf $(SLICE)/run

# ------------------------------------------------------------------------------
# Serializer
# ------------------------------------------------------------------------------
digital: $(DIGITAL)/prbs7.so

# vlnggen ends ngspice with status 0 when Verilator or g++ fails, so the old
# library goes first and a missing one fails the rule.
$(DIGITAL)/prbs7.so: digital/prbs7.v
	mkdir -p $(DIGITAL)
	rm -rf $@ $(DIGITAL)/prbs7_obj_dir
	cd $(DIGITAL) && ngspice -b vlnggen $(CURDIR)/digital/prbs7.v >vlnggen.out 2>&1 \
		|| { tail -n 20 vlnggen.out; exit 1; }
	test -s $@ || { tail -n 20 $(DIGITAL)/vlnggen.out; exit 1; }

# The testbench ends with $$fatal on a failure, and its summary line must
# show that every check ran
digital-test:
	mkdir -p $(DIGITAL)
	iverilog -g2012 -Wall -o $(DIGITAL)/prbs7_tb digital/prbs7_tb.v digital/prbs7.v
	vvp -n $(DIGITAL)/prbs7_tb >$(DIGITAL)/prbs7_tb.out 2>&1; status=$$?; cat $(DIGITAL)/prbs7_tb.out; \
		test $$status -eq 0 && grep -q -E '^[1-9][0-9]* passed, 0 failed$$' $(DIGITAL)/prbs7_tb.out

# The serializer drives the extracted lvds_tx through the lumped line for one
# pattern at tt
cosim: digital views
	signoff sim signoff/lvds_tx.toml cosim --corner tt
	tclsh benches/serializer.tcl driven

# The prbs bench's hand checks at tt against the whole run's figures, with a
# second run whose far end is 50 ohm
prbs-hand: digital views
	signoff sim signoff/lvds_tx.toml prbs --corner tt --at far_ohm=50 --at tedge_ns=0.1
	tclsh benches/prbs.tcl hand build/signoff/lvds_tx/spec/values.csv build/signoff/lvds_tx.sim.prbs/spec/values.csv

# The whole run's prbs points each start from an operating point, and each
# ring row's reading stands further from its limit than four times the step's
# resolution
prbs-runs:
	status=0; \
	tclsh benches/prbs.tcl start build/signoff/lvds_tx/spec/prbs || status=1; \
	tclsh benches/prbs.tcl step build/signoff/lvds_tx/spec/values.csv || status=1; \
	exit $$status

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
# The own checks, the KLayout LVS, the serializer's tests, the proof, the
# sign-off, the prbs bench's checks of its runs and hand checks and the model
# check each run whatever the one before returns, so that a failure never
# hides the sign-off verdict
test: tcltest
	status=0; $(MAKE) checks || status=1; $(MAKE) lvs-klayout || status=1; \
	$(MAKE) digital-test || status=1; $(MAKE) cosim || status=1; \
	$(MAKE) proof || status=1; $(MAKE) signoff || status=1; \
	$(MAKE) prbs-runs || status=1; $(MAKE) prbs-hand || status=1; \
	$(MAKE) model-check || status=1; exit $$status

# The engine tests read the full tables, the layout checks' tests the layout,
# the solver comparison the extracted block, the serializer test its
# Verilator model and the model check's tests the compiled model
tcltest: tables layout extracted digital model
	tclsh tests/all.tcl

signoff: digital views
	signoff run signoff/lvds_tx.toml

# Monte Carlo rows with more samples than signoff's 30, at tt, outside CI
mc: views
	signoff sim signoff/lvds_tx.toml dc --corner tt --samples $(SAMPLES)
	signoff sim signoff/lvds_tx.toml loop --corner tt --samples $(SAMPLES)

clean:
	rm -rf build
