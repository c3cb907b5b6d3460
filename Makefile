CONFIG = signoff/whisper_drive.toml
CORNER ?= tt_3v3_27c
VENV = build/venv
STAMP = $(VENV)/installed

# the post scripts run as python3, so the environment goes first on PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: test pytest signoff function sim venv

test: pytest signoff

venv: $(STAMP)

$(STAMP):
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check numpy scipy pytest
	touch $@

pytest: $(STAMP)
	python3 -m pytest -q tests

signoff: $(STAMP)
	signoff run $(CONFIG)

function: $(STAMP)
	signoff sim $(CONFIG) function --corner $(CORNER)

# one bench at one corner, for example make sim BENCH=loop CORNER=ss_3v0_m40c
sim: $(STAMP)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)
