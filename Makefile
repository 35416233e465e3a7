# lazymirror: views of every cell, tests and sign-off

KITS := sky130 sg13g2
CONFIGS := $(KITS:%=signoff/primitives_%.toml)
CORES ?= $(shell nproc)
BIN := target/release/lazymirror
TIMES := build/signoff-times.txt
DELTA := build/delta
PYTHON_EXE ?= python3

.PHONY: all views check test rust-test python-test ihp-rules lvs-klayout delta cascode-hand signoff clean

all: views

$(BIN): Cargo.toml Cargo.lock $(shell find src -name '*.rs' -o -name '*_delta.txt')
	cargo build --release --locked

views: $(BIN)
	@for kit in $(KITS); do $(BIN) build --kit $$kit --out build/$$kit || exit 1; done

# Layout invariants of every written cell, read back from its files. mm_load.spice is the
# benches' Mm size, not a cell.
check: views
	@for kit in $(KITS); do \
		for spice in build/$$kit/*.spice; do \
			[ "$$(basename $$spice)" = mm_load.spice ] && continue; \
			$(BIN) check $$(basename $$spice .spice) --kit $$kit --dir build/$$kit || exit 1; \
		done; \
	done

rust-test:
	cargo test --release --locked

# The KLayout LVS tests edit copies of a built cell.
python-test: views
	$(PYTHON_EXE) -m unittest discover -s tests/ihp_rules
	$(PYTHON_EXE) -m unittest discover -s tests/lvs_klayout
	$(PYTHON_EXE) -m unittest discover -s tests/cascode_hand
	$(PYTHON_EXE) -m unittest discover -s tests/cascode_bench

# Own LU.b and wide-metal spacing margins of every SG13G2 cell
ihp-rules: views
	$(PYTHON_EXE) scripts/ihp_rules.py build/sg13g2/*.gds

# Kit KLayout LVS deck on every SG13G2 cell, one run folder per cell
lvs-klayout: views
	$(PYTHON_EXE) scripts/lvs_klayout.py --runs build/lvs_klayout build/sg13g2

# Body-effect tables fitted afresh from the models must equal the committed ones
delta: $(BIN)
	@mkdir -p $(DELTA)
	@status=0; for kit in $(KITS); do \
		table=src/kit/$${kit}_delta.txt; \
		if ! $(BIN) delta --kit $$kit --out $(DELTA)/$${kit}_delta.txt; then \
			echo "make delta: no new fit to compare with $$table"; status=1; \
		elif ! cmp $(DELTA)/$${kit}_delta.txt $$table; then \
			echo "make delta: $$table differs from the new fit in $(DELTA)/$${kit}_delta.txt"; status=1; \
		fi; \
	done; exit $$status

# Hand values of the cascode mirrors' rows at every corner, from the written netlists
cascode-hand: views
	@for kit in $(KITS); do $(PYTHON_EXE) scripts/cascode_hand.py --kit $$kit || exit 1; done

# Each run's wall time goes to $(TIMES), which CI prints.
signoff: views
	@mkdir -p build
	@: > $(TIMES)
	@status=0; for config in $(CONFIGS); do \
		start=$$(date +%s); \
		signoff run $$config -j $(CORES) || status=1; \
		echo "$$config $$(( $$(date +%s) - start )) s" >> $(TIMES); \
	done; exit $$status

test: rust-test python-test check ihp-rules lvs-klayout delta signoff

clean:
	rm -rf build
