PYTHON ?= python3
CONFIG := signoff/eisrot.toml
SIM := signoff sim $(CONFIG)

.PHONY: deps test unit signoff pending lock osc divider pfd pump settle-full plots clean

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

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

osc divider pfd pump:
	$(SIM) $@ --corner tt

# RECORDED RUNS
# The full settling from the low end of the control window, whole loop in transistors.
settle-full: deps
	EISROT_PRESET=low EISROT_CYCLES=80 $(SIM) lock --corner tt

clean:
	rm -rf build
