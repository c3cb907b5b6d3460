PYTHON ?= python3
CONFIG = signoff/whisper_drive.toml
CORNER ?= tt_3v3_27c

.PHONY: test pytest signoff function sim

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

function:
	signoff sim $(CONFIG) function --corner $(CORNER)

# one bench at one corner, for example make sim BENCH=loop CORNER=ss_3v0_m40c
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)
