# KOMPA-MATCH: one make target a job. `make search` is the main job; `make test` passes the tests.
# Both set up what they need first (make setup). The kit, ngspice and signoff come with the machine.
PY ?= python3
CONFIG := signoff/kompa.toml
CORNER ?= tt

.PHONY: setup cases search bench margin blocks test signoff pending clean

setup:
	@command -v ngspice >/dev/null || { echo "setup: ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "setup: signoff is missing (the project's sign-off tool)"; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "setup: the IHP SG13G2 kit is missing under PDK_ROOT"; exit 1; }
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# the benches' stimuli and expected results (generated into tests/cases/)
cases:
	$(PY) scripts/gen_cases.py

# the main job: write and search the fixed-seed pattern at tt, one line a cycle against the expected
SEARCH_RUN := build/signoff/kompa.sim.search/spec/search/$(CORNER)
search: setup
	@echo "search at $(CORNER): about 40 to 70 minutes; the simulated time is shown as it goes"
	@rm -f $(SEARCH_RUN)/run.log
	@signoff sim $(CONFIG) search --corner $(CORNER) & pid=$$!; shown=; \
	while kill -0 $$pid 2>/dev/null; do \
	  sleep 10; now=$$(grep -h "^progress:" $(SEARCH_RUN)/run.log 2>/dev/null | tail -n 1); \
	  if [ -n "$$now" ] && [ "$$now" != "$$shown" ]; then echo "$$now"; shown=$$now; fi; \
	done; wait $$pid
	$(PY) benches/post.py search $(SEARCH_RUN)

# one bench at one corner while working: make bench BENCH=access CORNER=ss_cold
bench: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the margin bench's 30 mismatch samples at ff_hot and ss_cold, on its fixture
margin: setup
	signoff sim $(CONFIG) margin --corner ff_hot --samples 30
	signoff sim $(CONFIG) margin --corner ss_cold --samples 30

# every block bench at tt
blocks: setup
	$(PY) -m pytest -q tests/test_blocks.py

# the product's tests, then the whole sign-off as its own step: its exit code is the target's
test: setup
	$(PY) -m pytest -q -n 8 tests
	signoff run $(CONFIG)

signoff: setup
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build spec
