SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/jaspulsetia.toml
JOBS ?= 4

.PHONY: all tables sim test check clean

all: seq tables

include rtl/seq.mk

# SIZING TABLES
tables: build/tables/.done

build/tables/.done: sizing/gmid.py sizing/delay.py
	$(PYTHON) sizing/gmid.py --out build/tables --jobs $(JOBS)
	$(PYTHON) sizing/delay.py --out build/tables --jobs $(JOBS)
	touch $@

# WHOLE CIRCUIT AT TYPICAL
sim: seq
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
