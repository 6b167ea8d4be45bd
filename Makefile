SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/jaspulsetia.toml
JOBS ?= 4

.PHONY: all deps layout tables sim test check clean crossings plots

all: deps seq layout tables

# PYTHON PACKAGES
# The stamp is kept outside build/ so that make clean does not reinstall.
deps: .deps-installed

.deps-installed: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

include rtl/seq.mk

# DRAWN BLOCKS
layout: build/layout/JPT_CORE.gds build/layout/JPT_FB.gds build/layout/JPT_VCM.gds build/layout/JPT_AMB.gds \
	build/layout/JPT_TOP.gds

build/layout/JPT_CORE.gds: .deps-installed layout/jpt_core_layout.py design/jpt_bias.sp design/jpt_ota.sp design/jpt_core.sp
	$(PYTHON) layout/jpt_core_layout.py --out $@

# DRAWN FEEDBACK NETWORK
build/layout/JPT_FB.gds: .deps-installed layout/jpt_fb_layout.py design/jpt_fb.sp layout/jpt_core_layout.py
	$(PYTHON) layout/jpt_fb_layout.py --out $@

# DRAWN COMMON-MODE REFERENCE
build/layout/JPT_VCM.gds: .deps-installed layout/jpt_vcm_layout.py design/jpt_vcm.sp layout/jpt_core_layout.py
	$(PYTHON) layout/jpt_vcm_layout.py --out $@

# DRAWN AMBIENT CANCELLATION
build/layout/JPT_AMB.gds: .deps-installed layout/jpt_amb_layout.py design/jpt_amb.sp layout/jpt_core_layout.py \
		layout/jpt_vcm_layout.py
	$(PYTHON) layout/jpt_amb_layout.py --out $@

# FLOORPLAN, LEF AND WIRE LOADS
# design/jpt_top_wires.sp is written here and committed.
build/layout/JPT_TOP.gds: layout/jpt_top_layout.py build/layout/JPT_CORE.gds build/layout/JPT_FB.gds build/layout/JPT_VCM.gds \
		build/layout/JPT_AMB.gds
	$(PYTHON) layout/jpt_top_layout.py --out $@ --lef build/layout/JPT_TOP.lef --loads design/jpt_top_wires.sp

# SIZING TABLES
tables: build/tables/.done

build/tables/.done: .deps-installed sizing/common.py sizing/gmid.py sizing/delay.py
	$(PYTHON) sizing/gmid.py --out build/tables --jobs $(JOBS)
	$(PYTHON) sizing/delay.py --out build/tables --jobs $(JOBS)
	touch $@

# WHOLE CIRCUIT AT TYPICAL
sim: deps seq layout
	$(SIGNOFF) sim $(CONFIG) tb_wake --corner tt

# TESTS AND SIGN-OFF
test: deps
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
crossings: deps seq layout
	sh crossings/run.sh

# DATASHEET PLOTS
plots: deps seq layout
	$(PYTHON) doc/plots.py
