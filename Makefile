CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= chain
CORNER ?= tt

.PHONY: all chain bench unit signoff test lock clean

all: chain

chain:
	signoff sim signoff/frontend.toml chain --corner tt

bench:
	signoff sim signoff/frontend.toml $(BENCH) --corner $(CORNER)

unit:
	tclsh tests/all.tcl

signoff:
	@echo "pending items:"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: unit signoff

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
