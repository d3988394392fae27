# Pelif: benches, tests and sign-off

SIGNOFF ?= signoff
CONFIG := signoff/pelif.toml
DESIGN := benches/design/design.toml
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONVEYORS := pelif_docciii pelif_doccii pelif_doccii2
GDS := $(CONVEYORS:%=build/layout/%.gds)

# Python packages in a venv of our own, on the PATH of every recipe, so that
# signoff's python3 commands find them on a fresh machine too
VENV := build/venv
PYTHON := $(VENV)/bin/python
READY := $(VENV)/ready
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: test pytest rules layout plots model signoff core typ corners testmode testmode_start testmode_mismatch crossings conveyor vag rq testpath noise noise_before x_nodes fullscale balance aen_toggle thd_outputs cascade clean

test: pytest rules signoff

$(READY):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir numpy pytest klayout
	touch $@

pytest: | $(READY)
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/ except the locked limits it includes
signoff: $(GDS) | $(READY)
	@for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# drawn conveyors: each GDS from its tables and the shared drawing code
build/layout/%.gds: layout/%.py layout/conveyor.py circuit/%.sp | $(READY)
	$(LAYOUT_PYTHON) layout/$*.py

# the drawings alone, for the layout fault's patched copy, which has no venv
layout:
	for cell in $(CONVEYORS); do $(LAYOUT_PYTHON) layout/$$cell.py || exit 1; done

# our own LU.b and wide-metal spacing checks on the drawn conveyors
rules: $(GDS) | $(READY)
	for gds in $(GDS); do $(LAYOUT_PYTHON) layout/rules.py $$gds || exit 1; done

# each drawn conveyor through its own sign-off, then the filter's trimmed benches on them
core: $(GDS) | $(READY)
	for cell in $(CONVEYORS); do $(SIGNOFF) run signoff/$$cell.toml || exit 1; done
	$(MAKE) rules x_nodes
	$(SIGNOFF) sim $(CONFIG) trim ac ac_q2 testmode --corner tt,slow,fast --out build/core

# whole filter at the typical corner: AC, THD and offset
typ: $(GDS) | $(READY)
	$(SIGNOFF) sim $(CONFIG) ac --corner tt
	$(SIGNOFF) sim $(CONFIG) thd --corner tt
	$(SIGNOFF) sim $(CONFIG) offset --corner tt

# every row at every corner, with the 40-sample mismatch run
corners: $(GDS) | $(READY)
	$(SIGNOFF) run $(CONFIG) --only spec -v

# test-mode oscillation read by the counter at the typical corner, then the
# counter's own bench, its d_cosim deck alone and its flow
testmode: $(GDS) | $(READY)
	$(SIGNOFF) sim $(CONFIG) testmode --corner tt
	$(SIGNOFF) sim $(CONFIG) counter_bench --corner tt
	$(PYTHON) -m pelif.counter cosim
	$(SIGNOFF) sim $(CONFIG) counter_flow --corner tt

# design benches, recorded under runs/ with the conveyors' extracted layouts and
# the other blocks' schematics
STAMP = $$(date -u +%Y-%m-%d), commit $$(git rev-parse --short HEAD 2>/dev/null)$$(git status --porcelain -- circuit layout pelif benches 2>/dev/null | grep -q . && echo ' with uncommitted changes')
conveyor vag rq testpath: $(GDS) | $(READY)
	@mkdir -p runs
	@echo "# make $@: signoff sim $(DESIGN) $@ --corner tt, extracted conveyors, $(STAMP)" > runs/$@_tt.txt
	$(SIGNOFF) sim $(DESIGN) $@ --corner tt --out build/design/$@ >> runs/$@_tt.txt 2>&1; \
		status=$$?; \
		grep -h -E '^(q[01] code|[a-z0-9_]+ += )' build/design/$@/spec/$@/tt/run.log >> runs/$@_tt.txt; \
		cat runs/$@_tt.txt; exit $$status

