# ------------------------------------------------------------------------------
# Makefile    views, checks and sign-off of the segpumpkit cells
# ------------------------------------------------------------------------------

PYTHON   ?= python3
SEGPUMP  = $(PYTHON) -m segpumpkit
PDK_ROOT ?= /opt/pdk
CONFIG   = signoff/pump3.toml
CELLS    = cfly nswitch pswitch stage
NETLISTS = pump3

SWEEP    = build/sweep

.PHONY: all cells views update-views sweep sweep-signoff check test signoff drc lvs pex lef clean breakdown beta-drop \
        corners mc

all: views

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

cells:
	$(SEGPUMP) mim-array --unit-pf 2.5 --count 4 --out build/cfly
	$(SEGPUMP) switch --kind nfet_g5v0d10v5 --w 20 --l 0.5 --fingers 4 --ring dnw
	$(SEGPUMP) switch --kind pfet_g5v0d10v5 --w 40 --l 0.5 --fingers 8 --ring ntap
	$(SEGPUMP) stage --cfly-pf 10 --out build/stage
	$(SEGPUMP) pump --stages 3 --cfly-pf 10 --out build/pump3

views: cells
	mkdir -p build/views
	for cell in $(CELLS); do cp build/$$cell/$$cell.spice build/$$cell/$$cell.lef build/views/ || exit 1; done
	for cell in $(NETLISTS); do cp build/$$cell/$$cell.spice build/views/ || exit 1; done

update-views: views
	cp build/views/*.spice build/views/*.lef views/

# sizes beyond the pump's own, signed off by signoff/sweep.toml
sweep:
	$(SEGPUMP) switch --kind nfet_g5v0d10v5 --w 3.48 --l 0.5 --fingers 2 --ring dnw --name n_narrow --out $(SWEEP)/n_narrow
	$(SEGPUMP) switch --kind nfet_g5v0d10v5 --w 15   --l 0.5 --fingers 3 --ring dnw --name n_odd --out $(SWEEP)/n_odd
	$(SEGPUMP) switch --kind nfet_g5v0d10v5 --w 100  --l 0.5 --fingers 10 --ring dnw --name n_wide --out $(SWEEP)/n_wide
	$(SEGPUMP) switch --kind pfet_g5v0d10v5 --w 3.48 --l 1.0 --fingers 2 --ring ntap --name p_long --out $(SWEEP)/p_long
	$(SEGPUMP) switch --kind pfet_g5v0d10v5 --w 6    --l 0.5 --fingers 1 --ring ntap --name p_single --out $(SWEEP)/p_single
	$(SEGPUMP) switch --kind nfet_01v8 --w 8 --l 0.15 --fingers 4 --ring dnw --name n_thin --out $(SWEEP)/n_thin
	$(SEGPUMP) switch --kind pfet_01v8 --w 8 --l 0.15 --fingers 2 --ring ntap --name p_thin --out $(SWEEP)/p_thin
	$(SEGPUMP) mim-array --unit-pf 0.003 --count 1 --name mim_smallest --out $(SWEEP)/mim_smallest
	$(SEGPUMP) mim-array --unit-pf 0.5 --count 3 --name mim_three --out $(SWEEP)/mim_three
	$(SEGPUMP) mim-array --unit-pf 5.0 --count 2 --name mim_large --out $(SWEEP)/mim_large
	$(SEGPUMP) mim-array --unit-pf 2.5 --count 6 --name mim_six --out $(SWEEP)/mim_six

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

check: cells sweep
	for cell in $(CELLS); do $(SEGPUMP) check build/$$cell/$$cell.gds || exit 1; done
	for gds in $(SWEEP)/*/*.gds; do $(SEGPUMP) check $$gds || exit 1; done

test:
	$(PYTHON) -m pytest -q

signoff: views
	signoff run $(CONFIG)

drc lvs pex lef: views
	signoff run $(CONFIG) --only $@

# the sweep has no specification rows, so only the drawn checks apply
sweep-signoff: sweep
	signoff run signoff/sweep.toml --only drc,lvs,pex,lef

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Studies
# ------------------------------------------------------------------------------

LONG = signoff/corners.toml

# long forms at five corners and 300 mismatch samples, for the datasheet
corners: views
	signoff sim $(LONG) full single startup modes --out build/corners

mc: views
	signoff sim $(LONG) full --samples 300 --out build/mc

BREAKDOWN = build/breakdown
SOURCES   = vpump:vpump vdrive1:vdrive1 vdrive2:vdrive2 vdrive3:vdrive3 vclock:vclock vdecode:vdecode vrail:vrail vshift:vshift \
            vclk:clk vbit1:bit1 vbit2:bit2

# input power of each part at tt, outside sign-off
breakdown: views
	mkdir -p $(BREAKDOWN)
	echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" > $(BREAKDOWN)/header.spice
	cp build/pump3/pump3.spice benches/breakdown.sp $(BREAKDOWN)/
	cd $(BREAKDOWN) && ngspice -b breakdown.sp > breakdown.log 2>&1
	grep -E '^(vout_v|n1_v|n2_v) ' $(BREAKDOWN)/breakdown.log
	$(PYTHON) -m segpumpkit.measure efficiency --dir $(BREAKDOWN) --raw breakdown.raw --output vhigh --load 100u \
	    --cout 100p --sources $(SOURCES) --period 50n --start 3u --stop 4u

BETA = build/beta

# output drop of the stage bench from the capacitance that beta counts, at tt, outside sign-off
beta-drop: views
	signoff extract $(CONFIG) stage
	mkdir -p $(BETA)/full $(BETA)/bare
	cp build/extracted/stage.spice $(BETA)/full/stage.spice
	$(PYTHON) -m segpumpkit.measure plates --netlist $(BETA)/full/stage.spice --plates A:PA B:PB --substrate VSS \
	    --without-top $(BETA)/bare/stage.spice | tee $(BETA)/plates.log
	for variant in full bare; do \
	    (echo "* stage bench on the $$variant extracted netlist"; \
	     echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"; \
	     echo ".param vdd=1.8"; echo ".temp 27"; echo ".include stage.spice"; \
	     tail -n +2 benches/stage.sp) > $(BETA)/$$variant/stage.sp || exit 1; \
	done
	(cd $(BETA)/full && ngspice -b stage.sp > stage.log 2>&1) & \
	(cd $(BETA)/bare && ngspice -b stage.sp > stage.log 2>&1); wait
	grep -H '^vout_v ' $(BETA)/full/stage.log $(BETA)/bare/stage.log
	$(PYTHON) -c "from segpumpkit.sizing import output_voltage as v; \
	    import re; text = open('$(BETA)/plates.log').read(); \
	    flying = sum(map(float, re.findall(r'flying (\S+) pF', text))) * 1e-12; \
	    beta = sum(map(float, re.findall(r'(\S+) fF on the top', text))) * 1e-15 / flying; \
	    print(f'beta of both plates {beta:.5f}, sizing.py drop {1e3 * (v(1, 1.8, 100e-6, 20e6, flying) - v(1, 1.8, 100e-6, 20e6, flying, beta=beta)):.2f} mV')"
