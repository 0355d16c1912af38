# Escalo build

BUILD    := build
IVERILOG := iverilog -g2012 -Wall
VVP      := vvp -n
PYTHON   ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

# d_cosim with simulation="ivlng" loads ivlng.so and ivlng.vpi from the
# ngspice library folder (/usr/local/lib/ngspice here), so decks need no path.

.PHONY: setup rtl seq flow layout views test check channel crossings dcrange acquire datasheet clean

# Python packages, the sequencer and the drawn core, which every bench simulates
setup:
	$(PYTHON) -m pip install -q -r requirements.txt
	$(MAKE) rtl layout

rtl: $(BUILD)/rtl/seq_cosim.vvp

seq: $(BUILD)/rtl/tb_seq.vvp
	$(VVP) $<

$(BUILD)/rtl/seq_cosim.vvp: rtl/seq_cosim.sv rtl/seq.sv | $(BUILD)/rtl
	$(IVERILOG) -s seq_cosim -o $@ $^

$(BUILD)/rtl/tb_seq.vvp: rtl/tb_seq.sv rtl/seq.sv | $(BUILD)/rtl
	$(IVERILOG) -s tb_seq -o $@ $^

$(BUILD)/rtl:
	mkdir -p $@

# the sequencer through the stock OpenROAD flow, timed at both corners
flow:
	bash benches/flow.sh

# the drawn core, OTA and demodulator
layout:
	mkdir -p $(BUILD)/gds
	$(KLAYOUT_PYTHON) layout/core.py $(BUILD)/gds

# pictures of the drawn cells for the datasheet
views: layout
	$(KLAYOUT_PYTHON) doc/plot_layout.py $(BUILD)/gds doc

# measurement tests, then every configuration through signoff
# At most four simulations run at once: with eight on this machine's eight cores every run's CPU
# time read about 1.5 times its time alone.
JOBS ?= $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))
test: rtl layout
	$(PYTHON) -m pytest -q tests
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run -j $(JOBS) $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# the channel at tt, with its output plot
# The deck prints its simulated time as it runs, and the run's log is followed for those lines
# until signoff ends, because signoff prints nothing before the figures.
CHANNEL_RUN := $(BUILD)/signoff/escalo.sim.channel/spec/channel/tt
channel: rtl layout
	rm -f $(CHANNEL_RUN)/run.log
	signoff sim signoff/escalo.toml channel --corner tt & sim=$$!; \
	tail -F -n +1 -s 5 --pid=$$sim $(CHANNEL_RUN)/run.log 2>/dev/null | grep --line-buffered "simulated"; \
	wait $$sim
	$(PYTHON) doc/plot_channel.py $(CHANNEL_RUN) doc/output_tt.png "make channel"

# each block's shortest bench where the corners cross, outside CI
CROSSINGS := slow_cold_high_supply,fast_hot_low_supply,slow_low_rc,fast_high_rc
crossings: rtl layout
	signoff sim crossings/crossings.toml stab dtpa noise startup powerup \
	  --corner $(CROSSINGS) --out $(BUILD)/crossings | tee $(BUILD)/crossings.log
	$(PYTHON) doc/crossings.py $(BUILD)/crossings doc/crossings.md

# the linear range for a differential DC input, at the three corners, outside CI
dcrange: rtl layout
	signoff sim datasheet/dc_range.toml dc_range --corner tt,slow_cold,fast_hot --out $(BUILD)/dc_range

# a 300 mV electrode offset taken up in FAST on transistors at tt, outside CI (about an hour of CPU)
acquire: rtl layout
	signoff sim datasheet/acquire.toml acquire --corner tt --out $(BUILD)/acquire

# the datasheet's table, plots and run times from the last signoff run, named by LABEL
SPEC := $(BUILD)/signoff/escalo/spec
datasheet:
	test -n "$(LABEL)" || { echo "give LABEL, the run that made the figures"; exit 1; }
	test -f $(SPEC)/values.csv || { echo "no sign-off run in $(SPEC): run make test first"; exit 1; }
	$(PYTHON) doc/datasheet.py doc/performance.md "$(LABEL)" signoff/escalo.toml:$(SPEC)/values.csv \
	  signoff/ota.toml:$(BUILD)/signoff/ota/spec/values.csv signoff/demod.toml:$(BUILD)/signoff/demod/spec/values.csv
	$(PYTHON) doc/runtime.py $(SPEC) doc/runtime.md "$(LABEL)"
	$(PYTHON) doc/plot_gain.py $(SPEC)/model doc/gain_model.png "$(LABEL)"
	$(PYTHON) doc/plot_noise.py $(SPEC)/noise doc/noise.png "$(LABEL)"
	$(PYTHON) doc/plot_channel.py $(SPEC)/channel/tt doc/output_tt.png "$(LABEL)"

clean:
	rm -rf $(BUILD)
