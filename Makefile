PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CHANNEL_RUN := build/signoff/crail.sim.channel/spec/channel/tt

.PHONY: all channel test pytest signoff crossings clean

all: channel

channel:
	signoff sim signoff/crail.toml channel --corner tt
	$(PYTHON) scripts/plot_ramp.py $(CHANNEL_RUN)/channel.dat doc/channel_ramp.png

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	cat signoff/pending
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
