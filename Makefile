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

.PHONY: all install typ corners noise mc testmode array model test tables plots clean centroid crossings loopcheck gds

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
typ: install
	$(SIM) main --corner tt
	$(SIM) loop --corner tt

corners: install
	$(SIM) main --corner $(CORNERS) --at cancel=$(CANCEL)
	$(SIM) noise --corner $(CORNERS) --at cancel=$(CANCEL)
	$(SIM) loop --corner $(CORNERS) --at cancel=$(CANCEL)

noise: install
	$(SIM) noise --corner $(CORNER) --at cancel=$(CANCEL)

mc: install
	$(SIM) ratio --corner $(CORNERS) --samples $(SAMPLES)
	$(SIM) testmode --corner $(CORNERS) --samples $(SAMPLES)

testmode: install
	$(SIM) testmode --corner $(CORNERS)
	$(SIM) loop --corner $(CORNERS) --at cancel=0 --at testmode=1

gds: install
	$(PYTHON) layout/cancel_array.py

array: gds
	signoff run signoff/cancel_array.toml
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) tools/plot_layout.py build/gds/cancel_array.gds doc/plots/cancel_array.png

model:
	@echo "make model: the Python model of gain, unit errors and noise is not built yet"; exit 1

# ---------------------------------------------------------------- checks
test: install gds
	$(PYTHON) -m pytest -q tests
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

tables: install
	$(PYTHON) tools/gmid.py tables/gmid

plots: install
	$(PYTHON) -m pip install --quiet matplotlib
	$(SIM) main --corner tt
	$(PYTHON) tools/plot_main.py build/signoff/calla_sink.sim.main/spec/main/tt doc/plots/main_tt.png

clean:
	rm -rf build spec

# ---------------------------------------------------------------- review runs
CROSSINGS := ss_hot_low,ff_hot_low,ff_cold_high,ss_passive_low,ff_passive_high
CROSS     := signoff sim -j 4 review/crossings.toml

# Every bench runs even after a miss. Row main_gain_typ holds tt only, so
# its figures at the crossings are printed as misses and judge nothing.
crossings: install gds
	-$(CROSS) ratio    --corner $(CROSSINGS) --out build/crossings/ratio
	-$(CROSS) leak     --corner $(CROSSINGS) --out build/crossings/leak
	-$(CROSS) testmode --corner $(CROSSINGS) --out build/crossings/testmode
	-$(CROSS) loop     --corner $(CROSSINGS) --at cancel=0,7 --at testmode=0 --out build/crossings/loop
	-$(CROSS) startup  --corner $(CROSSINGS) --out build/crossings/startup
	-$(CROSS) main     --corner $(CROSSINGS) --out build/crossings/main
	-$(CROSS) vcm      --corner $(CROSSINGS) --at cancel=0,7 --out build/crossings/vcm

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
