# Pelif: benches, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/pelif.toml
DESIGN := benches/design/design.toml
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: test pytest signoff typ corners testmode conveyor vag rq testpath clean

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/ except the locked limits it includes
signoff:
	@for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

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

clean:
	rm -rf build
