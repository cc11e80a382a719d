#----------------------------------------------------------------------
# Makefile  fanrect tests, sign-off and bench targets
#----------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
KIT_KLAYOUT    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

PIN     ?= -10
CORNER  ?= typ
VDD     ?= 1.30
CLOSED  ?= 1
TEMP    ?=

JOBS          ?= 2
STAGE_SAMPLES ?= 30
MATCH_START   ?=
RECORD        := $(PYTHON) -m fanrect.record

TEMP_AT := $(if $(TEMP),--at temp=$(TEMP))

.PHONY: test unit gds layout signoff wells picture pce stage wake pd mc stress-store tolerance match plots

#----------------------------------------------------------------------
# tests
#----------------------------------------------------------------------

test: unit layout signoff wells

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit $$?; \
	done

# The stage netlist comes from the stage_drop2 row's run. The model
# bench writes its own decks, so they are named.
wells:
	$(PYTHON) -m fanrect.wells build/signoff/fanrect --bench harvest --bench stage
	$(PYTHON) -m fanrect.wells build/signoff/fanrect --bench model --deck stage_fit.sp --deck core.sp

#----------------------------------------------------------------------
# layout
#----------------------------------------------------------------------

gds:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r layout/rectifier.py

layout: gds
	$(KLAYOUT_PYTHON) layout/rules.py build/gds/fanrect_rectifier.gds --cell fanrect_rectifier

picture: gds
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r layout/picture.py

#----------------------------------------------------------------------
# benches
#----------------------------------------------------------------------

pce:
	signoff sim signoff/fanrect.toml harvest --corner $(CORNER) --samples 0 -j 1 \
	    --at pin=$(PIN) --at vdd=$(VDD) --at closed=$(CLOSED) $(TEMP_AT)

stage:
	signoff sim signoff/fanrect.toml stage --corner typ,slow,fast --samples 0 -j 3

#----------------------------------------------------------------------
# records
#----------------------------------------------------------------------
# Each target writes doc/records/TARGET.rst with its commands, tree,
# date and full output. A command that fails is recorded and the target
# goes on. The runs' own files go to build/records/.

wake: gds
	$(RECORD) wake --out doc/records/wake.rst --target "make wake" \
	    --run "signoff sim signoff/fanrect.toml wake --corner typ,slow,fast --samples 0 -j $(JOBS) --out build/records/wake" \
	    --run "$(PYTHON) -m fanrect.model --pin $(PIN) --cstore 0" \
	    --run "$(PYTHON) -m fanrect.model --pin $(PIN) --cstore 1e-6"

pd: gds
	$(RECORD) pd --out doc/records/pd.rst --target "make pd" \
	    --run "signoff sim signoff/fanrect.toml idle --corner typ,slow,fast --samples 0 -j $(JOBS) --at vdd=1.5 --at powerdown=1 --at temp=-20,85 --out build/records/pd"

mc: gds
	$(RECORD) mc --out doc/records/mc.rst --target "make mc" \
	    --run "signoff sim signoff/fanrect.toml harvest --corner slow --samples 100 -j $(JOBS) --at pin=-14 --at vdd=1.60 --at closed=0 --at temp=-20 --out build/records/mc_sens" \
	    --run "signoff sim signoff/fanrect.toml stage --corner typ,slow,fast --samples $(STAGE_SAMPLES) -j $(JOBS) --out build/records/stage"

stress-store: gds
	$(RECORD) stress_store --out doc/records/stress_store.rst --target "make stress-store" \
	    --run "signoff sim signoff/fanrect.toml stress_store --corner typ,slow,fast --samples 0 -j 3 --at pin=0 --out build/records/stress_store"

tolerance:
	$(RECORD) tolerance --out doc/records/tolerance.rst --target "make tolerance" \
	    --run "$(PYTHON) -m fanrect.tolerance --corner slow --out build/tolerance -j $(JOBS)"

# The search copies the tree, so it takes the regulator and any other
# change to the macro as it stands. MATCH_START (for example --lp 49)
# starts it elsewhere than benches/match.spice. --apply is left to a
# hand run, because the reason in that file must be written with it.
match:
	$(RECORD) match --out doc/records/match.rst --target "make match" \
	    --run "$(PYTHON) -m fanrect.match --out build/match -j $(JOBS) $(MATCH_START)"

#----------------------------------------------------------------------
# datasheet plots
#----------------------------------------------------------------------
# The sweeps run on the extracted core, and fanrect.plots draws the
# model's lines beside their points. signoff sim exits 1 when a row of
# the bench misses at a sweep point, so its status is not taken.

PLOTS := build/plots

plots: gds
	-signoff sim signoff/fanrect.toml harvest --corner typ,slow,fast --samples 0 -j $(JOBS) \
	    --at pin=-20,-16,-12,-8,-4,0 --at vdd=1.3 --at closed=1 --out $(PLOTS)/pce
	-signoff sim signoff/fanrect.toml harvest --corner typ,slow,fast --samples 0 -j $(JOBS) \
	    --at pin=-10 --at vdd=0.6,0.9,1.2,1.5,1.8 --at closed=0 --out $(PLOTS)/iout
	-signoff sim signoff/fanrect.toml stress --corner typ,slow,fast --samples 0 -j $(JOBS) \
	    --at pin=-12,-8,-4,0 --out $(PLOTS)/stress
	$(PYTHON) -m fanrect.plots $(PLOTS) doc
