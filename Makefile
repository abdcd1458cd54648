# ------------------------------------------------------------------------------
# Makefile    views, checks and sign-off of the segpumpkit cells
# ------------------------------------------------------------------------------

PYTHON   ?= python3
SEGPUMP  = $(PYTHON) -m segpumpkit
PDK_ROOT ?= /opt/pdk
CONFIG   = signoff/pump3.toml
CELLS    = cfly nswitch pswitch stage stage3
NETLISTS = pump3

SWEEP    = build/sweep

.PHONY: all cells views update-views sweep sweep-signoff check test signoff drc lvs pex lef clean breakdown beta-drop \
        power corners mc leakage

all: views

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

cells:
	$(SEGPUMP) mim-array --unit-pf 2.5 --count 4 --out build/cfly
	$(SEGPUMP) switch --kind nfet_g5v0d10v5 --w 20 --l 0.5 --fingers 4 --ring dnw
	$(SEGPUMP) switch --kind pfet_g5v0d10v5 --w 40 --l 0.5 --fingers 8 --ring ntap
	$(SEGPUMP) stage --cfly-pf 10 --stack --out build/stage
	$(SEGPUMP) stages --count 3 --cfly-pf 10 --stack --out build/stage3
	$(SEGPUMP) pump --stages 3 --cfly-pf 10 --stack --out build/pump3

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
	$(SEGPUMP) switch --kind nfet_g5v0d10v5 --w 10   --l 0.5 --fingers 2 --ring dnw --name n_stage --out $(SWEEP)/n_stage
	$(SEGPUMP) row --count 2 --wn 0.42 --wp 0.84 --name row_small --out $(SWEEP)/row_small
	$(SEGPUMP) row --count 4 --wn 3 --wp 6 --name row_large --out $(SWEEP)/row_large
	$(SEGPUMP) row --count 2 --wn 1 --wp 2 --thick --name row_thick --out $(SWEEP)/row_thick
	$(SEGPUMP) mim-array --unit-pf 0.003 --count 1 --name mim_smallest --out $(SWEEP)/mim_smallest
	$(SEGPUMP) mim-array --unit-pf 0.5 --count 3 --name mim_three --out $(SWEEP)/mim_three
	$(SEGPUMP) mim-array --unit-pf 5.0 --count 2 --name mim_large --out $(SWEEP)/mim_large
	$(SEGPUMP) mim-array --unit-pf 2.5 --count 6 --name mim_six --out $(SWEEP)/mim_six
	$(SEGPUMP) mim-array --unit-pf 2.5 --count 4 --stack --name mim_stacked --out $(SWEEP)/mim_stacked
	$(SEGPUMP) mim-array --unit-pf 0.0143 --count 2 --stack --name mim_stacked_small --out $(SWEEP)/mim_stacked_small

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

