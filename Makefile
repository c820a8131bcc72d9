SHELL := /bin/bash
PYTHON ?= /usr/bin/python3
SIGNOFF ?= signoff
CORNER ?= tt
# The lane bench runs its block decks two at a time when a second core is free for them
EXTRA_SIMULATORS ?= 1

# matplotlib needs a writable folder of its own, also where HOME is empty
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

.PHONY: all setup channel lane lane-dev test signoff crossed linearity clean logic logic-all model-stress model-boost model-trace model-parameters
STANDINS ?= rx_term,ctle_stage,summer,sampler,sampler_th,dfe_chain,tap_mux,clk_rx,phase_interp,clk_buf,cml_div2,cml_demux12,bias,cml_latch

all: channel

# Missing Debian packages from tools/packages.txt, the list that CI installs too
setup:
	bash tools/setup.sh

channel: channel/channel.sp

channel/channel.sp: channel/gen_channel.py
	$(PYTHON) channel/gen_channel.py

doc/channel_loss.png: channel/gen_channel.py
	$(PYTHON) channel/gen_channel.py --plot $@

# Whole transistor lane at one corner, with its figures and eye plot
lane: setup channel
	LESTAP_EXTRA_SIMULATORS=$(EXTRA_SIMULATORS) $(SIGNOFF) sim signoff/lestap.toml lane --corner $(CORNER); status=$$?; \
	eye=build/signoff/lestap.sim.lane/spec/lane/$(CORNER)/eye.png; \
	if [ -f $$eye ]; then cp $$eye doc/eye_$(CORNER).png; fi; exit $$status

# Development only: the same bench with behavioural stand-ins for the listed blocks
lane-dev: setup channel
	LESTAP_STANDINS=$(STANDINS) LESTAP_EXTRA_SIMULATORS=$(EXTRA_SIMULATORS) $(SIGNOFF) sim signoff/lestap.toml lane --corner $(CORNER)

test: setup channel
	$(PYTHON) -m pytest -q tests

# Logic bench on the model's nominal parameters, as CI runs it
logic: setup
	$(SIGNOFF) sim signoff/lestap.toml logic --corner tt

# The same cases from all 64 start codes at each offset, recorded in doc/model.md
# With BOOSTS, every start phase at those codes on PARAMETERS, at each far-end offset of PPMS, with
# the data latches at each of OFFSETS (mV, EVEN/ODD for two values); DESER_WORDS sets another
# deserialiser latency than the model's
BOOSTS ?=
OFFSETS ?= 0
STARTS ?=
PPMS ?= 0
DESER_WORDS ?=
logic-all: setup
	$(PYTHON) -m lestap.logic --all $(if $(BOOSTS),--parameters $(PARAMETERS) --boosts $(BOOSTS) --offsets="$(OFFSETS)" --ppms $(PPMS) $(if $(STARTS),--starts $(STARTS)) $(if $(DESER_WORDS),--deser-words $(DESER_WORDS)))

# Model runs from a parameter file: the stress run, and the trained eye at every boost code
PARAMETERS ?= tests/cases/model_nominal.txt
model-stress: setup
	$(PYTHON) -m lestap.model stress $(PARAMETERS)

model-boost: setup
	$(PYTHON) -m lestap.model boost $(PARAMETERS)

# Training trace (threshold sweep and tap weights against words) from a parameter file
BOOST ?= 5
model-trace: setup
	$(PYTHON) -m lestap.model trace $(PARAMETERS) --boost $(BOOST) --plot build/model/trace.png

model-parameters: channel
	$(PYTHON) tests/cases/model_nominal.py

signoff: setup channel
	$(SIGNOFF) run signoff/lestap.toml

# Block benches at the crossed corners, outside CI (BENCHES="taps interp", CORNERS=ss_cold)
crossed: setup channel
	$(PYTHON) tools/crossed_corners.py --signoff $(SIGNOFF) $(if $(BENCHES),--benches "$(BENCHES)") $(if $(CORNERS),--corners "$(CORNERS)")

# Front-end linearity at the lane bench's trained codes, outside CI (CORNERS=tt, JOBS=2). The lane
# bench runs first at a corner whose run folder is missing, and what these runs need is copied
# out of it at once, because the next signoff sim empties it. LANE=FOLDER takes another run's
# lane folders instead, one a corner, and a corner missing there fails rather than running the
# bench.
SIM_LANE = build/signoff/lestap.sim.lane/spec/lane
linearity: CORNERS ?= tt ss_hot ff_cold
linearity: JOBS ?= 1
linearity: LANE ?= $(SIM_LANE)
linearity: setup channel
	@for corner in $(CORNERS); do \
	  lane=$(LANE)/$$corner; \
	  if [ ! -f $$lane/prbs.txt ] && [ "$(LANE)" = "$(SIM_LANE)" ]; then \
	    LESTAP_EXTRA_SIMULATORS=$$(($(JOBS) - 1)) $(SIGNOFF) sim signoff/lestap.toml lane --corner $$corner; \
	    echo "lane bench at $$corner exited $$?"; \
	  fi; \
	  $(PYTHON) -m lestap.linearity collect $$lane build/linearity/$$corner || exit 1; \
	done; \
	status=0; \
	for corner in $(CORNERS); do \
	  LESTAP_EXTRA_SIMULATORS=$$(($(JOBS) - 1)) $(PYTHON) -m lestap.linearity run build/linearity/$$corner \
	    --corner $$corner --jobs $(JOBS) || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
