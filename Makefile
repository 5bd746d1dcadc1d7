# =============================================================================
# Makefile              netlists, logic build, tests and sign-off
# =============================================================================

CELLS    := lna bias buffer detector comparator
NETLISTS := $(CELLS:%=build/%.spice)
CONFIG   := signoff/gadtest_lna.toml
PYTHON   ?= python3

# xschem wants a writable ~/.xschem, so it gets a private one
XSCHEM   := HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile xschem/xschemrc \
            --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlists rtl test typical review coil clean

all: netlists rtl

netlists: $(NETLISTS)

build/%.spice: xschem/%.sch xschem/xschemrc | build/home/.xschem
	$(XSCHEM) -o build -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

build/home/.xschem:
	mkdir -p $@

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

# unit tests, then every configuration in signoff/, then the open items
test: all
	$(PYTHON) -m pytest -q tests
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# the whole front end at the typical corner, figures only
typical: all
	@for bench in ac noise iip3 chain stability startup testmode testquiet; do \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done

# design-review runs that no row judges, at every corner
review: all
	@for bench in supply trip testlate; do \
	  for corner in tt ss_hot ss_cold ff_cold; do \
	    signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	  done; \
	done

# L and Q of the three coils at 2.44 GHz
coil:
	mkdir -p build
	ngspice -b benches/coil_y.sp > build/coil.log
	@for name in load gate source; do \
	  echo "$$name coil"; $(PYTHON) -m gadtest.coil build/coil/$$name.txt; \
	done

clean:
	rm -rf build

# d_cosim runs the sequencer from its compiled Icarus image
rtl: build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build
	iverilog -g2012 -Wall -s sequencer -o $@ $<