check: cells sweep
	for cell in $(CELLS); do $(SEGPUMP) check build/$$cell/$$cell.gds || exit 1; done
	for gds in $(SWEEP)/*/*.gds; do $(SEGPUMP) check $$gds || exit 1; done

test:
	$(PYTHON) -m pytest -q -n auto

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

MODELS    = $(PDK_ROOT)/sky130A/libs.tech/combined
CORNER    ?= tt
TEMP      ?= 27
RC        ?= typical
SPREAD    = $(if $(filter typical,$(RC)),nom,$(RC))
BREAKDOWN = build/breakdown/$(CORNER)_$(TEMP)_$(RC)
SOURCES   = vpump:vpump vdrive1:vdrive1 vdrive2:vdrive2 vdrive3:vdrive3 vclock:vclock vdecode:vdecode vrail:vrail vshift:vshift \
            vclk:clk vbit1:bit1 vbit2:bit2

# models of one corner for the studies below
# The MIM capacitors follow the kit's cap corner, so the specification's ff_hot
# is CORNER=ff TEMP=125 RC=low. The include list is the kit's own .lib section
# of the process with the resistor and capacitor files of RC.
define header
	test -f $(MODELS)/continuous/parameters_fet_$(CORNER).spice
	test -f $(MODELS)/rescap/res_$(RC)__cap_$(RC).spice
	mkdir -p $(1)
	(echo "* models at $(CORNER), $(TEMP) C, res and cap $(RC), written by make"; \
	 for parameter in MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1; do \
	     echo ".param $$parameter"; \
	 done; \
	 for file in continuous/parameters_fet_$(CORNER) continuous/parameters_res_$(SPREAD) \
	             continuous/parameters_cap_$(SPREAD) continuous/models_global continuous/models_fet \
	             continuous/models_bjt continuous/models_diodes continuous/models_resistors \
	             continuous/models_capacitors corners/$(CORNER) corners/$(CORNER)/specialized_cells \
	             rescap/res_$(RC)__cap_$(RC) rescap/res_$(RC)__cap_$(RC)__lin; do \
	     echo ".include $(MODELS)/$$file.spice"; \
	 done; \
	 echo ".temp $(TEMP)") > $(1)/header.spice
endef

# input power of each part at one corner, outside sign-off
breakdown: views
	$(call header,$(BREAKDOWN))
	rm -f $(BREAKDOWN)/breakdown.raw
	cp build/pump3/pump3.spice benches/breakdown.sp $(BREAKDOWN)/
	cd $(BREAKDOWN) && ngspice -b breakdown.sp > breakdown.log 2>&1
	echo "breakdown at $(CORNER), $(TEMP) C, res and cap $(RC)"
	grep -E '^(vout_v|n1_v|n2_v) ' $(BREAKDOWN)/breakdown.log
	$(PYTHON) -m segpumpkit.measure efficiency --dir $(BREAKDOWN) --raw breakdown.raw --output vhigh --load 100u \
	    --cout 100p --sources $(SOURCES) --period 50n --start 3u --stop 4u

LEAKAGE = build/leakage/$(CORNER)_$(TEMP)_$(RC)

# one stage's VIN draw with the clock stopped, each thin pMOS's current, outside sign-off
leakage: views
	$(call header,$(LEAKAGE))
	cp build/pump3/pump3.spice benches/leakage.sp $(LEAKAGE)/
	cd $(LEAKAGE) && ngspice -b leakage.sp > leakage.log 2>&1
	echo "leakage at $(CORNER), $(TEMP) C, res and cap $(RC)"
	grep -E '^[a-z0-9]+_[a-z0-9]+_(uw|na) = ' $(LEAKAGE)/leakage.log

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

POWER         = build/power
STAGE_SOURCES = vin:vin vp1:p1 vp2:p2 ven:en vsel:sel vlowv:lowv vlow:vlow vcas:vcas vfloor:floor
DRIVER_NETS   = xdut.da_u0,xdut.da_u1,xdut.da_u2,xdut.da_d0,xdut.da_d1,xdut.dau0_m,xdut.dau0_k,xdut.dad0_m, \
                xdut.db_u0,xdut.db_u1,xdut.db_u2,xdut.db_d0,xdut.db_d1,xdut.dbu0_m,xdut.dbu0_k,xdut.dbd0_m
empty         =
space         = $(empty) $(empty)
CLASSES       = bottom:xdut.pa,xdut.pb top:xdut.a,xdut.b driver:$(subst $(space),,$(DRIVER_NETS)) \
                phase:p1,p2,xdut.share,xdut.s_m rails:vin,0,nout,vlow,vcas,floor

# input power of the stage bench at tt on the extracted netlist against the
# schematic, and the wiring capacitance's share of it by class, outside sign-off
# The bench ties NIN to VIN and VHIGH to NOUT, so those nets read as vin and nout.
power: views
	signoff extract $(CONFIG) stage
	mkdir -p $(POWER)/extracted $(POWER)/schematic
	cp build/extracted/stage.spice $(POWER)/extracted/stage.spice
	cp build/stage/stage.spice $(POWER)/schematic/stage.spice
	for variant in extracted schematic; do \
	    rm -f $(POWER)/$$variant/stage.raw; \
	    (echo "* stage bench on the $$variant netlist, written by make power"; \
	     echo ".lib $(MODELS)/sky130.lib.spice tt"; \
	     echo ".param vdd=1.8"; echo ".temp 27"; echo ".include stage.spice"; \
	     tail -n +2 benches/stage.sp) > $(POWER)/$$variant/stage.sp || exit 1; \
	done
	(cd $(POWER)/extracted && ngspice -b stage.sp > stage.log 2>&1) & extracted=$$!; \
	(cd $(POWER)/schematic && ngspice -b stage.sp > stage.log 2>&1); schematic=$$?; \
	wait $$extracted && test $$schematic = 0
	grep -H '^vout_v ' $(POWER)/extracted/stage.log $(POWER)/schematic/stage.log
	for variant in extracted schematic; do \
	    $(PYTHON) -m segpumpkit.measure efficiency --dir $(POWER)/$$variant --raw stage.raw --output nout --load 100u \
	        --cout 100p --sources $(STAGE_SOURCES) --period 50n --start 3u --stop 4u \
	        > $(POWER)/$$variant/efficiency.log || exit 1; \
	done
	grep -H -E '^(efficiency_pct|pin_uw) ' $(POWER)/extracted/efficiency.log $(POWER)/schematic/efficiency.log
	$(PYTHON) -m segpumpkit.measure power --netlist $(POWER)/extracted/stage.spice --dir $(POWER)/extracted \
	    --deck stage.sp --raw stage.raw --period 50n --start 3u --stop 4u --classes $(CLASSES) > $(POWER)/power.log
	cat $(POWER)/power.log
	$(PYTHON) -c "import re; \
	    figures = lambda name: dict(re.findall(r'^(\w+) = (\S+)$$', open('$(POWER)/' + name).read(), re.M)); \
	    extracted, schematic, classes = map(figures, ('extracted/efficiency.log', 'schematic/efficiency.log', 'power.log')); \
	    difference = float(extracted['pin_uw']) - float(schematic['pin_uw']); \
	    total = float(classes['power_total_uw']); \
	    print(f'pin_difference_uw = {difference:.4f}'); \
	    print(f'power: the classes add up to {total:.4f} uW, {100 * total / difference:.1f} % of the measured difference') \
	        if difference > 0 else exit(f'power: extracted minus schematic input {difference:.4f} uW is not positive')"
