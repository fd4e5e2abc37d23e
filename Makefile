# MOSH track-and-hold: simulation and sign-off

CONFIG := signoff/mosh.toml
BENCH ?= function
CORNER ?= tt
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: sim accuracy test pytest layout layout-png crossings pending results clean

# one bench at one corner (default: the whole circuit at typical)
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the same with other simulator options, on a copy of the configuration outside signoff/
# (doc/accuracy.md), e.g. make accuracy OPTIONS="reltol=1e-6" NAME=r1e-6 BENCH=dc CORNER=ss_cold
OPTIONS ?= reltol=1e-6
NAME ?= tighter
accuracy:
	mkdir -p build/accuracy
	sed 's/^options = .*/options = "$(OPTIONS)"/' $(CONFIG) > build/accuracy/$(NAME).toml
	signoff sim build/accuracy/$(NAME).toml $(BENCH) --corner $(CORNER)

# the project's own Python tests; pytest exits 5 when it collects nothing, which fails too
pytest:
	python3 -m pytest -q tests

# the drawn sampling core, from its script: build/gds/mosh_sampler.gds
layout:
	mkdir -p build/gds
	$(PYTHON_EXE) layout/mosh_sampler.py

# picture of the drawn core for the docs (committed)
layout-png: layout
	$(PYTHON_EXE) layout/plot_layout.py build/gds/mosh_sampler.gds doc/plots/mosh_sampler_layout.png

# each block's shortest bench at the crossings of the ranges, once, outside CI (doc/crossings.md)
crossings: layout
	signoff run crossings/crossings.toml --only spec

# Python tests, the core drawn, both configurations whole, then the open items;
# fails on a test, or if either configuration says SIGNOFF FAIL or ERROR
test: pytest layout
	@status=0; \
	signoff run signoff/core.toml || status=$$?; \
	signoff run $(CONFIG) || status=$$?; \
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
