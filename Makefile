# ------------------------------------------------------------------
# Makefile  calla-sink simulation, test and sign-off targets
# ------------------------------------------------------------------

CONFIG  := signoff/calla_sink.toml
CANCEL  ?= 7
CORNER  ?= tt
CORNERS := tt,ss_cold,ff_hot
SAMPLES ?= 30

VENV    := build/venv
PYTHON  := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

SIM     := signoff sim $(CONFIG)
COSIM   := build/cosim/calla_ctrl.vvp
COSIM_SEARCH := build/cosim/calla_ctrl_spacing2.vvp

.PHONY: all install typ corners noise mc testmode array model test tables plots clean centroid crossings loopcheck gds logic flow cosim characteristics linearity search psrr feedback feedback_centroid clk_range tia input host_isink mim_overlap

all: typ

# ---------------------------------------------------------------- set-up
install: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	@command -v signoff >/dev/null || { echo "signoff is not installed: it is the project's sign-off tool"; exit 1; }
	@command -v ngspice >/dev/null || { echo "ngspice is not installed"; exit 1; }
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# ---------------------------------------------------------------- simulation
typ: install gds
	$(SIM) main --corner tt
	$(SIM) loop --corner tt

corners: install gds
	$(SIM) main --corner $(CORNERS) --at cancel=$(CANCEL)
	$(SIM) noise --corner $(CORNERS) --at cancel=$(CANCEL)
	$(SIM) loop --corner $(CORNERS) --at cancel=$(CANCEL)

noise: install gds
	$(SIM) noise --corner $(CORNER) --at cancel=$(CANCEL)

mc: install gds
	$(SIM) ratio --corner $(CORNERS) --samples $(SAMPLES)
	$(SIM) testmode --corner $(CORNERS) --samples $(SAMPLES)
	$(SIM) search_threshold --corner $(CORNERS) --samples $(SAMPLES) --at trial=7

testmode: install gds cosim
	$(SIM) testmode --corner $(CORNERS) --samples 0
	$(SIM) testmode_sequence --corner $(CORNERS)
	$(SIM) loop --corner $(CORNERS) --at cancel=0 --at testmode=1

# the cancellation search through calla_ctrl: steady light in fast mode,
# then a pulsing light in beat mode and in fast mode
SEARCH_LIGHT := 0,0.65,1.3,2.0,3.35,3.7,4.2,5.62,5.7,6.0,6.3,6.4,7.5,9.0

# signoff sim judges every search row on every run of the deck, and rows
# search_beat and search_fast_pulse expect other lights, so a miss there
# does not stop the target. signoff run judges each row on its own points.
search: install gds cosim
	-$(SIM) search --corner $(CORNERS) --samples 0 --at light=$(SEARCH_LIGHT) --at tone=0 --at beat=0 --out build/search/steady
	-$(SIM) search --corner $(CORNERS) --samples 0 --at light=4.9 --at tone=2 --at beat=0,1 --out build/search/pulse
	$(SIM) search_threshold --corner $(CORNERS) --samples 0 --at trial=1,2,3,4,5,6,7 --out build/search/threshold

# CLK at 2 MHz at the slow corner, where each trial's settling (about
# 14.3 us) comes closest to STEP = 32 cycles
clk_range: install gds cosim
	-$(SIM) search --corner ss_cold --samples 0 --at clk_mhz=2 --at light=$(SEARCH_LIGHT) --at tone=0 --at beat=0 --out build/search/clk_2mhz

psrr: install gds
	$(SIM) psrr --corner $(CORNERS) --at cancel=0,7

gds: install
	$(PYTHON) layout/cancel_array.py
	$(PYTHON) layout/tia_feedback.py
	$(PYTHON) layout/tia_opamp.py
	$(PYTHON) layout/bias_mirror.py
	$(PYTHON) layout/cancel_steer.py
	$(PYTHON) layout/half_unit.py
	$(PYTHON) layout/test_mux.py
	$(PYTHON) layout/search_cmp.py

# calla_ctrl for ngspice's d_cosim: as built for the testmode and startup
# benches, and with the beat-mode spacing cut to 2 cycles for the search
# bench
cosim: $(COSIM) $(COSIM_SEARCH)

$(COSIM): rtl/calla_ctrl.sv benches/calla_ctrl_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s calla_ctrl_cosim -o $@ benches/calla_ctrl_cosim.sv rtl/calla_ctrl.sv

$(COSIM_SEARCH): rtl/calla_ctrl.sv benches/calla_ctrl_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s calla_ctrl_cosim -P calla_ctrl_cosim.SPACING=2 -o $@ benches/calla_ctrl_cosim.sv rtl/calla_ctrl.sv

array: gds
	signoff run signoff/cancel_array.toml
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) tools/plot_layout.py build/gds/cancel_array.gds doc/plots/cancel_array.png

