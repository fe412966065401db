PYTHON ?= python3
CONFIG := signoff/eisrot.toml
# A bench run by hand may run two decks at once; the sign-off gives each bench one core.
SIM := EISROT_DECKS=2 signoff sim $(CONFIG)

.PHONY: deps test unit signoff pending lock osc divider pfd dirdet pump model loop settle kick detect cycles logic \
	settle-full core clean

deps:
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check -r requirements.txt

# TESTS
# Unit tests, then the whole sign-off; the pending list is printed either way.
test: deps
	$(PYTHON) -m pytest -q tests
	status=0; \
	signoff run signoff/rtwo_cell.toml || status=$$?; \
	signoff run $(CONFIG) || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/rtwo_cell.toml
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# BENCHES AT TYPICAL
lock: deps
	$(SIM) lock --corner tt

osc divider pfd dirdet pump model loop settle kick detect cycles:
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
# error left on C1 decays with R C1; up to 150 cycles. At tt it settled after 91 in 3703 CPU s with
# KLU (make settle-full). Its own folder keeps the lock bench's run in build/signoff/eisrot.sim.lock.
settle-full: deps
	EISROT_PRESET=low EISROT_CYCLES=150 $(SIM) lock --corner tt --out build/signoff/settle-full

# CROSSINGS AND MISMATCH
# Each block's shortest bench at the crossings of the corners (doc/crossings.rst), one run at a time.
.PHONY: crossings mismatch cold-hot
crossings:
	for block in pfd divider dirdet pump osc detect; do for crossing in ss_cold ff_hot ss_bcs ff_wcs; do \
		$(PYTHON) benches/block_crossings.py $$block $$crossing || exit 1; done; done
	for crossing in ss_cold ff_hot; do $(PYTHON) benches/block_crossings.py sampler $$crossing || exit 1; done
	$(PYTHON) benches/block_crossings.py --table

mismatch:
	$(SIM) pump_match sampler_match --corner tt --samples 20 -j 2

# The logic's retry at the hot crossings, as its rows run it; three runs of about 15 CPU minutes.
.PHONY: retry
retry:
	$(SIM) retry --corner tt --at temp=125 --out build/retry/tt
	$(SIM) retry --corner ff --at temp=125 --at vdd=1.14,1.26 -j 2 --out build/retry/ff

cold-hot:
	$(SIM) cold_hot --corner ss

# DRAWN CELL
# klayout.db and the kit's PCells come with KLayout's Python, or KLayout itself runs the script.
KLAYOUT_RUN ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),klayout -zz -r)
.PHONY: layout layout-gds
# Magic's netlist has one device a finger, which runs the ring about eight times slower; the benches
# simulate its fingers merged into the drawn devices (signoff's pex checks it against the schematic).
layout: layout-gds
	signoff extract signoff/rtwo_cell.toml rtwo_cell -D own_netlist=
	$(PYTHON) layout/rtwo_cell_netlist.py
layout-gds:
	$(KLAYOUT_RUN) layout/rtwo_cell.py
# Every bench and the sign-off simulate the extracted cell, so its GDS comes first.
test signoff lock settle-full osc divider pfd dirdet pump model loop settle kick detect cycles core crossings cold-hot retry: layout

# The ring of sixteen drawn cells at typical.
core:
	signoff sim signoff/rtwo_cell.toml core --corner tt

clean:
	rm -rf build

# PLOTS
# The datasheet's tables and plots from a sign-off run's spec folder; MODEL_RUN may name another spec
# folder for the model bench's figures, such as a signoff sim run under build/signoff/eisrot.sim.model.
RUN ?= build/signoff/eisrot/spec
RUN_NAME ?= the sign-off run in $(RUN)
MODEL_RUN ?= $(RUN)
MODEL_RUN_NAME ?= $(RUN_NAME)
.PHONY: plots
plots:
	PYTHONPATH=. $(PYTHON) doc/plots.py --run $(RUN) --run-name "$(RUN_NAME)" --model-run $(MODEL_RUN) \
		--model-run-name "$(MODEL_RUN_NAME)"