# design benches with a post script, recorded with the post's tables: noise at
# every corner, full scale at slow
noise: BENCH_CORNERS = tt slow fast
fullscale: BENCH_CORNERS = slow
noise fullscale: $(GDS) | $(READY)
	@mkdir -p runs
	@for corner in $(BENCH_CORNERS); do \
		record=runs/$@_$$corner.txt; \
		echo "# make $@: signoff sim $(DESIGN) $@ --corner $$corner, extracted conveyors, $(STAMP)" > $$record; \
		$(SIGNOFF) sim $(DESIGN) $@ --corner $$corner --out build/design/$@ >> $$record 2>&1; \
		status=$$?; \
		grep -h -E '^[a-z0-9_]+ += ' build/design/$@/spec/$@/$$corner/run.log >> $$record; \
		cat build/design/$@/spec/$@/$$corner/post.log >> $$record; \
		cat $$record; \
		[ $$status -eq 0 ] || exit $$status; \
	done

# notch and all-pass records, with the tables that the bench or its post
# prints: LP against HP and the copies at every corner, aen toggled under a
# signal at tt, THD at ntch and ap against input at slow
balance: BENCH_CORNERS = tt slow fast
aen_toggle: BENCH_CORNERS = tt
thd_outputs: BENCH_CORNERS = slow
balance aen_toggle thd_outputs: $(GDS) | $(READY)
	@mkdir -p runs
	@for corner in $(BENCH_CORNERS); do \
		record=runs/$@_$$corner.txt; \
		folder=build/design/$@/spec/$@/$$corner; \
		echo "# make $@: signoff sim $(DESIGN) $@ --corner $$corner, extracted conveyors, $(STAMP)" > $$record; \
		$(SIGNOFF) sim $(DESIGN) $@ --corner $$corner --out build/design/$@ >> $$record 2>&1; \
		status=$$?; \
		for log in $$folder/command.log $$folder/post.log; do [ ! -f $$log ] || cat $$log >> $$record; done; \
		cat $$record; \
		[ $$status -eq 0 ] || exit $$status; \
	done

