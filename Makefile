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

DRAWN    := lna bias buffer
LAYOUTS  := $(DRAWN:%=build/layout/%.gds)
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: all netlists rtl layout rules plots test typical coil clean

all: netlists rtl

netlists: $(NETLISTS)

build/%.spice: xschem/%.sch xschem/xschemrc | build/home/.xschem
	$(XSCHEM) -o build -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

build/home/.xschem:
	mkdir -p $@

# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------

layout: $(LAYOUTS)

# each script draws its cell in the current folder and writes CELL.gds
build/layout/%.gds: layout/%.tcl layout/gdsfix.py
	@mkdir -p build/layout
	cd build/layout && $(MAGIC) $(CURDIR)/$< > $*.log 2>&1 < /dev/null
	@test -s $@ || { echo "magic wrote no GDS for $* (build/layout/$*.log)"; exit 1; }
	$(PYTHON_EXE) layout/gdsfix.py $@

# pictures of the drawn blocks for the docs, generated and committed
plots: layout
	@mkdir -p doc/layout
	for cell in $(DRAWN); do \
	  $(PYTHON_EXE) layout/snapshot.py build/layout/$$cell.gds doc/layout/$$cell.png 700 || exit 1; \
	done

# the kit's latch-up tie distance and wide-metal spacing, measured on the drawn blocks
rules: layout
	$(PYTHON_EXE) layout/rules.py $(LAYOUTS)

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

# unit tests, then every configuration in signoff/, then the open items
test: all layout rules
	$(PYTHON) -m pytest -q tests
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# the whole front end at the typical corner, figures only
typical: all layout
	@for bench in ac noise iip3 chain stability startup testmode testquiet; do \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done

# -----------------------------------------------------------------------------
# Design-review runs, outside CI
# -----------------------------------------------------------------------------

REVIEW   := build/review
CORNERS  := tt,ss_hot,ss_cold,ff_cold
CROSSED  := ss_cold_rcbest,ss_hot_rcbest,ff_hot_lowv,ff_hot_lowv_rcworst,ff_cold_rcworst
TONES    := -28,-30,-32,-34
SPREAD   := -30,-31,-32,-33,-34,-35,-36
PATCHED  := tests/patched.sh

.PHONY: review crossings tripgain tripspread mismatch entry iip3levels slips startup-faults \
        model-records curves sheet

# runs that no row judges, at every corner
review: all layout
	signoff sim $(CONFIG) supply trip testlate --corner $(CORNERS) --out $(REVIEW)/review

# the shortest bench of each block where the ranges cross
crossings: all layout
	signoff sim signoff/crossings/gadtest_lna_crossings.toml ac noise startup testquiet testmode \
	  --corner $(CROSSED) --samples 0 --out $(REVIEW)/crossings

# gain at which the flag trips with the test tone, nominal part; VIEW=--schematic
# runs the drawn blocks from their schematics
VIEW     :=
VIEWNAME := $(if $(VIEW),schematic,extracted)
TRIPAT   := $(CORNERS)

# The tone sweeps miss rows at the low levels by design, so their exit status
# is left to the script, which fails on any level that gave no flag.
tripgain: all layout
	signoff sim $(CONFIG) ac --corner $(TRIPAT) --samples 0 $(VIEW) \
	  --out $(REVIEW)/trip-ac-$(VIEWNAME)
	-signoff sim $(CONFIG) testmode --corner $(TRIPAT) --samples 0 --at tone_dbm=$(TONES) $(VIEW) \
	  --out $(REVIEW)/trip-tone-$(VIEWNAME)
	$(PYTHON) -m gadtest.tripgain $(REVIEW)/trip-ac-$(VIEWNAME)/spec/values.csv \
	  $(REVIEW)/trip-tone-$(VIEWNAME)/spec/values.csv | tee doc/records/tripgain-$(VIEWNAME).txt

