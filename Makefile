# Binmod: netlists, benches and checks

CORNER ?= tt_1v20_27
SEEDS ?= 20
PYTHON ?= python3
CONFIG := signoff/binmod.toml
MACRO_CONFIG := signoff/binmod_macro.toml
CROSSINGS := studies/binmod_crossings.toml
CROSSING_CORNERS := ss_1v32_m40 ff_1v08_125 ss_rcfast_1v08_m40 ss_rcfast_1v32_m40 ff_rcslow_1v08_125 ff_rcslow_1v32_125
JOBS ?= 2

LEAVES := binmod_core binmod_dac binmod_clkbuf binmod_lf binmod_inmux
NETLISTS := $(LEAVES:%=build/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc


.PHONY: all netlist leaves leaves-pex layout pex tran offset extract model mismatch crossings offset-share record datasheet decim decim-flow test rules check clean

all: netlist

netlist: $(NETLISTS) build/binmod_macro.spice

# the macro's schematic for its LVS: the hand-written levels with their leaves
build/binmod_macro.spice: spice/binmod.spice spice/binmod_macro.spice $(NETLISTS)
	@mkdir -p build
	{ echo "* binmod_macro with its leaf cells, written by make from spice/ and the leaf netlists"; \
	  for leaf in $(NETLISTS); do sed -e '/^\.end$$/d' $$leaf; done; \
	  sed -e '1d' spice/binmod.spice; sed -e '1d' spice/binmod_macro.spice; } > $@

# xschem exits 1 with no netlist when HOME has no .xschem, and runs that start
# within one second of each other need the in-memory undo buffer. The core's
# sub-schematics are found through the library path.
build/%.spice: cells/%.sch $(wildcard cells/*.sch cells/*.sym)
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
	  -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# Drawn leaves. A GDS target only draws; layout also counts Magic's DRC
# errors on each cell, which its script prints, and fails unless every count
# is zero. Magic writes rppd without EXTBlock, which the kit's deck and
# Magic's own GDS reader need, so add_extblock.py puts it in.
DRAWN := binmod_core binmod_dac binmod_clkbuf binmod_lf binmod_inmux
GDSES := $(DRAWN:%=build/%.gds)
PEXES := $(DRAWN:%=build/%.pex.spice)

# leaves and leaves-pex build what signoff/binmod.toml simulates, which a
# planted fault in a leaf rebuilds without the macro.
leaves: $(GDSES)
	@status=0; for cell in $(DRAWN); do \
	  grep -E "^($$cell:|Magic DRC)" build/layout.$$cell.log; \
	  grep -q '^Magic DRC errors: 0$$' build/layout.$$cell.log || { echo "Magic DRC errors in $$cell, see build/layout.$$cell.log"; status=1; }; \
	done; exit $$status

leaves-pex: $(PEXES) build/binmod_lf.reduced.spice

layout: leaves build/binmod_macro.gds
	@grep -E "^(binmod_macro:|Magic DRC|MIM.e)" build/layout.binmod_macro.log; \
	grep -q '^Magic DRC errors: 0$$' build/layout.binmod_macro.log || { echo "Magic DRC errors in binmod_macro, see build/layout.binmod_macro.log"; exit 1; }

build/%.gds: layout/%.tcl layout/common.tcl build/%.spice scripts/add_extblock.py
	@mkdir -p build
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null > build/layout.$*.log 2>&1 || \
	  { echo "magic failed, see build/layout.$*.log"; rm -f $@; exit 1; }
	@test -s $@ || { echo "magic wrote no $@, see build/layout.$*.log"; exit 1; }
	$(PYTHON) scripts/add_extblock.py $@ || { rm -f $@; exit 1; }

# The macro's script reads every leaf's GDS and writes the LEF abstract
# beside its own GDS.
build/binmod_macro.gds: $(GDSES)
build/binmod_macro.lef: build/binmod_macro.gds

# Magic's extraction of each drawn leaf through its own configuration, with
# the fingers of each device merged into one instance of m copies, which
# simulates three times faster and gives the same delay and power (layout
# notes).
pex: leaves-pex build/binmod_macro.pex.spice

build/binmod_macro.pex.spice: build/binmod_macro.gds build/binmod_macro.spice scripts/merge_fingers.py scripts/reduce_filter.py
	signoff extract $(MACRO_CONFIG) binmod_macro -D extracted=
	$(PYTHON) scripts/merge_fingers.py build/extracted/binmod_macro.spice build/binmod_macro.merged.spice
	$(PYTHON) scripts/reduce_filter.py build/binmod_macro.merged.spice $@

# The filter has no MOS to merge. Its coupling capacitors under 1 fF go onto
# VSS, which keeps each net's load and makes a modulator transient about 1.5
# times faster (modulator notes, CPU time).
build/binmod_lf.pex.spice: build/binmod_lf.gds build/binmod_lf.spice scripts/fold_caps.py
	signoff extract signoff/binmod_lf.toml binmod_lf
	$(PYTHON) scripts/fold_caps.py build/extracted/binmod_lf.spice $@

# The modulator benches simulate each chain of unit strips as its two end
# strips with two rppd devices between them, the capacitance of each dropped
# joint at the nearest kept one (modulator notes, Reduced filter). lf_noise,
# the model's fit and binmod_lf's own sign-off keep the full extraction.
build/binmod_lf.reduced.spice: build/binmod_lf.pex.spice scripts/reduce_filter.py
	$(PYTHON) scripts/reduce_filter.py build/binmod_lf.pex.spice $@

build/%.pex.spice: build/%.gds build/%.spice scripts/merge_fingers.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) scripts/merge_fingers.py build/extracted/$*.spice $@

tran: netlist
	signoff sim $(CONFIG) density --corner $(CORNER) --schematic

offset: netlist
	signoff sim $(CONFIG) comp_offset --corner tt_1v20_27 --samples $(SEEDS) --schematic

extract: netlist layout pex
	signoff sim $(CONFIG) density --corner $(CORNER)
	signoff sim $(CONFIG) comp_offset --corner tt_1v20_27 --samples $(SEEDS)

# The model bench fits the model from the corner's decks on the extracted
# core, then runs the amplitude and DC sweeps.
model: netlist layout pex
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/signoff/model.$(CORNER)
	@cat build/signoff/model.$(CORNER)/spec/model/$(CORNER)/summary.txt

# density at typical on the schematic with fixed mismatch seeds, each seed's error printed
MISMATCH_SEEDS ?= 5
MISMATCH_OUT := build/signoff/mismatch
mismatch: netlist
	signoff sim studies/binmod_mismatch.toml density --corner tt_1v20_27 \
	  --samples $(MISMATCH_SEEDS) --schematic -j 3 --out $(MISMATCH_OUT)
	@for run in $(MISMATCH_OUT)/spec/density/tt_1v20_27_sample_*; do \
	  printf 'seed %s: ' $${run##*_}; grep -h '^error_pct = ' $$run/*.log || { echo "no error_pct"; exit 1; }; \
	done

# chop_residual at typical over SEEDS mismatch seeds, outside CI, then each
# seed's pair and the window's own pattern in doc/records/chop*.csv. The
# records are written from the seeds that finished even when some did not.
CHOP_OUT := build/signoff/chop.seeds
.PHONY: chop
chop: netlist leaves-pex
	@status=0; \
	signoff sim $(CONFIG) chop_residual --corner tt_1v20_27 --samples $(SEEDS) -j $(JOBS) --out $(CHOP_OUT) || status=1; \
	$(PYTHON) scripts/chop_records.py $(CHOP_OUT) --seeds $(SEEDS) || status=1; \
	exit $$status

# signoff run skips a bench that no row uses, so comp_pulse, lf_noise, dac_ron and dac_clk run
# through signoff sim at each crossing, the six crossings at once
crossings: netlist
	@status=0; signoff run $(CROSSINGS) -j $(JOBS) || status=1; \
	pids=; for corner in $(CROSSING_CORNERS); do \
	  signoff sim $(CROSSINGS) comp_pulse lf_noise dac_ron dac_clk --corner $$corner \
	    --out build/signoff/crossings.$$corner > build/signoff/crossings.$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(CROSSING_CORNERS); do tail -n 3 build/signoff/crossings.$$corner.log; done; \
	exit $$status

# each device group's share of the offset, on the schematic, outside CI
offset-share: netlist
	$(PYTHON) studies/offset_share.py --jobs 3

# RUN is a finished signoff run, EXTRA_RUNS any signoff sim folders (model,
# density, the macro's power) whose figures the datasheet shows
RUN ?= build/signoff/binmod
EXTRA_RUNS ?=
record:
	$(PYTHON) scripts/datasheet.py record $(RUN) $(EXTRA_RUNS)

datasheet:
	$(PYTHON) scripts/datasheet.py

# pytest exits 5 when it collected no test, which must fail
test:
	@$(PYTHON) -m pytest -q tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest ran no test"; exit 1; fi; \
	exit $$status

rules: $(GDSES) build/binmod_macro.gds
	@status=0; for cell in $(DRAWN) binmod_macro; do \
	  $(PYTHON) scripts/check_rules.py build/$$cell.gds --top $$cell || status=1; \
	done; exit $$status

# Decimator bench and reset test, logic simulations under Icarus, then the
# flow. The benches exit 0 with their figure printed, so make checks the figure.
DECIMATOR := rtl/binmod_sinc3.sv

decim:
	@mkdir -p build/icarus
	sh scripts/icarus.sh decim_bench benches/decim_random.sv benches/decim_bench.sv $(DECIMATOR) model/binmod_model.sv | tee build/icarus/decim_bench.log
	@grep -q '^failures = 0$$' build/icarus/decim_bench.log || { echo "decim_bench failed"; exit 1; }
	sh scripts/icarus.sh decim_reset benches/decim_random.sv benches/decim_reset.sv $(DECIMATOR) | tee build/icarus/decim_reset.log
	@grep -q '^unknown_outputs = 0$$' build/icarus/decim_reset.log || { echo "decim_reset failed"; exit 1; }
	$(MAKE) decim-flow

# binmod_sinc3 through the kit's stock OpenROAD flow, in build/decim_flow
decim-flow:
	$(PYTHON) scripts/decim_flow.py

# The modulator's configuration holds nearly all the CPU time, in a few long
# density jobs, so it runs beside the other five one job at a time. Started
# first, its long jobs are never left alone at the end (CI notes in the
# modulator notes).
CONFIGS := $(MACRO_CONFIG) $(filter-out $(CONFIG) $(MACRO_CONFIG) %.limits.toml,$(wildcard signoff/*.toml))

check: netlist layout pex test rules
	@mkdir -p build
	@status=0; \
	signoff run $(CONFIG) > build/check.binmod.log 2>&1 & modulator=$$!; \
	for config in $(CONFIGS); do \
	  signoff run $$config -j 1 || status=1; \
	done; \
	wait $$modulator || status=1; \
	cat build/check.binmod.log; \
	echo "Pending items (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