feedback: gds
	signoff run signoff/tia_feedback.toml
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) tools/plot_layout.py build/gds/tia_feedback.gds doc/plots/tia_feedback.png

tia: gds
	signoff run signoff/tia_opamp.toml
	signoff run signoff/bias_mirror.toml
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) tools/plot_layout.py build/gds/tia_opamp.gds doc/plots/tia_opamp.png
	$(PYTHON) tools/plot_layout.py build/gds/bias_mirror.gds doc/plots/bias_mirror.png

input: gds
	signoff run signoff/cancel_steer.toml
	signoff run signoff/half_unit.toml
	signoff run signoff/test_mux.toml
	signoff run signoff/search_cmp.toml
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) tools/plot_layout.py build/gds/cancel_steer.gds doc/plots/cancel_steer.png
	$(PYTHON) tools/plot_layout.py build/gds/half_unit.gds doc/plots/half_unit.png
	$(PYTHON) tools/plot_layout.py build/gds/test_mux.gds doc/plots/test_mux.png
	$(PYTHON) tools/plot_layout.py build/gds/search_cmp.gds doc/plots/search_cmp.png

# the ISINK application circuit alone at every corner
host_isink: install
	$(SIM) host_isink --corner $(CORNERS) --out build/review/host_isink

# the model bench at one corner, with its parameters and figures kept in build/model
model: install gds
	$(SIM) model --corner $(CORNER) --out build/model/sim
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) -m calla.bench report build/model/sim/spec/model/$(CORNER) build/model --plot doc/plots/model_ppg.png

# cancellation error of every code over the ratio bench's mismatch samples
linearity: install gds
	$(SIM) ratio -j 2 --corner $(CORNERS) --samples $(SAMPLES) --out build/model/linearity
	$(PYTHON) -m calla.bench linearity build/model/linearity/spec/ratio build/model/linearity.md

logic:
	bash tb/run.sh

flow:
	bash flow/run.sh

# ---------------------------------------------------------------- checks
test: install gds cosim
	$(PYTHON) -m pytest -q tests
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

tables: install
	$(PYTHON) tools/gmid.py tables/gmid

# the datasheet's characteristics, from the last whole signoff run
characteristics: install
	$(PYTHON) tools/spec_table.py build/signoff/calla_sink/spec/values.csv $(CONFIG) doc/characteristics.rst

# Each curve of the datasheet, redrawn from a run made here at tt, and the
# model's record at ss_cold. The noise split needs device names, so that
# run is on the schematic. The search rows that expect other lights miss
# on the one light drawn here, so that run goes on past its exit code.
PLOTS := build/plots

plots: install gds cosim
	$(PYTHON) -m pip install --quiet matplotlib
	$(SIM) main --corner tt --out $(PLOTS)/main
	$(PYTHON) tools/plot_main.py $(PLOTS)/main/spec/main/tt doc/plots/main_tt.png
	$(SIM) noise --corner tt --at cancel=0,7 --schematic --out $(PLOTS)/noise
	$(PYTHON) tools/plot_noise.py $(PLOTS)/noise/spec/noise/tt_cancel_0.0 $(PLOTS)/noise/spec/noise/tt_cancel_7.0 doc/plots/noise_tt.png
	$(SIM) loop --corner tt --at cancel=0,7 --at testmode=0 --out $(PLOTS)/loop
	$(PYTHON) tools/plot_loop.py $(PLOTS)/loop/spec/loop/tt_cancel_0.0_testmode_0.0 $(PLOTS)/loop/spec/loop/tt_cancel_7.0_testmode_0.0 doc/plots/loop_tt.png
	$(SIM) testmode_sequence --corner tt --out $(PLOTS)/testmode
	$(PYTHON) tools/plot_testmode.py $(PLOTS)/testmode/spec/testmode_sequence/tt doc/plots/testmode_tt.png
	-$(SIM) search --corner tt --samples 0 --at light=4.2 --at tone=0 --at beat=0 --out $(PLOTS)/search
	$(PYTHON) tools/plot_search.py $(PLOTS)/search/spec/search/tt_beat_0.0_light_4.2_tone_0.0 doc/plots/search_tt.png
	$(PYTHON) tools/plot_layout.py build/gds/cancel_array.gds doc/plots/cancel_array.png
	$(PYTHON) tools/plot_layout.py build/gds/tia_feedback.gds doc/plots/tia_feedback.png
	$(PYTHON) tools/plot_layout.py build/gds/tia_opamp.gds doc/plots/tia_opamp.png
	$(PYTHON) tools/plot_layout.py build/gds/bias_mirror.gds doc/plots/bias_mirror.png
	$(PYTHON) tools/plot_layout.py build/gds/cancel_steer.gds doc/plots/cancel_steer.png
	$(PYTHON) tools/plot_layout.py build/gds/half_unit.gds doc/plots/half_unit.png
	$(PYTHON) tools/plot_layout.py build/gds/test_mux.gds doc/plots/test_mux.png
	$(PYTHON) tools/plot_layout.py build/gds/search_cmp.gds doc/plots/search_cmp.png
	$(MAKE) model CORNER=ss_cold