# x1, x2 and x3 of the drawn conveyors: extracted wiring and the NWell
# junction of each follower, against the schematic's estimate of both
X_NODES := x3:pelif_docciii:30 x1:pelif_doccii:30 x2:pelif_doccii2:80
x_nodes: $(GDS) | $(READY)
	@mkdir -p runs
	@for entry in $(X_NODES); do \
		node=$${entry%%:*}; rest=$${entry#*:}; cell=$${rest%%:*}; estimate=$${rest#*:}; \
		record=runs/$${node}_node.txt; \
		$(SIGNOFF) extract signoff/$$cell.toml $$cell > build/extract_$$cell.log 2>&1 || { cat build/extract_$$cell.log; exit 1; }; \
		echo "# make x_nodes: signoff extract signoff/$$cell.toml $$cell, then $(LAYOUT_PYTHON) layout/well_cap.py build/layout/$$cell.gds --extracted build/extracted/$$cell.spice --estimate $$estimate, $(STAMP)" > $$record; \
		$(LAYOUT_PYTHON) layout/well_cap.py build/layout/$$cell.gds --extracted build/extracted/$$cell.spice --estimate $$estimate >> $$record || exit 1; \
		cat $$record; \
	done

# the same noise bench on the first whole circuit (commit 1541011), for the
# record of the LP noise before the vbp lines were reworked
BEFORE := 1541011
noise_before: | $(READY)
	@mkdir -p runs
	rm -rf build/before && mkdir -p build/before/benches/design build/before/signoff
	git archive $(BEFORE) circuit signoff/pelif.limits.toml | tar -x -C build/before
	cp benches/design/noise.sp build/before/benches/design/
	cp benches/design/noise_before.toml build/before/signoff/
	@record=runs/noise_before_tt.txt; \
	echo "# make noise_before: signoff sim signoff/noise_before.toml noise --corner tt in a copy of commit $(BEFORE)'s circuits, all schematics, bench of $(STAMP)" > $$record; \
	(cd build/before && PYTHONPATH=$(CURDIR) $(SIGNOFF) sim signoff/noise_before.toml noise --corner tt --out $(CURDIR)/build/design/noise_before) >> $$record 2>&1; \
	status=$$?; \
	grep -h -E '^[a-z0-9_]+ += ' build/design/noise_before/spec/noise/tt/run.log >> $$record; \
	cat build/design/noise_before/spec/noise/tt/post.log >> $$record; \
	cat $$record; exit $$status

# test mode from a small start at slow and at fast: ten ramped over 2 us, and
# n_in damped by a bench switch while the test path starts up
testmode_start: $(GDS) | $(READY)
	@mkdir -p runs
	@for corner in slow fast; do \
		record=runs/testmode_start_$$corner.txt; \
		echo "# make $@: signoff sim $(DESIGN) testmode_ramp and testmode_small --corner $$corner, extracted conveyors, $(STAMP)" > $$record; \
		for bench in testmode_ramp testmode_small; do \
			$(SIGNOFF) sim $(DESIGN) $$bench --corner $$corner --out build/design/$${bench}_$$corner >> $$record 2>&1 || exit 1; \
		done; \
		cat $$record; \
	done

# each block's shortest bench at the crossings that CI leaves out (make -j3 crossings)
CROSSINGS := ff_3v0_hot ss_3v0_hot ff_3v6_cold ss_bcs ff_wcs ss_3v6_cold
CROSSING_BENCHES := conveyor vag rq testpath docciii ac outputs
crossings: $(CROSSINGS:%=build/crossings/%.txt) | $(READY)
	@mkdir -p runs
	@{ echo "# Crossings"; echo; \
	   echo "Made by \`make -j3 crossings\` on $(STAMP). Each line comes from \`signoff sim benches/design/crossings.toml BENCH --corner CORNER\`, with the conveyors' extracted layouts and the other blocks' schematics; a bench that failed says so."; \
	   for corner in $(CROSSINGS); do echo; echo "## $$corner"; echo; echo '```'; cat build/crossings/$$corner.txt; echo '```'; done; } > runs/crossings.md
	@cat runs/crossings.md

build/crossings/%.txt: $(GDS) FORCE | $(READY)
	@mkdir -p build/crossings
	@: > $@
	@for bench in $(CROSSING_BENCHES); do \
		if $(SIGNOFF) sim benches/design/crossings.toml $$bench --corner $* --out build/crossings/$*_$$bench > build/crossings/$*_$$bench.log 2>&1; then \
			grep -E "^($$bench $*:|row )" build/crossings/$*_$$bench.log >> $@; \
			grep -h -s -E "^q[01] code" build/crossings/$*_$$bench/spec/$$bench/$*/run.log >> $@ || true; \
		else \
			echo "$$bench $*: FAILED (build/crossings/$*_$$bench.log)" >> $@; \
			tail -n 5 build/crossings/$*_$$bench.log >> $@; \
		fi; \
	done

# Records through the Verilog-A model, kept under runs/. The model card comes
# from a model bench run at MODEL_CORNER, so the conveyors are the transistors'
# at that corner; only the passives follow the temperature of each record.
MODEL_CORNER ?= tt
MODEL_RUN := build/model/records
model: $(GDS) | $(READY)
	$(SIGNOFF) sim $(CONFIG) model --corner $(MODEL_CORNER) --out $(MODEL_RUN)
	$(PYTHON) -m pelif.model records $(MODEL_RUN)/spec/model/$(MODEL_CORNER) $(MODEL_RUN)/work \
		"signoff sim $(CONFIG) model --corner $(MODEL_CORNER) --out $(MODEL_RUN)"

# datasheet plots from the last signoff run of the filter and the records in runs/,
# and the pictures of the drawn conveyors
$(VENV)/plots-ready: | $(READY)
	$(PYTHON) -m pip install --quiet --no-cache-dir matplotlib
	touch $@

plots: $(GDS) | $(VENV)/plots-ready
	$(PYTHON) -m pelif.plots build/signoff/pelif doc
	for cell in $(CONVEYORS); do $(LAYOUT_PYTHON) layout/plot.py build/layout/$$cell.gds --out doc/$${cell}_layout.png || exit 1; done

.PHONY: FORCE
FORCE:

clean:
	rm -rf build

# test mode at fast with 12 fixed-seed mismatch samples
testmode_mismatch: $(GDS) | $(READY)
	@mkdir -p runs
	@record=runs/testmode_mismatch_fast.txt; \
	echo "# make $@: signoff sim $(CONFIG) testmode --corner fast --samples 12, extracted conveyors, $(STAMP)" > $$record; \
	$(SIGNOFF) sim $(CONFIG) testmode --corner fast --samples 12 --out build/design/$@ >> $$record 2>&1; \
	status=$$?; \
	cat $$record; exit $$status
