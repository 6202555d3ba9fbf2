XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
NGSPICE := ngspice -b
PYTHON := python3

CELLS := lattice_balun tail_inject rectifier_core bias opamp difference_network
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist models schematics test demo rectifier-rf balun-drive opamp-loop res-high-po clean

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

# GENERATED SCHEMATICS
# The RF cells and the amplifier are written by scripts; bias is drawn by hand.
schematics:
	$(PYTHON) cells/generate/rectifier.py cells
	$(PYTHON) cells/generate/balun.py cells
	$(PYTHON) cells/generate/amplifier.py cells/generate/amplifier.json cells

# xschem exits 1 with no netlist where HOME has no .xschem
$(HOME)/.xschem:
	mkdir -p $@

test:
	$(PYTHON) -m pytest -q tests

# MAIN JOB
# -42 dBm 0-1-0-1 burst at 3.3 GHz, typical corner, with a PNG of the envelope
OOK_RUN := build/signoff/detector.sim.ook/spec/ook/tt_fin_3.3g
demo: netlist
	signoff sim signoff/detector.toml ook --corner tt --at fin=3.3g
	$(PYTHON) -m measure.plot $(OOK_RUN)/tran.txt build/ook_tt.png --bit 4e-6 \
		--title "-42 dBm OOK at 3.3 GHz, typical corner, schematic"
	@echo "plot: build/ook_tt.png"

# RECORDED BLOCK RUNS
# Plain ngspice at typical; each log is kept in build/blocks and its figures copied into doc/.
BLOCK_RUN = mkdir -p build/blocks && $(NGSPICE) benches/blocks/$(1).sp build/models/tt.sp > build/blocks/$(1).log 2>&1 \
	&& grep -E '^[a-z0-9_.-]+ = ' build/blocks/$(1).log
rectifier-rf: netlist models
	$(call BLOCK_RUN,rectifier_rf)
balun-drive: netlist models
	$(call BLOCK_RUN,balun_drive)
opamp-loop: netlist models
	$(call BLOCK_RUN,opamp_loop)
res-high-po: models
	$(call BLOCK_RUN,res_high_po)

clean:
	rm -rf build