clean:
	rm -rf build spec

# ---------------------------------------------------------------- review runs
CROSSINGS := ss_hot_low,ff_hot_low,ff_cold_high,ss_passive_low,ff_passive_high
CROSS     := signoff sim -j 4 review/crossings.toml

# Every bench runs even after a miss. Row main_gain_typ holds tt only, so
# its figures at the crossings are printed as misses and judge nothing.
crossings: install gds cosim
	-$(CROSS) ratio    --corner $(CROSSINGS) --out build/crossings/ratio
	-$(CROSS) leak     --corner $(CROSSINGS) --out build/crossings/leak
	-$(CROSS) testmode --corner $(CROSSINGS) --out build/crossings/testmode
	-$(CROSS) testmode_sequence --corner $(CROSSINGS) --out build/crossings/testmode_sequence
	-$(CROSS) loop     --corner $(CROSSINGS) --at cancel=0,7 --at testmode=0 --out build/crossings/loop
	-$(CROSS) startup  --corner $(CROSSINGS) --out build/crossings/startup
	-$(CROSS) main     --corner $(CROSSINGS) --out build/crossings/main
	-$(CROSS) vcm      --corner $(CROSSINGS) --at cancel=0,7 --out build/crossings/vcm
	-signoff sim -j 4 review/crossings_feedback.toml feedback --corner $(CROSSINGS) --out build/crossings/feedback
	-signoff sim -j 4 review/crossings_opamp.toml opamp --corner $(CROSSINGS) --out build/crossings/opamp
	-signoff sim -j 4 review/crossings_bias.toml pbias --corner $(CROSSINGS) --out build/crossings/pbias
	-signoff sim -j 4 review/crossings_half.toml half --corner $(CROSSINGS) --out build/crossings/half
	-signoff sim -j 4 review/crossings_cmp.toml search_cmp --corner $(CROSSINGS) --samples 0 --out build/crossings/search_cmp
	-signoff sim -j 4 review/crossings_steer.toml steer_leak --corner $(CROSSINGS) --out build/crossings/steer_leak
	-$(CROSS) psrr     --corner $(CROSSINGS) --at cancel=0,7 --out build/crossings/psrr
	-$(CROSS) noise    --corner $(CROSSINGS) --at cancel=7 --out build/crossings/noise
	-$(CROSS) thd      --corner $(CROSSINGS) --at cancel=5 --at residual=-0.7,-0.5,0,0.5,0.7 --out build/crossings/thd
	-$(CROSS) search_threshold --corner $(CROSSINGS) --samples 0 --at trial=1,2,3,4,5,6,7 --out build/crossings/search_threshold
	-$(CROSS) search   --corner $(CROSSINGS) --samples 0 --at light=$(SEARCH_LIGHT) --at tone=0 --at beat=0 --out build/crossings/search_steady
	-$(CROSS) search   --corner $(CROSSINGS) --samples 0 --at light=3.35,4.9,5.62 --at tone=2 --at beat=0,1 --out build/crossings/search_pulse

# the loop with the MIM overlap wiring that Magic's extraction adds taken
# out of copies of the extracted netlists
mim_overlap: install gds
	$(SIM) loop --corner $(CORNERS) --at cancel=0,7 --at testmode=0 --out build/mim/loop
	$(PYTHON) tools/mim_overlap.py build/mim/loop/spec/loop build/mim/overlap

loopcheck: install gds
	$(SIM) loop_out --corner tt --at cancel=0,7
	$(SIM) loop     --corner tt --at cancel=0,7 --at testmode=0

# ---------------------------------------------------------------- placement gradient
# 0.1 mV and 0.1 % per cell pitch are assumed gradients, not measured ones
CENTROID_VT  := 0.1 0.1
CENTROID_RSS := 0.1 0.1

centroid: install
	$(SIM) gradient --corner tt --out build/centroid
	$(PYTHON) -m calla.gradient build/centroid/spec/gradient/tt layout/cancel_array.py \
	  --vt $(CENTROID_VT) --rss $(CENTROID_RSS)

# 0.01 % per um is an assumed sheet-resistance gradient, not a measured one
FEEDBACK_RS := 0.01 0.01

feedback_centroid: install
	$(PYTHON) -m calla.feedback_gradient layout/tia_feedback.py --rs $(FEEDBACK_RS)
