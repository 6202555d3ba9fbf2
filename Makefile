XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
NGSPICE := ngspice -b
PYTHON := python3

CELLS := lattice_balun tail_inject rectifier_core bias opamp difference_network
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist models model test demo rectifier-rf balun-drive opamp-loop res-high-po clean

all: netlist models model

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

# VERILOG-A MODEL
model: build/model/envelope_detector.osdi

build/model/%.osdi: model/%.va
	mkdir -p $(@D)
	openvaf $< -o $@

# PYTHON PACKAGES
# numpy and scipy for the measurements and the model fit, pytest for their tests, matplotlib for the plots
build/python.stamp:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy scipy pytest matplotlib
	mkdir -p $(@D) && touch $@

test: build/python.stamp model
	$(PYTHON) -m pytest -q tests

# MAIN JOB
# -42 dBm 1-0-1 burst at 3.3 GHz, typical corner, with a PNG of the envelope
OOK_RUN := build/signoff/detector.sim.ook/spec/ook/tt_fin_3.3g
demo: build/python.stamp netlist layout
	signoff sim signoff/detector.toml ook --corner tt --at fin=3.3g
	$(PYTHON) -m measure.plot $(OOK_RUN)/tran.txt build/ook_tt.png --lead 4e-7 --bit 2.6e-6 \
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
# Each target runs its benches with signoff sim, one folder a setting under build/records, and
# writes its table in doc/records from their spec/values.csv. RECORD_JOBS runs go at once.
RECORD_JOBS ?= $(shell nproc)
RECORD_SIM = signoff sim -j $(RECORD_JOBS)
RECORD_TABLE = $(PYTHON) -m measure.record_table
# A record's runs are made again when a deck, configuration, measurement or drawn block changes.
RECORD_INPUTS := signoff/detector.toml $(wildcard records/*.toml benches/*.sp benches/records/*.sp measure/*.py) \
	build/layout/rectifier_core.gds build/layout/opamp.gds build/layout/difference_network.gds
RECORDS := convergence crossings supply-steps offset-seeds offset-budget inductor-srf lengths agreement recovery compression
.PHONY: $(RECORDS) records
records: $(RECORDS)
$(RECORDS): netlist layout build/python.stamp

# The -35 dBm step at CI's setting beside a converged one: reltol 1e-6, a 3 ps maximum step (a
# hundredth of the 3.3 GHz period) and 4.1 or 4.7 us, at every corner and crossing. The maximum step is
# halved once, at the crossing with the smallest step. A fiftieth of the period (6 ps) still
# read 0.26% above 3 ps there. Each run is a target of its own, so that make -j runs them at
# once; a converged run takes about 40 minutes of one core.
CONVERGENCE := build/records/convergence
CONVERGED := --at rtol=1e-6
# These settle slowest: at 4.1 us they still moved 0.10 and 0.11% in the last 0.3 us.
CONVERGENCE_SLOW := ss_cold ff_hot_high_rc
convergence_stop = --at tstop=$(if $(filter $(1),$(CONVERGENCE_SLOW)),4.7u,4.1u)
CONVERGENCE_CI := tt ss_cold ff_hot ff_hot_low_supply_low_iref
CONVERGENCE_CORNERS := $(CONVERGENCE_CI) ss_cold_low_rc ff_hot_high_rc sf_cold fs_cold ff_hot_low_supply
CONVERGENCE_HALVED := ff_hot_low_supply_low_iref
CONVERGENCE_RUNS := $(CONVERGENCE_CI:%=ci/bench_%) $(CONVERGENCE_CI:%=ci/setting_%) $(CONVERGENCE_CORNERS:%=converged/%) \
	$(CONVERGENCE_HALVED:%=halved/%)
convergence_sim = signoff sim records/records.toml $(1) --corner $(2) --at fin=3.3g $(3) -j 1 --out $(CONVERGENCE)/$(4)

# CI's own step bench, and the step_setting deck at CI's setting and length
$(CONVERGENCE)/ci/bench_%/spec/values.csv: $(RECORD_INPUTS) | netlist layout build/python.stamp
	$(call convergence_sim,step,$*,,ci/bench_$*)
$(CONVERGENCE)/ci/setting_%/spec/values.csv: $(RECORD_INPUTS) | netlist layout build/python.stamp
	$(call convergence_sim,step_setting,$*,--at tstop=2.9u,ci/setting_$*)
$(CONVERGENCE)/converged/%/spec/values.csv: $(RECORD_INPUTS) | netlist layout build/python.stamp
	$(call convergence_sim,step_setting,$*,--at tmax=3p $(CONVERGED) $(call convergence_stop,$*),converged/$*)
$(CONVERGENCE)/halved/%/spec/values.csv: $(RECORD_INPUTS) | netlist layout build/python.stamp
	$(call convergence_sim,step_setting,$*,--at tmax=1.5p $(CONVERGED) $(call convergence_stop,$*),halved/$*)

convergence: $(CONVERGENCE_RUNS:%=$(CONVERGENCE)/%/spec/values.csv)
	$(RECORD_TABLE) records/records.toml $(foreach run,$(CONVERGENCE_RUNS),$(firstword $(subst /, ,$(run)))=$(CONVERGENCE)/$(run)) \
		--drop tmax,rtol,tstop --compare ci:converged --compare halved:converged --compared-rows setting_step \
		--title "Convergence of the output step" --intro records/intro/convergence.rst \
		--command "make convergence" --output doc/records/convergence.rst

CROSSINGS := ss_cold_low_rc,ff_hot_high_rc,sf_cold,fs_cold,ff_hot_low_supply,ff_hot_low_supply_low_iref
crossings:
	$(RECORD_SIM) records/records.toml sensitivity step burst loop power --corner $(CROSSINGS) --out build/records/crossings/rows
	$(RECORD_SIM) records/records.toml headroom --schematic --corner $(CROSSINGS),tt,ss_cold,ff_hot --out build/records/crossings/headroom
	$(RECORD_TABLE) records/records.toml value=build/records/crossings/rows value=build/records/crossings/headroom \
		--title "Crossings of the corners" --intro records/intro/crossings.rst --command "make crossings" --output doc/records/crossings.rst

supply-steps:
	$(RECORD_SIM) records/records.toml supply_steps --corner ss_cold,ff_hot --out build/records/supply_steps/steps
	$(RECORD_SIM) records/records.toml power_up --corner ss_cold --out build/records/supply_steps/power_up
	$(RECORD_TABLE) records/records.toml value=build/records/supply_steps/steps value=build/records/supply_steps/power_up \
		--title "Supply and IREF steps, and power-up" --intro records/intro/supply_steps.rst --command "make supply-steps" --output doc/records/supply_steps.rst

OFFSET_SEEDS := 0 1 2 3
offset-seeds:
	for seed in $(OFFSET_SEEDS); do \
		$(RECORD_SIM) signoff/detector.toml offset --corner tt --seed $$seed --out build/records/offset_seeds/seed_$$seed || exit 1; \
	done
	$(RECORD_TABLE) signoff/detector.toml $(foreach seed,$(OFFSET_SEEDS),seed_$(seed)=build/records/offset_seeds/seed_$(seed)) --pooled \
		--title "Offset over four seeds" --intro records/intro/offset_seeds.rst --command "make offset-seeds" --output doc/records/offset_seeds.rst

# The device steps name their devices by schematic instance, so both runs take the schematic.
offset-budget:
	$(RECORD_SIM) records/records.toml offset_budget --corner tt --schematic --out build/records/offset_budget/budget
	$(RECORD_SIM) signoff/detector.toml offset --corner tt --schematic --out build/records/offset_budget/mismatch
	$(RECORD_TABLE) records/records.toml value=build/records/offset_budget/budget value=build/records/offset_budget/mismatch \
		--title "Offset budget from device steps" --intro records/intro/offset_budget.rst --command "make offset-budget" --output doc/records/offset_budget.rst

# The transient check runs at the worst carrier's 1 dB point, which the sweep prints.
inductor-srf:
	$(RECORD_SIM) records/records.toml balun_srf --corner tt --out build/records/inductor_srf/sweep
	srf=$$(awk -F, '$$1 == "inductor_srf" { print $$3 }' build/records/inductor_srf/sweep/spec/values.csv); \
	test -n "$$srf" || { echo "inductor-srf: the sweep gave no self-resonance"; exit 1; }; \
	$(RECORD_SIM) records/records.toml sensitivity_cpar --corner tt --at fin=3.9g --at srf=1e30,$${srf}e9 --out build/records/inductor_srf/transient
	$(RECORD_TABLE) records/records.toml value=build/records/inductor_srf/sweep value=build/records/inductor_srf/transient \
		--title "Self-resonance of the balun's inductors" --intro records/intro/inductor_srf.rst --command "make inductor-srf" --output doc/records/inductor_srf.rst

# The shortened ook, step and burst benches beside the runs of the lengths they replaced. Each
# signoff sim call is a target of its own, so make -j runs them at once.
LENGTHS := build/records/lengths
LENGTHS_RUNS := ook_typical $(foreach corner,tt ss_cold ff_hot,ook_edges_$(corner) step_burst_$(corner))
lengths: $(LENGTHS_RUNS:%=$(LENGTHS)/%/spec/values.csv)
	$(RECORD_TABLE) records/lengths.toml $(LENGTHS_RUNS:%=value=$(LENGTHS)/%) \
		--title "Lengths of the RF transients" --intro records/intro/lengths.rst --command "make lengths" --output doc/records/lengths.rst

$(LENGTHS)/ook_typical/spec/values.csv: $(RECORD_INPUTS) | netlist layout
	$(RECORD_SIM) records/lengths.toml ook_old ook --corner tt --at fin=3.3g --out $(LENGTHS)/ook_typical
$(LENGTHS)/ook_edges_%/spec/values.csv: $(RECORD_INPUTS) | netlist layout
	$(RECORD_SIM) records/lengths.toml ook_old ook --corner $* --at fin=2.7g,3.9g --out $(LENGTHS)/ook_edges_$*
$(LENGTHS)/step_burst_%/spec/values.csv: $(RECORD_INPUTS) | netlist layout
	$(RECORD_SIM) records/lengths.toml step_long step burst_long burst --corner $* --at fin=3.3g --out $(LENGTHS)/step_burst_$*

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
	klayout -zz -r layout/layout_png.py -rd gds=$< -rd png=doc/difference_network_layout.png -rd window=-3.5,-15,30.5,10

# AGREEMENT OF THE SHORT SENSITIVITY BENCHES
# Short and long runs at the long benches' setting (reltol 1e-4) and at reltol 1e-5, on the design
# and on a patched copy of HEAD that holds the tail injection fault, one folder each, and the short
# sensitivity under finer settings. Each run is a target of its own, so make -j runs them at once;
# a two-detector run at reltol 1e-5 takes about an hour.
.PHONY: agreement
AGREEMENT := $(CURDIR)/build/records/agreement
AGREEMENT_COPY := build/agreement_fault
agreement_run = signoff sim records/agreement.toml $(1) --corner $(2) --at fin=$(3) $(4) -j 1 --out $(AGREEMENT)/$(5)

# Settings by name: CI's long setting (none), the reference, and the finer checks
SETTING_ci :=
SETTING_ref := --at tmax=15p --at rtol=1e-5
SETTING_5p := --at tmax=5p --at rtol=1e-5
SETTING_2p := --at tmax=2p --at rtol=1e-5
SETTING_1e-6 := --at tmax=15p --at rtol=1e-6
SETTING_2p_1e-6 := --at tmax=2p --at rtol=1e-6
SETTING_1e-7 := --at tmax=15p --at rtol=1e-7

# Runs on the design: folder:bench:corner:carrier:setting
AGREEMENT_RUNS := \
	sens_short_ci_tt:sensitivity_probe_setting:tt:3.3g:ci \
	sens_short_ci_ss_cold:sensitivity_probe_setting:ss_cold:3.9g:ci \
	sens_short_ci_ff_hot:sensitivity_probe_setting:ff_hot:2.7g:ci \
	sens_short_ref_tt:sensitivity_probe_setting:tt:3.3g:ref \
	sens_short_ref_ss_cold:sensitivity_probe_setting:ss_cold:3.9g:ref \
	sens_short_ref_ff_hot:sensitivity_probe_setting:ff_hot:2.7g:ref \
	sens_long_ci_tt:sensitivity_setting:tt:3.3g:ci \
	sens_long_ci_ss_cold:sensitivity_setting:ss_cold:3.9g:ci \
	sens_long_ci_ff_hot:sensitivity_setting:ff_hot:2.7g:ci \
	sens_long_ref_tt:sensitivity_setting:tt:3.3g:ref \
	sens_long_ref_ss_cold:sensitivity_setting:ss_cold:3.9g:ref \
	sens_long_ref_ff_hot:sensitivity_setting:ff_hot:2.7g:ref \
	check_sens_short_1e-5_5p_tt:sensitivity_probe_setting:tt:3.3g:5p \
	check_sens_short_1e-5_2p_tt:sensitivity_probe_setting:tt:3.3g:2p \
	check_sens_short_1e-6_15p_tt:sensitivity_probe_setting:tt:3.3g:1e-6 \
	check_sens_short_1e-6_2p_tt:sensitivity_probe_setting:tt:3.3g:2p_1e-6 \
	check_sens_short_1e-6_15p_ff_hot:sensitivity_probe_setting:ff_hot:2.7g:1e-6 \
	check_sens_short_1e-7_15p_ff_hot:sensitivity_probe_setting:ff_hot:2.7g:1e-7 \
	check_sens_short_1e-6_15p_ss_cold:sensitivity_probe_setting:ss_cold:3.9g:1e-6 \
	tail_short_ci_tt:tail_injection_probe_setting:tt:3.3g:ci \
	tail_short_ref_tt:tail_injection_probe_setting:tt:3.3g:ref \
	tail_long_ci_tt:tail_injection_setting:tt:3.3g:ci \
	tail_long_ref_tt:tail_injection_setting:tt:3.3g:ref
# Runs on the copy with the fault
AGREEMENT_FAULT_RUNS := \
	fault_tail_short_ci_tt:tail_injection_probe_setting:tt:3.3g:ci \
	fault_tail_short_ref_tt:tail_injection_probe_setting:tt:3.3g:ref \
	fault_tail_long_ci_tt:tail_injection_setting:tt:3.3g:ci \
	fault_tail_long_ref_tt:tail_injection_setting:tt:3.3g:ref

field = $(word $(2),$(subst :, ,$(1)))
agreement_csv = $(AGREEMENT)/$(call field,$(1),1)/spec/values.csv

define agreement_design_rule
$(call agreement_csv,$(1)): $(RECORD_INPUTS) | netlist layout build/python.stamp
	$$(call agreement_run,$(call field,$(1),2),$(call field,$(1),3),$(call field,$(1),4),$$(SETTING_$(call field,$(1),5)),$(call field,$(1),1))
endef
define agreement_fault_rule
$(call agreement_csv,$(1)): $(AGREEMENT_COPY)/build/netlist.stamp
	cd $(AGREEMENT_COPY) && $$(call agreement_run,$(call field,$(1),2),$(call field,$(1),3),$(call field,$(1),4),$$(SETTING_$(call field,$(1),5)),$(call field,$(1),1))
endef
$(foreach run,$(AGREEMENT_RUNS),$(eval $(call agreement_design_rule,$(run))))
$(foreach run,$(AGREEMENT_FAULT_RUNS),$(eval $(call agreement_fault_rule,$(run))))

$(AGREEMENT_COPY)/build/netlist.stamp: $(RECORD_INPUTS) | netlist layout
	rm -rf $(AGREEMENT_COPY) && mkdir -p $(AGREEMENT_COPY)/build
	git archive HEAD | tar -x -C $(AGREEMENT_COPY)
	cp -a build/layout build/models $(AGREEMENT_COPY)/build/
	cd $(AGREEMENT_COPY) && patch -p1 < tests/faults/injection_to_wrong_tails.patch && $(MAKE) -B netlist
	touch $@

agreement: $(foreach run,$(AGREEMENT_RUNS) $(AGREEMENT_FAULT_RUNS),$(call agreement_csv,$(run)))
	$(PYTHON) -m measure.record_table records/agreement.toml \
		$(foreach run,sens_short_ci_tt sens_short_ci_ss_cold sens_short_ci_ff_hot sens_long_ci_tt sens_long_ci_ss_cold sens_long_ci_ff_hot \
			tail_short_ci_tt tail_long_ci_tt,ci=$(AGREEMENT)/$(run)) \
		$(foreach run,sens_short_ref_tt sens_short_ref_ss_cold sens_short_ref_ff_hot sens_long_ref_tt sens_long_ref_ss_cold sens_long_ref_ff_hot \
			tail_short_ref_tt tail_long_ref_tt,reference=$(AGREEMENT)/$(run)) \
		$(foreach run,fault_tail_short_ci_tt fault_tail_long_ci_tt,fault_ci=$(AGREEMENT)/$(run)) \
		$(foreach run,fault_tail_short_ref_tt fault_tail_long_ref_tt,fault_reference=$(AGREEMENT)/$(run)) \
		gear_5ps=$(AGREEMENT)/check_sens_short_1e-5_5p_tt gear_2ps=$(AGREEMENT)/check_sens_short_1e-5_2p_tt \
		reltol_1e-6=$(AGREEMENT)/check_sens_short_1e-6_15p_tt reltol_1e-6=$(AGREEMENT)/check_sens_short_1e-6_15p_ff_hot \
		reltol_1e-6=$(AGREEMENT)/check_sens_short_1e-6_15p_ss_cold reltol_1e-7=$(AGREEMENT)/check_sens_short_1e-7_15p_ff_hot \
		gear_2ps_reltol_1e-6=$(AGREEMENT)/check_sens_short_1e-6_2p_tt \
		--drop tmax,rtol --difference ci:reference --difference fault_ci:fault_reference \
		--title "Agreement of the short sensitivity benches" --intro records/intro/agreement.rst \
		--command "make agreement" --output doc/records/agreement.rst

# RECOVERY RECORD
# Undershoot and settling of out - vref after 4 us bursts at -30 and -20 dBm. Each corner is one
# signoff sim call whose two runs (one per power, set by the rows) go at once.
RECOVERY_CORNERS := tt ss_cold ff_hot
RECOVERY_RUNS := $(RECOVERY_CORNERS:%=build/records/recovery/%/spec/values.csv)
.PHONY: recovery
recovery: $(RECOVERY_RUNS)
	$(PYTHON) -m measure.record_table records/recovery.toml $(foreach run,$(RECOVERY_RUNS),extracted=$(run:%/spec/values.csv=%)) \
		--title "Recovery after a strong burst" --intro records/intro/recovery.rst --command "make recovery" --drop fin \
		--output doc/records/recovery.rst

build/records/recovery/%/spec/values.csv: $(RECORD_INPUTS) | netlist layout
	signoff sim records/recovery.toml recovery --corner $* -j 2 --out build/records/recovery/$*

# COMPRESSION RECORD
# The transistors at -15 dBm, where the output rails, beside the model's compression.
COMPRESSION_RUNS := $(RECOVERY_CORNERS:%=build/records/compression/%/spec/values.csv)
.PHONY: compression
compression: $(COMPRESSION_RUNS)
	$(PYTHON) -m measure.record_table records/compression.toml $(foreach run,$(COMPRESSION_RUNS),extracted=$(run:%/spec/values.csv=%)) \
		--title "Output at -15 dBm" --intro records/intro/compression.rst --command "make compression" --drop fin \
		--output doc/records/compression.rst

build/records/compression/%/spec/values.csv: $(RECORD_INPUTS) | netlist layout
	signoff sim records/compression.toml strong_step --corner $* -j 1 --out build/records/compression/$*

# MODEL RECORDS
# Each run fits the model at its corner from that corner's block simulations and then runs the
# compiled model alone. One signoff sim call a corner, so make -j runs corners at once. The OOK
# train runs at ss_cold, 3.9 GHz, where CI's ook bench read its smallest SNR.
.PHONY: model-sensitivity model-transfer model-ook model-records
MODEL_RECORDS := build/records/model
MODEL_CORNERS := tt ss_cold ff_hot
MODEL_OOK_CORNER := ss_cold
MODEL_INPUTS := $(RECORD_INPUTS) records/model.toml build/model/envelope_detector.osdi
model_file = $(MODEL_RECORDS)/$(1)_$(2)/spec/model_$(1)/$(2)/$(3)
model-records: model-sensitivity model-transfer model-ook

$(MODEL_RECORDS)/sensitivity_%/spec/values.csv: $(MODEL_INPUTS) | netlist layout build/python.stamp
	signoff sim records/model.toml model_sensitivity --corner $* -j 1 --out $(MODEL_RECORDS)/sensitivity_$*
$(MODEL_RECORDS)/transfer_%/spec/values.csv: $(MODEL_INPUTS) | netlist layout build/python.stamp
	signoff sim records/model.toml model_transfer --corner $* -j 1 --out $(MODEL_RECORDS)/transfer_$*
$(MODEL_RECORDS)/ook_%/spec/values.csv: $(MODEL_INPUTS) | netlist layout build/python.stamp
	signoff sim records/model.toml model_ook --corner $* -j 1 --out $(MODEL_RECORDS)/ook_$*

model-sensitivity: $(MODEL_CORNERS:%=$(MODEL_RECORDS)/sensitivity_%/spec/values.csv)
	$(RECORD_TABLE) records/model.toml $(foreach corner,$(MODEL_CORNERS),model=$(MODEL_RECORDS)/sensitivity_$(corner)) \
		--title "Sensitivity against carrier frequency on the model" --intro records/intro/model_sensitivity.rst \
		--command "make model-sensitivity" --output doc/records/model_sensitivity.rst
	$(PYTHON) -m measure.model_plot sensitivity records/ci_sensitivity.toml \
		$(foreach corner,$(MODEL_CORNERS),$(corner)=$(call model_file,sensitivity,$(corner),sensitivity_sweep.csv)) \
		--command "make model-sensitivity" --output doc/records/model_sensitivity.png

model-transfer: $(MODEL_CORNERS:%=$(MODEL_RECORDS)/transfer_%/spec/values.csv)
	$(RECORD_TABLE) records/model.toml $(foreach corner,$(MODEL_CORNERS),model=$(MODEL_RECORDS)/transfer_$(corner)) \
		--title "Output against input power on the model" --intro records/intro/model_transfer.rst \
		--command "make model-transfer" --output doc/records/model_transfer.rst
	$(PYTHON) -m measure.model_plot transfer \
		$(foreach corner,$(MODEL_CORNERS),$(corner)=$(call model_file,transfer,$(corner),transfer.csv)) \
		--title "Settled out - vref of the model at 3.3 GHz" --command "make model-transfer" --output doc/records/model_transfer.png

model-ook: $(MODEL_RECORDS)/ook_$(MODEL_OOK_CORNER)/spec/values.csv
	$(RECORD_TABLE) records/model.toml model=$(MODEL_RECORDS)/ook_$(MODEL_OOK_CORNER) \
		--title "Long OOK train on the model" --intro records/intro/model_ook.rst \
		--command "make model-ook" --output doc/records/model_ook.rst
	$(PYTHON) -m measure.model_plot ook $(MODEL_RECORDS)/ook_$(MODEL_OOK_CORNER)/spec/model_ook/$(MODEL_OOK_CORNER) \
		--title "Model at $(MODEL_OOK_CORNER), 3.9 GHz: 1000 seeded bits of 4 us at -42 dBm with seeded output noise" \
		--command "make model-ook" --output doc/records/model_ook.png

# DATASHEET
# Every row of the detector at its own corners, as CI runs them, for the per-corner table.
# The OOK rows are a run of their own because they take longest.
DATASHEET := build/datasheet
DATASHEET_JOBS ?= 1
DATASHEET_BENCHES := burst step sensitivity tail_injection offset loop power
.PHONY: datasheet-corners datasheet-ook
datasheet-corners: netlist layout build/python.stamp
	signoff sim signoff/detector.toml $(DATASHEET_BENCHES) -j $(DATASHEET_JOBS) --out $(DATASHEET)/corners

datasheet-ook: netlist layout build/python.stamp
	signoff sim signoff/detector.toml ook -j $(DATASHEET_JOBS) --out $(DATASHEET)/ook

# SENSITIVITY BUDGET
# The budget bench at the worst corner and carrier of CI's sensitivity row (ff_hot, 2.7 GHz) and at
# typical, 3.3 GHz, extracted and on the schematic, whose device names split the core's noise
# between the main and replica paths. The typical extracted run is the nominal of the mismatch run.
BUDGET := build/records/budget
BUDGET_JOBS ?= 2
BUDGET_RUNS := extracted_ff_hot schematic_ff_hot schematic_tt mismatch_tt
.PHONY: budget
budget: $(BUDGET_RUNS:%=$(BUDGET)/%/spec/values.csv)
	$(RECORD_TABLE) records/budget.toml extracted=$(BUDGET)/extracted_ff_hot extracted=$(BUDGET)/mismatch_tt \
		schematic=$(BUDGET)/schematic_ff_hot schematic=$(BUDGET)/schematic_tt \
		--title "Sensitivity budget" --intro records/intro/budget.rst --command "make budget" --output doc/records/budget.rst

$(BUDGET)/extracted_ff_hot/spec/values.csv: $(RECORD_INPUTS) records/noise_groups.toml | netlist layout build/python.stamp
	signoff sim records/budget.toml budget --corner ff_hot --at fin=2.7g --samples 0 -j $(BUDGET_JOBS) --out $(BUDGET)/extracted_ff_hot
$(BUDGET)/schematic_ff_hot/spec/values.csv: $(RECORD_INPUTS) records/noise_groups.toml | netlist layout build/python.stamp
	signoff sim records/budget.toml budget --corner ff_hot --at fin=2.7g --samples 0 --schematic -j $(BUDGET_JOBS) --out $(BUDGET)/schematic_ff_hot
$(BUDGET)/schematic_tt/spec/values.csv: $(RECORD_INPUTS) records/noise_groups.toml | netlist layout build/python.stamp
	signoff sim records/budget.toml budget --corner tt --at fin=3.3g --samples 0 --schematic -j $(BUDGET_JOBS) --out $(BUDGET)/schematic_tt
$(BUDGET)/mismatch_tt/spec/values.csv: $(RECORD_INPUTS) records/noise_groups.toml | netlist layout build/python.stamp
	signoff sim records/budget.toml budget --corner tt --at fin=3.3g -j $(BUDGET_JOBS) --out $(BUDGET)/mismatch_tt

# DATASHEET TABLE AND PLOTS
# From the runs of datasheet-corners, datasheet-ook and budget, which make does not start again here.
.PHONY: datasheet-table datasheet-plots
datasheet-table: build/python.stamp
	$(RECORD_TABLE) signoff/detector.toml extracted=$(DATASHEET)/corners extracted=$(DATASHEET)/ook \
		--title "Results at every corner" --intro records/intro/corners.rst \
		--command "make datasheet-corners datasheet-ook" --output doc/records/corners.rst

DATASHEET_PLOTS = $(PYTHON) -m measure.datasheet_plots
datasheet-plots: build/python.stamp
	$(DATASHEET_PLOTS) --command "make datasheet-corners" loop $(foreach corner,tt ss_cold ff_hot,$(corner)=$(DATASHEET)/corners/spec/loop/$(corner)) \
		--png doc/loop.png
	$(DATASHEET_PLOTS) --command "make datasheet-corners" offset $(wildcard $(DATASHEET)/corners/spec/offset/tt_sample_*) --vdd 1.8 \
		--png doc/offset_histogram.png
	$(DATASHEET_PLOTS) --command "make budget" budget "ff_hot, 2.7 GHz, extracted=$(BUDGET)/extracted_ff_hot@ff_hot fin=2.7g" \
		"tt, 3.3 GHz, extracted=$(BUDGET)/mismatch_tt@tt fin=3.3g" "tt, 3.3 GHz, schematic=$(BUDGET)/schematic_tt@tt fin=3.3g" \
		--png doc/budget.png
