#----------------------------------------------------------------------
# Makefile  fanrect tests, sign-off and bench targets
#----------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

PIN     ?= -10
CORNER  ?= typ
VDD     ?= 1.30
CLOSED  ?= 1
TEMP    ?=

TEMP_AT := $(if $(TEMP),--at temp=$(TEMP))

.PHONY: test unit signoff pce stage

#----------------------------------------------------------------------
# tests
#----------------------------------------------------------------------

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit $$?; \
	done

#----------------------------------------------------------------------
# benches
#----------------------------------------------------------------------

pce:
	signoff sim signoff/fanrect.toml harvest --corner $(CORNER) --samples 0 -j 1 \
	    --at pin=$(PIN) --at vdd=$(VDD) --at closed=$(CLOSED) $(TEMP_AT)

stage:
	signoff sim signoff/fanrect.toml stage --corner typ,slow,fast --samples 0 -j 3
