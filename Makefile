XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
NGSPICE := ngspice -b
PYTHON := python3

CELLS := lattice_balun tail_inject rectifier_core bias opamp difference_network
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist models test demo rectifier-rf balun-drive opamp-loop res-high-po clean

all: netlist models

netlist: $(NETLISTS)

# MODEL HEADERS FOR PLAIN NGSPICE
# Block decks carry no .lib line, so one deck serves every corner: ngspice -b DECK build/models/tt.sp
CORNERS := tt ss ff
models: $(CORNERS:%=build/models/%.sp)

build/models/%.sp:
	mkdir -p $(@D)
	printf '* $* models\n.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $*\n' > $@

build/xschem/%.spice: cells/%.sch | build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "$@: no subcircuit written"; rm -f $@; exit 1; }

build/xschem:
	mkdir -p $@

# xschem exits 1 with no netlist where HOME has no .xschem
$(HOME)/.xschem:
	mkdir -p $@

# PYTHON PACKAGES
# numpy for the measurements, pytest for their tests, matplotlib for the plots
build/python.stamp:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest matplotlib
	mkdir -p $(@D) && touch $@

test: build/python.stamp
	$(PYTHON) -m pytest -q tests

# MAIN JOB
# -42 dBm 0-1-0-1 burst at 3.3 GHz, typical corner, with a PNG of the envelope
OOK_RUN := build/signoff/detector.sim.ook/spec/ook/tt_fin_3.3g
demo: build/python.stamp netlist layout
	signoff sim signoff/detector.toml ook --corner tt --at fin=3.3g
	$(PYTHON) -m measure.plot $(OOK_RUN)/tran.txt build/ook_tt.png --bit 4e-6 \
		--title "-42 dBm OOK at 3.3 GHz, typical corner, extracted core"
	@echo "plot: build/ook_tt.png"

# RECORDED BLOCK RUNS
# Plain ngspice at typical; each log is kept in build/blocks and its figures copied into doc/.
BLOCK_RUN = mkdir -p build/blocks && $(NGSPICE) benches/blocks/$(1).sp build/models/tt.sp > build/blocks/$(1).log 2>&1 \
	&& grep -E '^[a-z0-9_.-]+ = ' build/blocks/$(1).log
rectifier-rf: netlist models build/extracted/rectifier_core.spice
	$(call BLOCK_RUN,rectifier_rf)
balun-drive: netlist models build/extracted/rectifier_core.spice
	$(call BLOCK_RUN,balun_drive)

build/extracted/rectifier_core.spice: build/layout/rectifier_core.gds build/xschem/rectifier_core.spice
	signoff extract signoff/rectifier_core.toml rectifier_core
opamp-loop: netlist models
	$(call BLOCK_RUN,opamp_loop)
res-high-po: models
	$(call BLOCK_RUN,res_high_po)

clean:
	rm -rf build

# OP-AMP
# Input-pair headroom at the cold corners and the supply-step share of the op-amp and network.
OPAMP_CORNERS := ss_cold:ss:1.62:-20:1.1 sf_cold:sf:1.62:-20:1.1 fs_cold:fs:1.62:-20:1.1 ff_hot:ff:1.98:85:0.9 tt:tt:1.8:27:1 \
	tt_mismatch:tt_mm:1.8:27:1
opamp_corner = $(word $(2),$(subst :, ,$(filter $(1):%,$(OPAMP_CORNERS))))

build/opamp/%.sp:
	mkdir -p $(@D)
	printf '* $* corner\n.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice %s\n.param vsup=%s iref_scale=%s\n.temp %s\n' \
		$(call opamp_corner,$*,2) $(call opamp_corner,$*,3) $(call opamp_corner,$*,5) $(call opamp_corner,$*,4) > $@

.PHONY: opamp-headroom opamp-supply-step opamp-offset
opamp-headroom: build/xschem/opamp.spice build/xschem/difference_network.spice build/opamp/ss_cold.sp build/opamp/sf_cold.sp build/opamp/fs_cold.sp
	@for corner in ss_cold sf_cold fs_cold; do \
		$(NGSPICE) benches/opamp/headroom.sp build/opamp/$$corner.sp > build/opamp/headroom_$$corner.log 2>&1 || exit 1; \
		grep -E '^[a-z0-9_.-]+ = ' build/opamp/headroom_$$corner.log | sed "s/^/$$corner /"; \
		grep -qE '^pair_margin_mv_worst = [-0-9]' build/opamp/headroom_$$corner.log || { echo "$$corner: no figure"; exit 1; }; \
	done

# The extracted netlist replaces the schematic in a copy of the deck.
build/extracted/opamp.spice: build/layout/opamp.gds build/xschem/opamp.spice
	signoff extract signoff/opamp.toml opamp

build/opamp/supply_step_extracted.sp: benches/opamp/supply_step.sp
	mkdir -p $(@D)
	sed 's|build/xschem/opamp.spice|build/extracted/opamp.spice|' $< > $@

