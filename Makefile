# ----------------------------------------------------------------------------
# Makefile    build, test and sign off cobalt-tagfront
# ----------------------------------------------------------------------------
PYTHON ?= python3
CORNER ?= tt

include rtl/rtl.mk

.PHONY: all gmid test field signoff clean

all: rtl gmid

# ---- gm/ID tables ----------------------------------------------------------
gmid: build/gmid/sg13_hv_nmos_tt.csv

build/gmid/sg13_hv_nmos_tt.csv: tools/gmid.py
	$(PYTHON) tools/gmid.py build/gmid --plot doc/gmid.png

# ---- tests -----------------------------------------------------------------
test: rtl
	bash tests/run_tests.sh

# ---- benches ---------------------------------------------------------------
field: rtl
	signoff sim signoff/tagfront.toml field --corner $(CORNER)

signoff: all
	signoff run signoff/tagfront.toml

clean:
	rm -rf build
