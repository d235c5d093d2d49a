SHELL := /bin/bash
PYTHON ?= python3
B ?= residue
CORNER ?= typical
SAMPLES ?=
CONFIGS := $(wildcard signoff/*.toml)
RUNCONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: sim test unit stim bench block signoff pending clean crossings layout layout-png extract plots

sim: extract
	signoff sim signoff/shira.toml residue --corner typical
	@vdd=$$(awk '/^.param vdd=/{sub(/.*=/,"");print;exit}' build/signoff/shira.sim.residue/spec/residue/typical/run.sp); \
	$(PYTHON) benches/post/table.py build/signoff/shira.sim.residue/spec/residue/typical $$vdd

unit:
	$(PYTHON) -m pytest -q tests

stim:
	$(PYTHON) benches/stim/gen_stim.py

bench: extract
	signoff sim signoff/shira.toml $(B) --corner $(CORNER) $(if $(SAMPLES),--samples $(SAMPLES),)

block:
	signoff sim benches/blocks.toml $(B) --corner $(CORNER)

CROSSINGS := ss_cold_hi,ff_hot_lo,ff_hot_hi,sf_hot_lo,sf_cold_lo,fs_hot_lo,fs_cold_lo,ss_pass_bcs,ff_pass_wcs
crossings: extract
	signoff sim benches/crossings.toml loop comp switch residue --corner $(CROSSINGS) -j $(or $(JOBS),$(shell nproc)) --out build/crossings

layout:
	$${PYTHON_EXE:-python3} layout/ota_core.py
	$${PYTHON_EXE:-python3} layout/mdac.py
	$${PYTHON_EXE:-python3} layout/comp.py

# extracted netlists of the drawn cells, fingers merged, and the decks' probes checked against them
DRAWN := shira_ota shira_boost_n shira_boost_p shira_cmfb shira_sc shira_comp
extract: layout
	signoff extract layout/extract.toml $(DRAWN)
	$(PYTHON) layout/merge_fingers.py $(patsubst %,build/extracted/%.spice,$(DRAWN))
	$(PYTHON) scripts/probe_nets.py signoff/shira.toml benches/mismatch.sp 'benches/model/*.sp' signoff/ota.toml \
	  signoff/comp.toml

layout-png: layout
	klayout -zz -r layout/render_png.py -rd gds=build/gds/shira_ota.gds -rd cell=shira_ota -rd out=doc/ota_core.png
	klayout -zz -r layout/render_png.py -rd gds=build/gds/shira_sc.gds -rd cell=shira_sc -rd out=doc/mdac.png
	klayout -zz -r layout/render_png.py -rd gds=build/gds/shira_comp.gds -rd cell=shira_comp -rd out=doc/comp.png

# datasheet plots from the last signoff run
plots:
	$(PYTHON) doc/plots/plots.py build/signoff/shira doc/

signoff: extract
	@set -e; for c in $(RUNCONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

pending:
	@echo "== signoff/pending (what is not met or not built yet)"; cat signoff/pending

test: unit signoff pending

clean:
	rm -rf build
