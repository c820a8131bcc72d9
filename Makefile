SHELL := /bin/bash
PYTHON ?= /usr/bin/python3
SIGNOFF ?= signoff
CORNER ?= tt

.PHONY: all channel lane lane-dev test signoff clean
STANDINS ?= rx_term,ctle_stage,summer,sampler,sampler_th,dfe_chain,tap_mux,clk_rx,phase_interp,clk_buf,cml_div2,cml_demux12,bias,cml_latch

all: channel

channel: channel/channel.sp

channel/channel.sp: channel/gen_channel.py
	$(PYTHON) channel/gen_channel.py

doc/channel_loss.png: channel/gen_channel.py
	$(PYTHON) channel/gen_channel.py --plot $@

# Whole transistor lane at one corner, with its figures and eye plot
lane: channel
	$(SIGNOFF) sim signoff/lestap.toml lane --corner $(CORNER); status=$$?; \
	eye=build/signoff/lestap.sim.lane/spec/lane/$(CORNER)/eye.png; \
	if [ -f $$eye ]; then cp $$eye doc/eye_$(CORNER).png; fi; exit $$status

# Development only: the same bench with behavioural stand-ins for the listed blocks
lane-dev: channel
	LESTAP_STANDINS=$(STANDINS) $(SIGNOFF) sim signoff/lestap.toml lane --corner $(CORNER)

test: channel
	$(PYTHON) -m pytest -q tests

signoff: channel
	$(SIGNOFF) run signoff/lestap.toml

clean:
	rm -rf build
