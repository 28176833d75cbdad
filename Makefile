PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CHANNEL_RUN := build/signoff/crail.sim.channel/spec/channel/tt
# the kit's PCell library writes a preprocessed copy of some of its modules to a fixed name in the
# temporary folder and deletes it after loading, so two KLayout runs at once (fault builds run side
# by side) can load a file that the other has just removed. Each run gets a folder of its own.
KLAYOUT = TMPDIR=$$(mktemp -d) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all channel layout layout-png logic rules test pytest signoff crossings levelup-crossing model-sweep ranges datasheet-plots clean

all: channel layout-png

channel: layout logic
	signoff sim signoff/crail.toml channel --corner tt
	$(PYTHON) scripts/plot_ramp.py $(CHANNEL_RUN)/channel.dat doc/channel_ramp.png

BLOCKS := $(patsubst layout/%.py,%,$(wildcard layout/crail_*.py))

layout:
	for block in $(BLOCKS); do $(KLAYOUT) -r layout/$$block.py || exit 1; done

layout-png: layout
	for block in $(BLOCKS); do GDS=build/layout/$$block.gds PNG=doc/$${block}_layout.png $(KLAYOUT) -r scripts/plot_layout.py || exit 1; done

# the channel benches run the sequencer in icarus inside ngspice
logic: build/logic/crail_sequencer_cosim.vvp

build/logic/crail_sequencer_cosim.vvp: rtl/crail_sequencer.sv benches/logic/crail_sequencer_cosim.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ $^

rules: layout
	for block in $(BLOCKS); do $(PYTHON) -m measure.layout_rules build/layout/$$block.gds --cell $$block || exit 1; done

test: layout logic rules pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# signoff/crail.toml and signoff/diff.toml take most of the time, so they run side by side on five and
# three cores while the other configurations run one after another on two. The machine is then
# oversubscribed by two threads, which keeps every core busy until the last configuration ends. Each
# log is printed whole once every run has ended, with each configuration's summed bench time
MAIN_CONFIGS := signoff/crail.toml:5 signoff/diff.toml:3
SIDE_CONFIGS := $(filter-out $(foreach entry,$(MAIN_CONFIGS),$(firstword $(subst :, ,$(entry)))),$(CONFIGS))
CONFIG_NAMES := $(notdir $(basename $(CONFIGS)))

signoff:
	cat signoff/pending
	@rm -rf build/logs; mkdir -p build/logs
	@for entry in $(MAIN_CONFIGS); do config=$${entry%%:*}; cores=$${entry##*:}; name=$$(basename $$config .toml); \
	  (start=$$(date +%s); signoff run $$config -j $$cores > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status; \
	  echo "$$config took $$(( $$(date +%s) - start )) s on $$cores cores" >> build/logs/$$name.log) & done; \
	for config in $(SIDE_CONFIGS); do name=$$(basename $$config .toml); start=$$(date +%s); \
	  signoff run $$config -j 2 > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status; \
	  echo "$$config took $$(( $$(date +%s) - start )) s on 2 cores" >> build/logs/$$name.log; done; \
	wait; status=0; \
	for config in $(CONFIGS); do name=$$(basename $$config .toml); cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || { echo "$$config did not pass"; status=1; }; done; \
	$(PYTHON) scripts/bench_time.py $(CONFIG_NAMES) || status=1; \
	exit $$status

CROSSINGS := ss_hot,ff_cold,ff_hot_low,ss_cold_bcs,ff_hot_wcs
CROSSINGS_RUN := signoff sim crossings/crossings.toml channel stability overload testmode --corner $(CROSSINGS) --samples 0 -j 6 --out build/crossings

# a missed row must still reach the record, so the run's own status is not fatal here
crossings:
	-$(CROSSINGS_RUN)
	$(PYTHON) scripts/crossings_doc.py build/crossings doc/crossings.md "$(CROSSINGS_RUN)"

LEVELUP_CORNERS := ss_cold_hv,ss_hot,tt,ss_cold,ff_hot
LEVELUP_RUN := signoff sim crossings/crossings.toml levelup --corner $(LEVELUP_CORNERS) --samples 0 -j 1 --out build/levelup_crossing

# a stuck shifter must still reach the record, so the run's own status is not fatal here
levelup-crossing: layout
	-$(LEVELUP_RUN)
	$(PYTHON) scripts/levelup_doc.py build/levelup_crossing doc/levelup_crossing.md "$(LEVELUP_RUN)" $(LEVELUP_CORNERS)

MODEL_RUN := build/model_sweep/spec/model/tt

# the model's parameters come from its own bench at tt, so the sweep follows the extracted core
model-sweep: layout
	signoff sim signoff/crail.toml model --corner tt --out build/model_sweep
	$(PYTHON) scripts/model_sweep.py $(MODEL_RUN)/model_params.txt doc/model_linearity.png > build/model_linearity.txt
	cp build/model_linearity.txt doc/model_linearity.txt
	cat doc/model_linearity.txt

RANGES_RUN := signoff sim sweeps/ranges.toml ranges --corner tt,ss_cold,ff_hot --at vdd=3.0 --at range=0,1,2,3 --samples 0 -j 6 --out build/ranges
RANGES_MODEL := signoff sim signoff/crail.toml model --corner tt --out build/ranges_model

# linear current and input capacitance of each range, on the extracted core
ranges: layout logic
	$(RANGES_RUN)
	$(RANGES_MODEL)
	$(PYTHON) scripts/ranges_doc.py build/ranges build/ranges_model/spec/model/tt/blocks.log doc/ranges.md "$(RANGES_RUN)" "$(RANGES_MODEL)"

# curves of the datasheet, from the tt runs of the last signoff run of signoff/crail.toml
datasheet-plots:
	$(PYTHON) scripts/plot_datasheet.py build/signoff/crail/spec doc

clean:
	rm -rf build
