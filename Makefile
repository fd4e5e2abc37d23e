# MOSH track-and-hold: simulation and sign-off

CONFIG := signoff/mosh.toml
BENCH ?= function
CORNER ?= tt

.PHONY: sim test pending results clean

# one bench at one corner (default: the whole circuit at typical)
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# whole sign-off, then the open items; fails on SIGNOFF FAIL or ERROR
test:
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo; echo "== signoff/pending: rows and parts not met or not built yet =="; \
	cat signoff/pending; \
	exit $$status

# README's table of results from the last whole run (RUN names it, e.g. RUN="schematic, every corner, 2026-12-24")
results:
	python3 scripts/readme_results.py build/signoff/mosh/spec/table.md README.md "$(RUN)"

pending:
	@cat signoff/pending

clean:
	rm -rf build
