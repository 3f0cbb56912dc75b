CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= chain
CORNER ?= tt
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3

.PHONY: all chain bench unit layout picture signoff test lock mismatch crossings clean

all: chain

chain:
	signoff sim signoff/frontend.toml chain --corner tt

bench:
	signoff sim signoff/frontend.toml $(BENCH) --corner $(CORNER)

unit:
	tclsh tests/all.tcl

# magic carries on after a script error, so success is judged by the gds
layout:
	@mkdir -p build/layout
	@rm -f build/layout/core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl < /dev/null > build/layout.log 2>&1
	@grep -i 'error' build/layout.log && exit 1 || true
	@test -s build/layout/core.gds

picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/core.gds doc/core_layout.png

# the configurations run side by side, each into its own log
signoff: layout
	@echo "pending items:"
	@cat signoff/pending
	@mkdir -p build
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
		signoff run $$config > build/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		cat build/$$(basename $$config .toml).log; \
	done; \
	exit $$status

test: unit signoff

# outside CI: the fixed-seed samples at the slow and fast corners, and each
# block's shortest bench where the specification's ranges cross
mismatch:
	@status=0; for corner in ss_cold ff_hot; do \
		for bench in zero_if lo_timing; do \
			signoff sim signoff/frontend.toml $$bench --corner $$corner --samples 12 || status=1; \
		done; \
	done; exit $$status

crossings:
	@status=0; for corner in ss_high_cold ff_low_hot ss_passives_bcs ff_passives_wcs; do \
		for bench in lna lo_timing stability startup; do \
			signoff sim bench/crossings.toml $$bench --corner $$corner --samples 0 || status=1; \
		done; \
	done; exit $$status

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
