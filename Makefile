CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= chain
CORNER ?= tt

.PHONY: all chain bench unit signoff test lock mismatch crossings clean

all: chain

chain:
	signoff sim signoff/frontend.toml chain --corner tt

bench:
	signoff sim signoff/frontend.toml $(BENCH) --corner $(CORNER)

unit:
	tclsh tests/all.tcl

# the configurations run side by side, each into its own log, while the
# cpu time of every simulation is read into build/cputime.txt
signoff:
	@echo "pending items:"
	@cat signoff/pending
	@mkdir -p build
	@rm -f build/cputime.stop
	@tclsh bench/cputime.tcl build/cputime.txt build/cputime.stop & watcher=$$!; \
	status=0; pids=""; \
	for config in $(CONFIGS); do \
		signoff run $$config > build/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	touch build/cputime.stop; wait $$watcher || status=1; \
	echo "cpu seconds of each simulation:"; \
	cat build/cputime.txt; \
	for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		cat build/$$(basename $$config .toml).log; \
	done; \
	exit $$status

test: unit signoff

# outside CI: the fixed-seed samples at the slow and fast corners, and each
# block's shortest bench where the specification's ranges cross. at ss_cold
# the zero-IF time step is held to 1/64 of the LO period, because the
# numerical wobble of the default step exceeds the drift check there
mismatch:
	@status=0; \
	signoff sim signoff/frontend.toml zero_if --corner ss_cold --samples 12 \
		--at steps_per_period=64 --out build/signoff/mismatch.zero_if.ss_cold || status=1; \
	signoff sim signoff/frontend.toml zero_if --corner ff_hot --samples 12 \
		--out build/signoff/mismatch.zero_if.ff_hot || status=1; \
	for corner in ss_cold ff_hot; do \
		signoff sim signoff/frontend.toml lo_timing --corner $$corner --samples 12 \
			--out build/signoff/mismatch.lo_timing.$$corner || status=1; \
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