opamp-supply-step: build/xschem/opamp.spice build/extracted/opamp.spice build/xschem/difference_network.spice \
		build/opamp/ss_cold.sp build/opamp/ff_hot.sp build/opamp/supply_step_extracted.sp
	@for netlist in schematic extracted; do \
		deck=benches/opamp/supply_step.sp; [ $$netlist = extracted ] && deck=build/opamp/supply_step_extracted.sp; \
		for corner in ss_cold ff_hot; do \
			log=build/opamp/supply_step_$${netlist}_$$corner.log; \
			$(NGSPICE) $$deck build/opamp/$$corner.sp > $$log 2>&1 || exit 1; \
			grep -E '^[a-z0-9_.-]+ = ' $$log | sed "s/^/$$netlist $$corner /"; \
			grep -qE '^supply_step_mv = [-0-9]' $$log || { echo "$$netlist $$corner: no figure"; exit 1; }; \
		done; \
	done

# One ngspice run a sample, each seeded by an .option line, two at a time.
OPAMP_SAMPLES := 50
opamp-offset: build/xschem/opamp.spice build/opamp/tt_mismatch.sp
	@rm -rf build/opamp/offset && mkdir -p build/opamp/offset
	@seq 1 $(OPAMP_SAMPLES) | xargs -P 2 -I{} sh -c 'printf ".option seed={}\n" > build/opamp/offset/seed_{}.sp && \
		$(NGSPICE) benches/opamp/offset.sp build/opamp/tt_mismatch.sp build/opamp/offset/seed_{}.sp > build/opamp/offset/run_{}.log 2>&1'
	@cat build/opamp/offset/run_*.log | awk -v want=$(OPAMP_SAMPLES) '/^offset_mv = / { n++; s += $$3; q += $$3 * $$3 } \
		END { if (n != want) { print "opamp-offset: " n " of " want " samples"; exit 1 } m = s / n; \
		printf "offset_mean_mv = %.3f\noffset_sigma_mv = %.3f\nsamples = %d\n", m, sqrt((q - n * m * m) / (n - 1)), n }'

# OP-AMP LAYOUT
# Magic's device generators place the devices; layout/opamp.tcl wires them.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
.PHONY: layout opamp-png
all: layout
layout: build/layout/opamp.gds

build/layout/%.gds: layout/%.tcl
	mkdir -p $(@D)
	rm -f $@
	$(MAGIC) $< > build/layout/$*.log 2>&1
	@test -s $@ && ! grep -q '^Error' build/layout/$*.log || { echo "$@: Magic failed, see build/layout/$*.log"; rm -f $@; exit 1; }

opamp-png: build/layout/opamp.gds
	klayout -zz -r layout/layout_png.py -rd gds=$< -rd png=doc/opamp_layout.png

# RECORDS OUTSIDE CI
# Each target runs its benches through signoff sim (measure/records.py) and writes its table in
# doc/records/; records runs them all from one queue. RECORDS_JOBS runs go at once, one ngspice
# each; RECORDS_FLAGS=--short checks a record with a few short runs and leaves its table in build/records.
RECORDS := convergence crossings supply-steps offset-seeds offset-budget inductor-srf
RECORDS_FLAGS ?=
.PHONY: $(RECORDS) records
$(RECORDS): netlist layout
	$(PYTHON) -m measure.records $@ $(RECORDS_FLAGS)

records: netlist layout
	$(PYTHON) -m measure.records all $(RECORDS_FLAGS)

# RECTIFIER CORE LAYOUT
# layout/rectifier_core.tcl places the kit's generated devices and wires them; `make layout` builds both drawn blocks.
.PHONY: rectifier-core-png
layout: build/layout/rectifier_core.gds

rectifier-core-png: build/layout/rectifier_core.gds
	klayout -zz -r layout/layout_png.py -rd gds=$< -rd png=doc/rectifier_core_layout.png

# DIFFERENCE NETWORK LAYOUT
# The row is 500 um tall, so the PNG shows its lower end with C2, C2' and the terminals.
.PHONY: difference-network-png
layout: build/layout/difference_network.gds

difference-network-png: build/layout/difference_network.gds
	klayout -zz -r layout/layout_png.py -rd gds=$< -rd png=doc/difference_network_layout.png -rd window=-3.5,-11.5,30.5,10

# RECOVERY RECORD
# Undershoot and settling of out - vref after 4 us bursts at -30 and -20 dBm. Each corner is one
# signoff sim call whose two runs (one per power, set by the rows) go at once.
RECOVERY_CORNERS := tt ss_cold ff_hot
RECOVERY_RUNS := $(RECOVERY_CORNERS:%=build/records/recovery/%/spec/values.csv)
.PHONY: recovery
recovery: $(RECOVERY_RUNS)
	$(PYTHON) -m measure.record_table records/recovery.toml $(foreach run,$(RECOVERY_RUNS),extracted=$(run:%/spec/values.csv=%)) \
		--title "Recovery after a strong burst" --command "make recovery" --drop fin --output doc/records/recovery.rst

build/records/recovery/%/spec/values.csv: records/recovery.toml benches/records/recovery.sp measure/recovery.py | netlist layout
	signoff sim records/recovery.toml recovery --corner $* -j 2 --out build/records/recovery/$*
