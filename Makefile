# ------------------------------------------------------------------------------
# Makefile    views, checks and sign-off of the segpumpkit cells
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SEGPUMP  = $(PYTHON) -m segpumpkit
CONFIG   = signoff/pump3.toml
CELLS    = cfly nswitch pswitch

.PHONY: all cells views update-views check test signoff drc lvs pex lef clean

all: views

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

cells:
	$(SEGPUMP) mim-array --unit-pf 2.5 --count 4 --out build/cfly
	$(SEGPUMP) switch --kind nfet_g5v0d10v5 --w 20 --l 0.5 --fingers 4 --ring dnw
	$(SEGPUMP) switch --kind pfet_g5v0d10v5 --w 40 --l 0.5 --fingers 8 --ring ntap

views: cells
	mkdir -p build/views
	for cell in $(CELLS); do cp build/$$cell/$$cell.spice build/$$cell/$$cell.lef build/views/ || exit 1; done

update-views: views
	cp build/views/*.spice build/views/*.lef views/

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

check: cells
	for cell in $(CELLS); do $(SEGPUMP) check build/$$cell/$$cell.gds || exit 1; done

test:
	$(PYTHON) -m pytest -q

signoff: views
	signoff run $(CONFIG)

drc lvs pex lef: views
	signoff run $(CONFIG) --only $@

clean:
	rm -rf build
