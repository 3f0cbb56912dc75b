CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= chain
CORNER ?= tt
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
TWO_TONE_AT ?=

.PHONY: all chain bench unit layout picture signoff test lock mismatch crossings wakeup two-tone clean

all: chain

# every bench that places the core reads its extraction, which layout writes
chain: layout
	signoff sim signoff/frontend.toml chain --corner tt

bench: layout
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

# the configurations run side by side, each into its own log, while the
# cpu time of every simulation is read into build/cputime.txt
signoff: layout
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

# outside CI: the zero-IF samples at the corners that CI does not sample, and
# each block's shortest bench where the specification's ranges cross
mismatch: layout
	@status=0; \
	for corner in tt ff_hot; do \
		signoff sim signoff/frontend.toml zero_if --corner $$corner --samples 12 \
			--out build/signoff/mismatch.zero_if.$$corner || status=1; \
	done; exit $$status

crossings: layout
	@status=0; for bench in lna lo_timing stability startup; do \
		signoff sim bench/crossings.toml $$bench --samples 0 \
			--corner ss_high_cold,ff_low_hot,ss_passives_bcs,ff_passives_wcs \
			--out build/signoff/crossings.$$bench || status=1; \
	done; exit $$status

# outside CI: the time from the release of hold until every gap between the
# switch gates lies within 0.1 ps of its settled value, from 40 ns records
wakeup: layout
	signoff sim signoff/frontend.toml wakeup --corner tt,ss_cold,ff_hot --samples 0 \
		--at settle=40e-9 --out build/signoff/wakeup

# outside CI: two tones 2.0 and 2.2 MHz above the LO at tt and ss_cold, two
# levels each. every run simulates 5 us, about an hour of CPU, so two run at
# a time. TWO_TONE_AT="--at f_two=2.5e6" takes the 2 us pair
two-tone: layout
	@mkdir -p build/two_tone
	@status=0; \
	signoff sim signoff/frontend.toml two_tone --corner tt,ss_cold -j 2 \
		--at p_tone=-40,-34 $(TWO_TONE_AT) --out build/two_tone/signoff \
		> build/two_tone/signoff.log 2>&1 || status=1; \
	cat build/two_tone/signoff.log; \
	tclsh bench/two_tone_slope.tcl build/two_tone/signoff.log || status=1; \
	exit $$status

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
