SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/jaspulsetia.toml
JOBS ?= 4

.PHONY: all layout tables sim test check clean crossings plots

all: seq layout tables

include rtl/seq.mk

# DRAWN CORE
layout: build/layout/JPT_CORE.gds

build/layout/JPT_CORE.gds: layout/jpt_core_layout.py design/jpt_bias.sp design/jpt_ota.sp design/jpt_core.sp
	$(PYTHON) layout/jpt_core_layout.py --out $@

# SIZING TABLES
tables: build/tables/.done

build/tables/.done: sizing/common.py sizing/gmid.py sizing/delay.py
	$(PYTHON) sizing/gmid.py --out build/tables --jobs $(JOBS)
	$(PYTHON) sizing/delay.py --out build/tables --jobs $(JOBS)
	touch $@

# WHOLE CIRCUIT AT TYPICAL
sim: seq layout
	$(SIGNOFF) sim $(CONFIG) tb_wake --corner tt

# TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests

check: all test
	@status=0; \
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build

# CROSSINGS OUTSIDE CI
crossings: seq layout
	sh crossings/run.sh

# DATASHEET PLOTS
plots: seq layout
	$(PYTHON) doc/plots.py
