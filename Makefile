# Binmod: netlists, benches and checks

CORNER ?= tt_1v20_27
SEEDS ?= 20
PYTHON ?= python3
CONFIG := signoff/binmod.toml

LEAVES := binmod_core binmod_dac binmod_clkbuf binmod_lf
NETLISTS := $(LEAVES:%=build/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

.PHONY: all netlist tran offset mismatch test check clean

all: netlist

netlist: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem, and runs that start
# within one second of each other need the in-memory undo buffer. The core's
# sub-schematics are found through the library path.
build/%.spice: cells/%.sch $(wildcard cells/*.sch cells/*.sym)
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
	  -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

tran: netlist
	signoff sim $(CONFIG) density --corner $(CORNER)

offset: netlist
	signoff sim $(CONFIG) comp_offset --corner tt_1v20_27 --samples $(SEEDS)

# density at typical with fixed mismatch seeds, each seed's error printed
MISMATCH_SEEDS ?= 5
MISMATCH_OUT := build/signoff/mismatch
mismatch: netlist
	signoff sim studies/binmod_mismatch.toml density --corner tt_1v20_27 \
	  --samples $(MISMATCH_SEEDS) --out $(MISMATCH_OUT)
	@for run in $(MISMATCH_OUT)/spec/density/tt_1v20_27_sample_*; do \
	  printf 'seed %s: ' $${run##*_}; grep -h '^error_pct = ' $$run/*.log || { echo "no error_pct"; exit 1; }; \
	done

# pytest exits 5 when it collected no test, which must fail
test:
	@$(PYTHON) -m pytest -q tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest ran no test"; exit 1; fi; \
	exit $$status

check: netlist test
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; \
	echo "Pending items (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
