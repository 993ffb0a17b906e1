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

.PHONY: all install typ corners noise mc testmode array model test tables plots clean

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

array:
	@echo "make array: the drawn cancel_array (gdstk layout, DRC, LVS, extraction) is not built yet"; exit 1

model:
	@echo "make model: the Python model of gain, unit errors and noise is not built yet"; exit 1

# ---------------------------------------------------------------- checks
test: install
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