# the trip gain of the 20 mismatch samples at tt, in 1 dB tone steps
tripspread: all layout
	signoff sim $(CONFIG) ac --corner tt --samples 0 $(VIEW) --out $(REVIEW)/spread-ac
	-signoff sim $(CONFIG) testmode --corner tt --samples 20 --at tone_dbm=$(SPREAD) $(VIEW) \
	  --out $(REVIEW)/spread-tone
	$(PYTHON) -m gadtest.tripgain --samples $(REVIEW)/spread-ac/spec/values.csv \
	  $(REVIEW)/spread-tone/spec/values.csv | tee doc/records/tripspread.txt

# the test-mode rows over 20 samples where the rise and the quiet margin are least
mismatch: all layout
	signoff sim $(CONFIG) testmode testquiet --corner ss_hot,ff_cold --samples 20 $(VIEW) \
	  --out $(REVIEW)/mismatch

# ref settling after test_en rises from normal operation
entry: all layout
	signoff sim $(CONFIG) testentry --corner ss_cold,ff_cold --out $(REVIEW)/entry

# the intercept read at two tone levels
iip3levels: all layout
	signoff sim $(CONFIG) iip3 --corner tt,ss_cold --samples 0 --at tone_dbm=-30,-40 $(VIEW) \
	  --out $(REVIEW)/iip3levels

# the gain screen against the planted slips of the design review; a slip may
# miss a row (the coil slip's rise at ss_hot does), which makes signoff sim
# exit non-zero, so the status of those two runs is not taken and their
# figures are read from the output
slips: all
	for slip in coil_rs out_cap; do \
	  $(PATCHED) tests/faults/slip_$$slip.patch $(REVIEW)/slip-$$slip \
	    signoff sim $(CONFIG) ac testmode testquiet --corner tt,ss_hot --samples 0 $(VIEW) \
	      --out ../out || true; \
	done
	$(PATCHED) tests/faults/slip_m1_bias.patch $(REVIEW)/slip-m1_bias \
	  signoff sim $(CONFIG) ac testmode testquiet --corner tt,ss_hot --samples 0 --schematic \
	    --out ../out

# the start-up watch with the Vgs/R loop's start-up device removed, which
# still starts in simulation, and with the loop cut, which must fail
startup-faults: all
	$(PATCHED) tests/faults/bias_no_startup.patch $(REVIEW)/startup-no_startup \
	  signoff sim $(CONFIG) startup --corner tt,ss_cold --schematic --out ../out
	! $(PATCHED) tests/faults/bias_loop_cut.patch $(REVIEW)/startup-loop_cut \
	  signoff sim $(CONFIG) startup --corner tt,ss_cold --schematic --out ../out

# Long records on the real-number model at every corner: compression, IM3
# against level, and the trip gain against tone level. The model bench makes
# the coefficients, and a corner whose records fail is written as FAILED.
model-records: all layout
	signoff sim $(CONFIG) model --corner $(CORNERS) --out $(REVIEW)/model
	$(PYTHON) -m gadtest.records $(REVIEW)/model/spec/model doc/records

# the datasheet's curves, from the extracted core at every corner and from
# the records above
curves: all layout
	signoff sim $(CONFIG) sweep noisesweep testmode --corner $(CORNERS) --samples 0 \
	  --out $(REVIEW)/curves
	$(PYTHON) -m gadtest.curves $(REVIEW)/curves/spec doc/records doc/plots

# The datasheet's table: every row at every corner with the drawn blocks from
# their schematics, beside the extracted figures of the last whole signoff run
SHEET_BENCHES := ac noise iip3 chain stability startup testmode testquiet model
sheet: all layout
	signoff sim $(CONFIG) $(SHEET_BENCHES) --corner $(CORNERS) --samples 0 --schematic \
	  --out $(REVIEW)/sheet-schematic
	$(PYTHON) -m gadtest.sheet $(REVIEW)/sheet-schematic/spec/values.csv \
	  build/signoff/gadtest_lna/spec/values.csv | tee doc/records/sheet.md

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

# the clock gate is the kit's cell, simulated from the kit's own Verilog model
CELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
KIT_CELLS    := $(CELL_VERILOG)/sg13g2_stdcell.v $(CELL_VERILOG)/sg13g2_udp.v

build/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build
	iverilog -g2012 -Wall -s sequencer -o $@ $< $(KIT_CELLS)
