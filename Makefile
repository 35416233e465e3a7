# lazymirror: views of every cell, tests and sign-off

KITS := sky130 sg13g2
CONFIGS := $(KITS:%=signoff/primitives_%.toml)
CORES ?= $(shell nproc)
BIN := target/release/lazymirror
TIMES := build/signoff-times.txt
PYTHON_EXE ?= python3

.PHONY: all views check test rust-test python-test ihp-rules cascode-hand signoff clean

all: views

$(BIN): Cargo.toml Cargo.lock $(shell find src -name '*.rs')
	cargo build --release --locked

views: $(BIN)
	@for kit in $(KITS); do $(BIN) build --kit $$kit --out build/$$kit || exit 1; done

# Layout invariants of every written cell, read back from its files
check: views
	@for kit in $(KITS); do \
		for spice in build/$$kit/*.spice; do \
			$(BIN) check $$(basename $$spice .spice) --kit $$kit --dir build/$$kit || exit 1; \
		done; \
	done

rust-test:
	cargo test --release --locked

python-test:
	$(PYTHON_EXE) -m unittest discover -s tests/ihp_rules
	$(PYTHON_EXE) -m unittest discover -s tests/cascode_hand
	$(PYTHON_EXE) -m unittest discover -s tests/cascode_bench

# Own LU.b and wide-metal spacing margins of every SG13G2 cell
ihp-rules: views
	$(PYTHON_EXE) scripts/ihp_rules.py build/sg13g2/*.gds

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

test: rust-test python-test check ihp-rules signoff

clean:
	rm -rf build
