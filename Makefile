# lazymirror: views of every cell, tests and sign-off

KITS := sky130 sg13g2
# cells whose layout is not drawn yet, so only their netlist is written
NO_LAYOUT := trackhold
CONFIGS := $(KITS:%=signoff/primitives_%.toml) $(KITS:%=signoff/trackhold_%.toml)
CORES ?= $(shell nproc)
BIN := target/release/lazymirror
TIMES := build/signoff-times.txt
DELTA := build/delta
SIZE_FIT := build/size-fit
PYTHON_EXE ?= python3

.PHONY: all views check test rust-test python-test ihp-rules lvs-klayout delta size-fit cascode-hand signoff clean

all: views

$(BIN): Cargo.toml Cargo.lock $(shell find src -name '*.rs' -o -name '*_delta.txt' -o -name '*_square.txt')
	cargo build --release --locked

views: $(BIN)
	@for kit in $(KITS); do $(BIN) build --kit $$kit --out build/$$kit || exit 1; done

# Layout invariants of every written cell, read back from its files
check: views
	@for kit in $(KITS); do \
		for spice in build/$$kit/*.spice; do \
			cell=$$(basename $$spice .spice); \
			if echo " $(NO_LAYOUT) " | grep -q " $$cell "; then \
				[ ! -e build/$$kit/$$cell.gds ] || { echo "make check: $$cell has a layout but is listed in NO_LAYOUT"; exit 1; }; \
				echo "not checked: $$kit $$cell has no layout drawn yet"; continue; \
			fi; \
			$(BIN) check $$cell --kit $$kit --dir build/$$kit || exit 1; \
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
	$(PYTHON_EXE) -m unittest discover -s tests/trackhold_bench

# Own LU.b and wide-metal spacing margins of every SG13G2 cell
ihp-rules: views
	$(PYTHON_EXE) scripts/ihp_rules.py build/sg13g2/*.gds

# Kit KLayout LVS deck on every SG13G2 cell, one run folder per cell
lvs-klayout: views
	$(PYTHON_EXE) scripts/lvs_klayout.py --runs build/lvs_klayout $(NO_LAYOUT:%=--no-layout %) build/sg13g2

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

# Square-law tables of the track-and-hold's sizing, fitted afresh, must equal the committed ones
size-fit: $(BIN)
	@mkdir -p $(SIZE_FIT)
	@status=0; for kit in $(KITS); do \
		table=src/trackhold/$${kit}_square.txt; \
		if ! $(BIN) size --fit --kit $$kit --out $(SIZE_FIT)/$${kit}_square.txt; then \
			echo "make size-fit: no new fit to compare with $$table"; status=1; \
		elif ! cmp $(SIZE_FIT)/$${kit}_square.txt $$table; then \
			echo "make size-fit: $$table differs from the new fit in $(SIZE_FIT)/$${kit}_square.txt"; status=1; \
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

test: rust-test python-test check ihp-rules lvs-klayout delta size-fit signoff

clean:
	rm -rf build
