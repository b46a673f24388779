# ----------------------------------------------------------------------------
# Makefile    build, test and sign off cobalt-tagfront
# ----------------------------------------------------------------------------
PYTHON ?= python3
CORNER ?= tt

include rtl/rtl.mk

.PHONY: all gmid layout fold fold-check rules picture test field signoff bench-time crossings step-check clean

all: rtl gmid layout fold

# ---- gm/ID tables ----------------------------------------------------------
gmid: build/gmid/sg13_hv_nmos_tt.csv

build/gmid/sg13_hv_nmos_tt.csv: tools/gmid.py
	$(PYTHON) tools/gmid.py build/gmid --plot doc/gmid.png

# ---- drawn core ------------------------------------------------------------
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)
CORE_CELLS     := tf_ldo_pass tf_ldo_ea tf_bandgap
CORE_GDS       := $(CORE_CELLS:%=build/gds/%.gds)

layout: $(CORE_GDS)

$(CORE_GDS) &: layout/draw_core.py $(CORE_CELLS:%=cells/%.spice)
	$(PYTHON_KLAYOUT) layout/draw_core.py build/gds

# Each drawn cell is simulated through its extraction with the resistor
# bodies folded out and the schematic's selft restored (tools/fold.py).
CORE_FOLDED := $(CORE_CELLS:%=build/folded/%.spice)

fold: $(CORE_FOLDED)

build/folded/%.spice: build/gds/%.gds tools/fold.py signoff/%.toml cells/%.spice
	signoff extract signoff/$*.toml $*
	$(PYTHON) tools/fold.py build/extracted/$*.spice $@ --schematic cells/$*.spice

rules: layout
	@status=0; for gds in $(CORE_GDS); do \
	    echo "---- $$gds"; $(PYTHON_KLAYOUT) tools/rules.py $$gds || status=1; \
	done; exit $$status

picture: doc/core.png

doc/core.png: layout/picture.py $(CORE_GDS)
	$(PYTHON_KLAYOUT) layout/picture.py $@ build/gds/tf_bandgap.gds build/gds/tf_ldo_ea.gds build/gds/tf_ldo_pass.gds

# ---- tests -----------------------------------------------------------------
test: rtl
	bash tests/run_tests.sh

# ---- benches ---------------------------------------------------------------
field: rtl
	signoff sim signoff/tagfront.toml field --corner $(CORNER)

signoff: all
	signoff run signoff/tagfront.toml

# ---- records outside CI ----------------------------------------------------
# bench-time runs the whole of CI once and writes doc/bench_time.rst.
bench-time:
	$(PYTHON) tools/bench_time.py

# fold-check compares benches on Magic's netlist and the folded one.
fold-check: all
	$(PYTHON) tools/fold_check.py

# crossings runs the short benches at the corner crossings and writes doc/crossings.rst.
crossings: rtl
	$(PYTHON) tools/crossings.py

# step-check runs rail, testmode and bg_vref at each corner at the 10 ns
# reference step and at the decks' own, and writes doc/step_check.rst.
step-check: rtl fold
	$(PYTHON) tools/step_check.py

clean:
	rm -rf build
