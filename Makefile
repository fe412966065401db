PYTHON ?= python3
CONFIG := signoff/eisrot.toml
# A bench run by hand may run two decks at once; the sign-off gives each bench one core.
SIM := EISROT_DECKS=2 signoff sim $(CONFIG)

.PHONY: deps test unit signoff pending lock osc divider pfd dirdet pump model settle kick detect cycles logic \
	settle-full clean

deps:
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check -r requirements.txt

# TESTS
# Unit tests, then the whole sign-off; the pending list is printed either way.
test: deps
	$(PYTHON) -m pytest -q tests
	status=0; signoff run $(CONFIG) || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# BENCHES AT TYPICAL
lock: deps
	$(SIM) lock --corner tt

osc divider pfd dirdet pump model settle kick detect cycles:
	$(SIM) $@ --corner tt

# The logic bench has no corner.
logic: deps
	$(SIM) logic --corner tt

# The flow bench has no corner; it runs the stock flow into build/flow.
.PHONY: flow
flow: deps
	$(SIM) flow --corner tt

# RECORDED RUNS
# The full settling from the low force level, where the frequency and phase errors oppose and the
# error left on C1 decays with R C1; up to 150 cycles, about 4 CPU hours.
settle-full: deps
	EISROT_PRESET=low EISROT_CYCLES=150 $(SIM) lock --corner tt

clean:
	rm -rf build
