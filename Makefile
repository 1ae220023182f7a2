# Cochlear analysis channel build

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := ptat_ref bias_mirrors pd_switch gms_split cab_integrator pair_scaler \
         out_stage env_rectifier env_lpf q_control seq_switch
SCHEMATICS := $(wildcard $(CELLS:%=xschem/%.sch))
NETLISTS := $(SCHEMATICS:xschem/%.sch=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
comma := ,
space := $(subst ,, )

.PHONY: all netlists rtl layout latchup flow layout-picture cf-temperature test pytest signoff pending agc-steps clean crossings sweep points

all: netlists rtl layout

netlists: $(NETLISTS)

# netlist each leaf cell as a subcircuit
build/xschem/%.spice: xschem/%.sch | build/xschem
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem $<
	@test -s $@ && grep -q '^\.subckt $*' $@ || { echo "no netlist for $*"; exit 1; }

build/xschem:
	mkdir -p $@

# compile the wake sequencer for d_cosim and its testbench
rtl: build/wake_sequencer.vvp

build/wake_sequencer.vvp: rtl/wake_sequencer.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

# place and route the wake sequencer with the stock ORFS flow
flow: rtl/wake_sequencer.sv
	flow/run.sh

# draw the bias core from the kit's PCells
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: build/gds/ptat_ref.gds

build/gds/ptat_ref.gds build/gds/bias_mirrors.gds &: layout/bias_core.py
	klayout -zz -rd out=build/gds -r layout/bias_core.py

# judge every part of the drawn N+ Activ against the 20 um tie distance (LU.b)
latchup: build/gds/ptat_ref.gds
	klayout -b -rd gds="build/gds/ptat_ref.gds build/gds/bias_mirrors.gds" -r tools/latchup.py

# redraw the committed picture of the bias core
layout-picture:
	klayout -zz -rd out=build/gds -rd png=layout/bias_core.png -r layout/bias_core.py

# sweep the centre frequency over temperature at tt and record it, failures too
# The commit is named before the record is opened, because opening it makes the tree dirty.
cf-temperature: all
	@mkdir -p build/sweeps
	-signoff sim signoff/channel.toml ac_qmax --corner tt --samples 0 --at temp=0,27,70 -j 2 \
	  --out build/sweeps/cf-temperature > build/sweeps/cf-temperature.log 2>&1
	commit=$$(git describe --always --dirty); \
	{ echo "# Centre frequency over temperature"; echo; \
	  echo "The lines below are the output of ac_qmax at tt with the temperature set to 0, 27 and 70 C, from \`make cf-temperature\` on commit $$commit, $$(date -u +%Y-%m-%d)."; \
	  echo; echo '```'; grep -E '^(ac_qmax|row) ' build/sweeps/cf-temperature.log; echo '```'; } > doc/centre-frequency-temperature.md

test: all pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# AGC steps ending near 100 nA and 1 uA, outside CI, recorded with their commit
agc-steps: all
	@mkdir -p build
	signoff sim signoff/channel.toml agc_step --corner tt,ss_cold,ff_hot --samples 0 \
	  --at tone_amp=10n,100n -j 3 --out build/signoff/agc-steps > build/agc-steps.log 2>&1 || true
	@{ echo "# AGC steps ending near 100 nA and 1 uA"; echo; \
	  echo "Made by \`make agc-steps\` on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . || echo ' with local changes'), $$(date -u +%Y-%m-%d)."; \
	  echo "Each line is one run of agc_step from \`signoff sim\`, named by its corner and its first tone (the step adds nine times that tone)."; \
	  echo "A run with no overshoot_pct failed its measurement, and the reason follows it."; echo; \
	  echo '```'; grep -E '^agc_step |measurement failed|had not finished|error' build/agc-steps.log; echo '```'; } > doc/agc-steps.md
	@cat doc/agc-steps.md

# settle the channel's rest points at every corner and store them for benches/settled.py, after a
# change of the circuit; a corner where Newton iteration does not converge gets no point
POINT_CORNERS := tt ss_cold ff_hot
points: all
	rm -rf build/points
	@mkdir -p build
	SETTLED_WRITE=1 signoff sim signoff/channel.toml ac_qmax --corner $(subst $(space),$(comma),$(POINT_CORNERS)) \
	  --samples 0 -j 3 --out build/points/channel > build/points-channel.log 2>&1 & \
	SETTLED_WRITE=1 signoff sim signoff/channel.toml tone_qmax --corner $(subst $(space),$(comma),$(POINT_CORNERS)) \
	  --samples 0 --at tone_amp=3n -j 3 --out build/points/tone_qmax > build/points-tone_qmax.log 2>&1 & \
	SETTLED_WRITE=1 signoff sim signoff/channel.toml filt_qmax --corner tt \
	  --samples 0 --out build/points/filt_qmax > build/points-filt_qmax.log 2>&1; \
	wait
	@mkdir -p benches/points
	@for point in channel tone_qmax filt_qmax; do for corner in $(POINT_CORNERS); do \
	  file=$$(find build/points/$$point -path "*/$$corner*/point.nodeset" | head -n 1); \
	  rm -f benches/points/$${point}_$$corner.nodeset; \
	  if [ -n "$$file" ]; then cp $$file benches/points/$${point}_$$corner.nodeset; echo "stored $$point at $$corner"; \
	  else echo "no point for $$point at $$corner"; fi; done; done

pending:
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build

# each block's shortest bench at the crossings, outside CI
crossings: all
	$(PYTHON) tools/crossings.py

# model sweeps of compression and THD at every corner, recorded with their commit, failures too
sweep: all
	@mkdir -p build/sweeps
	-signoff sim signoff/channel.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 3 \
	  --out build/sweeps/model > build/sweeps/model.log 2>&1
	$(PYTHON) tools/model_sweep.py build/sweeps/model --output doc/model-sweep.md
