# Pelif: benches, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/pelif.toml
DESIGN := benches/design/design.toml
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CORE_GDS := build/layout/pelif_docciii.gds

.PHONY: test pytest rules signoff core typ corners testmode conveyor vag rq testpath noise fullscale clean

test: pytest rules signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/ except the locked limits it includes
signoff: $(CORE_GDS)
	@for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# drawn DOCCIII: the GDS, the kit's DRC, LVS and extraction with its own row, then our own rules
$(CORE_GDS): layout/pelif_docciii.py circuit/pelif_docciii.sp
	$(LAYOUT_PYTHON) layout/pelif_docciii.py

# our own LU.b and wide-metal spacing checks on the drawn DOCCIII
rules: $(CORE_GDS)
	$(LAYOUT_PYTHON) layout/rules.py $(CORE_GDS)

core: $(CORE_GDS)
	$(SIGNOFF) run signoff/pelif_docciii.toml
	$(LAYOUT_PYTHON) layout/rules.py $(CORE_GDS)

# whole filter at the typical corner: AC, THD and offset
typ:
	$(SIGNOFF) sim $(CONFIG) ac --corner tt
	$(SIGNOFF) sim $(CONFIG) thd --corner tt
	$(SIGNOFF) sim $(CONFIG) offset --corner tt

# every row at every corner, with the 40-sample mismatch run
corners:
	$(SIGNOFF) run $(CONFIG) --only spec -v

testmode:
	$(SIGNOFF) sim $(CONFIG) testmode --corner tt

# design benches, recorded under runs/
conveyor vag rq testpath:
	@mkdir -p runs
	@echo "# make $@: signoff sim $(DESIGN) $@ --corner tt, schematics, $$(date -u +%Y-%m-%d), commit $$(git rev-parse --short HEAD 2>/dev/null)" > runs/$@_tt.txt
	$(SIGNOFF) sim $(DESIGN) $@ --corner tt --out build/design/$@ >> runs/$@_tt.txt 2>&1; \
		status=$$?; \
		grep -h -E '^(q[01] code|[a-z0-9_]+ += )' build/design/$@/spec/$@/tt/run.log >> runs/$@_tt.txt; \
		cat runs/$@_tt.txt; exit $$status

# design benches with a post script, each at its own corner, recorded with the post's tables
noise: BENCH_CORNER = tt
fullscale: BENCH_CORNER = slow
noise fullscale:
	@mkdir -p runs
	@echo "# make $@: signoff sim $(DESIGN) $@ --corner $(BENCH_CORNER), schematics, $$(date -u +%Y-%m-%d), commit $$(git rev-parse --short HEAD 2>/dev/null)$$(git status --porcelain -- circuit 2>/dev/null | grep -q . && echo ' with uncommitted changes in circuit/')" > runs/$@_$(BENCH_CORNER).txt
	$(SIGNOFF) sim $(DESIGN) $@ --corner $(BENCH_CORNER) --out build/design/$@ >> runs/$@_$(BENCH_CORNER).txt 2>&1; \
		status=$$?; \
		grep -h -E '^[a-z0-9_]+ += ' build/design/$@/spec/$@/$(BENCH_CORNER)/run.log >> runs/$@_$(BENCH_CORNER).txt; \
		cat build/design/$@/spec/$@/$(BENCH_CORNER)/post.log >> runs/$@_$(BENCH_CORNER).txt; \
		cat runs/$@_$(BENCH_CORNER).txt; exit $$status

clean:
	rm -rf build
